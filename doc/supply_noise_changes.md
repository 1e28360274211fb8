# Changes to the architecture: the oscillator's noise and the supply's paths

Three changes proposed for the third review's findings on noise and supply ripple (design
review R23, R26; the architecture's rows vco, ldo and outbuf), written before they are built
so that a reviewer with no part in them can read them for faults. The reviewer's findings
and what became of each are in doc/design_review.rst (rows C1-C*).

## 1. The oscillator's tail gate filtered, bypassed while SEARCH is high; SEARCH high from reset

Now: the tail device XMT (1200/0.6 um, about 2 mA) takes its gate pt straight from the
mirror input XB7 (10.9/0.6 um, about 18 uA), so the flicker of XB7 and of the reference
chain behind it (XF, XRF, XD1, XP2, XN3, XN4, XR) is copied 110 times into the tail and
reaches the output through the tail current's FM: L(1 MHz) -98.4 dBc/Hz at tt against the
architecture's -112, 2.13 ps of the 2.22 ps jitter estimate at tt.

Proposed:
- vco: a resistor (rhigh, about 1 Mohm) between pt and a new node ptf at XMT's gate. XMT's
  gate capacitance (about 9 pF, to its source and well, both VREG) with the resistor makes a
  low-pass with its corner near 18 kHz, so the chain's noise above it is cut by about
  35 dB at 1 MHz; what is left is XMT's own flicker (110 times the area of XB7) and the
  resistor's thermal noise. Extra MIM capacitance at ptf (to VREG, so that ptf follows the
  tail's source under supply ripple) where the gate's own is not enough.
- A switch (an NMOS, gate on a new vco port SEARCH at the logic's 1.2 V level) across the
  resistor: closed while SEARCH is high, so ptf follows pt within tens of ns while the
  regulator, the bias and the band search set the tail; open in the closed loop, where ptf
  holds the same dc (no current flows in the resistor) and follows slow changes with the
  filter's time constant (about 9 us).
- The sequencer raises SEARCH at reset instead of at the preset (rtl/seq.sv, deslo_ctrl's
  SEARCH output register), and keeps it high through EN_BIAS, EN_LDO, the preset and the band
  search as now; SEARCH falls where it falls now, when the loop closes. Without this the tail
  gate would sit at VSS behind 1 Mohm while VREG rises (XMT fully on, many mA from the
  regulator during its start) and would need tens of us to reach its point. While SEARCH is
  high the detector gives UP = REF/2, so the filter takes VCTRL to half of VREG already while
  VREG rises; the preset's 0.5 us stays as it is.
- Relock (a word write, a band step, loss of lock) does not raise SEARCH: the tail current
  does not depend on the band or the word, so the filtered gate needs no new point there.
- Ports: vco VREG VSS VCTRL B0 B1 B2 B3 TP TN VREF SEARCH; the tank and the top netlist
  carry SEARCH to it from deslo_ctrl's pin.
- Costs: rhigh about 0.5 x 330 um; a switch; no current.
- What must not get worse: pushing, the start in every band at ss (R13, loop gain >= 2),
  the cold start and relock times, the band search's counts (the tail is set as now while
  SEARCH is high).

## 2. The output buffer's front on VREG, its driver on VDD (not adopted)

Not built: the front on VREG gave no clock at ss with VREG at 0.97 V and moved 472-622 ps per
volt of VREG (doc/failures/outbuf-supply-sensitivity.md, third round; review finding C8); the
buffer stays on VDD with the ports `VDD VSS IB2 TP TN OUT`. The proposal as it was read:

Now: the buffer (self-biased input inverter, two stages, spine driver, duty corrector) runs on
VDD: delay moves 227.6/243.4/181.3 ps per volt of VDD at tt/ss/ff, 7.3-9.7 ps pp from 40 mV pp
of ripple, over the 5 ps row alone. Measured (doc/failures/outbuf-supply-sensitivity.md): the
spine driver alone on VDD, its front on a fixed rail, gives 8.5-28.6 ps/V; a rail built
inside the cell could not hold its front's 1-1.4 mA of 3.5 GHz load steps at ss and 1.12 V.

Proposed:
- outbuf's front (the ac-coupled self-biased input inverter, the inverter stages and the
  pre-drivers) on VREG, the loop's regulated 1.0 V, with its 794 pF output capacitor; the
  spine driver on VDD, its NMOS gate driven from VREG's pre-driver (0 to VREG) and its PMOS
  gate ac-coupled from the other pre-driver with its dc level held from VDD, so that both
  gate drives are referred to the rail their source sits on; the duty corrector senses the
  pre-driver node against VREG/2.
- Ports: outbuf VDD VREG VSS IB2 TP TN OUT.
- VREG's load grows by the front's 1.0-1.4 mA (the loop's draw 3.5-3.9 mA now, about 5 mA
  then; the regulator is specified to 12 mA). The front's current is at the carrier and its
  harmonics, which the 794 pF output capacitor takes; it adds no low-frequency component to
  VREG but its dc.
- The ripple row then takes the buffer's share as (delay per volt of VDD) x 40 mV pp plus
  (delay per volt of VREG) x VREG's ripple pp at the loop's draw.
- The alternative, a rail of the buffer's own (a second regulator), costs another output
  capacitor and quiescent current and had failed once inside the cell; VREG is chosen unless
  the review finds a fault in sharing it with the oscillator.

## 3. The regulator's pass gate driven by a gain stage, not a follower from X

Now (R23): a PMOS source follower (40 uA) from the amplifier's output X drives the 4000/0.13 um
pass gate, GATE = X + about 0.4 V. At 12 mA and VDD 1.12 V the pass gate needs 0.50-0.65 V,
so X sits at 0.16-0.20 V, under its output NMOS's overdrive: the amplifier's gain collapses
(dc PSRR 8.2 dB at ss, 4.9 dB at 1.12 V; VREG 0.962 V at ss and 1.12 V).

Proposed: the pass gate driven by an NMOS common-source stage whose gate is X (so X sits near
that device's vgs, 0.4-0.6 V, with a few hundred mV of margin over the amplifier's output
devices at every corner), loaded at GATE by a PMOS diode to VDD (mirroring into the pass
device) with a resistor in parallel that sets the gate node's least conductance, so that
GATE's pole stays above the loop's unity gain at every load; the amplifier's inputs swapped
for the stage's inversion; the output pole (794 pF) stays dominant. GATE rides VDD at high
frequency through the PMOS diode and the resistor, so ripple enters through the pass
device's output conductance, as now. The bench prints X's margin over its output devices'
saturation voltage at each load and supply, and the 5 MHz transfer at the loop's own draw
(measured in the same run) beside the 12 mA figure; the ripple row takes the former.

## 3a. The regulator's gate drive as built, where it departs from change 3

Built (blocks/ldo.spice; doc/ldo.md, section ldo; doc/failures/ldo-gate-drive.md), read by a
second reviewer with no part in it after it was built (findings from C20 on in
doc/design_review.rst):
- As proposed: X drives an NMOS common-source stage (32/0.13 um) into a PMOS diode (the pass
  device / 12) with 40 kohm in parallel at the pass gate; the amplifier's inputs swapped. X sits
  at the stage's VGS, 0.28-0.68 V over the corners; the stage and the diode carry the pass
  current / 12 (0.71 mA at the loop's draw, 1.4-1.5 mA at 12 mA); the no-load quiescent current
  0.138-0.195 mA.
- The amplifier's output mirrors 1 : 1 at 20 uA; a lag network at X (R_Z 7.4 kohm of silicided
  poly, C_Z 33-68 pF of PMOS gate) to VSS rather than VDD (to VDD it put VDD's ripple into X);
  R_Z's temperature coefficient follows the amplifier's weak-inversion G_m, so G_m R_Z holds over
  the corners.
- A 7.4 pF MIM across the divider's top resistor cancels the pole at the FB gate; the divider's
  ratio 0.884 centres VREG over corners, loads and supply.
- A supply feed-forward: a small NMOS whose gate follows VDD through its own PMOS diode takes
  from X a current that rises with VDD, so the pass gate rises a little more than VDD and cancels
  part of what the pass device's output conductance passes (5 MHz transfer at the draw at tt
  from 0.064 to 0.023 in the sweep); its cancellation depends on the corner.
- While EN is low the pass gate is held at VDD, the stage's source is open, and the lag node
  rests on X0 from a replica of the stage at the 6 mA current density (200 uA, only while EN is
  low). No current limit is built (the start's supply peak 28-33 mA).
