# outbuf and spine

## outbuf

CML-to-CMOS output buffer from the LC tank, supplied from VDD, driving the
clock spine (OUT -> spine -> FAR). Ports VDD VSS IB2 TP TN OUT (the
architecture, section Blocks, row outbuf); the bias block sinks 20 uA out of
IB2. The whole cell runs on VDD: the fronts on the loop's regulated rail VREG
that the third and fourth rounds tried are not in it (Supply, below), so it
has no VREG pin.

Topology. The tank (common mode about 0.5 V, 0.2-0.5 V peak a side) is
ac-coupled (MIM, about 100 fF) into a self-biased inverter: its input sits
at its own trip point through a feedback rppd, so the tank's common mode does
not matter. TP drives a tapered chain to the spine driver (four inversions);
TN drives an equal dummy, so both tank sides see about the same load. A duty
corrector, the one user of IB2, compares the mean of OUT (the spine passes
dc, so this is FAR's mean) with VDD/2 and offsets the input gate from its
trip point by a current into the midpoint of the feedback rppd: loop gain
about 2 at 0.35 V tank swing, dominant pole at the 80 ns sense filter,
crossover 4-7 MHz; it settles within about 130 ns of the tank's start, so
the bench lets 300 input cycles pass before it measures.

Input inverter 3 um / 6 um: with 2 um / 4 um the chain stalls at ss
(1.14 V, 125 C): the input inverter swings only 0.23-0.96 V at 3.41 GHz and
the DC-coupled stages after it lose the clock (doc/failures,
outbuf-ss-chain-stall).

The spine sets the edge. At 3.41-3.54 GHz its far end never settles: a sine
has a 10-90 % time of 0.295 of a period (86.5 ps at 3.41 GHz). Behind an
ideal square driver the far end's 10-90 % (of its own swing) is 80.5 ps at
3.41 GHz; behind a linear source resistance of 10, 20, 30, 40 ohm it is 83.9,
86.9, 89.4, 91.6 ps, and the spine alone then takes 1.56-1.41 mA from a
1.2 V supply (an ideal pulse source into blocks/spine.spice, 15 ps edges,
ngspice, 10 cycles after 15 ns; the run is not a project bench). The driver
here (26 um / 64 um) acts like about 30 ohm.

Supply. The whole chain is on VDD, so the delay moves about 230 ps per volt
of VDD, against 40 ps/V. A front on a rail regulated inside the cell was
built and measured in the second round (a flipped follower, the driver's
PMOS gate ac-coupled and referred to VDD, the duty corrector on the
pre-driver): 18-34 ps/V at tt and ff, but at ss 125 C the front at 1.04 V
has no margin at 3.54 GHz and the rail cannot both stay stable and
regulate at 80 mV of drop. The third round put the front on VREG (the loop's
regulated 1.0 V, as the page on the supply's paths proposes) with the driver
on VDD: 13-20 ps/V of VDD where it runs, but no clock at ss with VREG at
0.97-0.98 V (the kit's inverters have no gain at 3.5 GHz there: 0.92 at
0.97 V against 1.75 at 1.14 V), and 472-622 ps per volt of VREG, which at the
regulator's present 5 MHz transfer (0.15-0.18 at tt) gives about 3.8 ps pp
against the buffer's 1.6 ps pp. Neither is in the cell (failure note
"outbuf: delay moves about 230 ps per volt of VDD", second and third rounds).
A fourth round (same note) tried fronts whose delay does not follow VDD: stages
starved with a current proportional to VDD (even behind an ideal supply-independent
front the driver with its gates swinging 0..VDD moves 24-36 ps/V and a pre-driver on VDD
brings it to 70-76 ps/V), and a CML front into pre-drivers on VREG with the driver's
gates at levels that do not follow VDD. That back end, behind an ideal front of fixed
swing, moves 14-30 ps/V of VDD at tt, ff, ss and ss at 1.12 V and 133-205 ps per volt of
VREG (73.5 at tt with both driver gates ac-coupled); behind a swing that follows VDD it
moves 45 ps/V, and the CML fronts built (300-500 uA) gave no clock at tt. None is in the
cell.
At ss and VDD 1.12 V, the ripple's trough, the cell gives a clock at
3.41 GHz but none at 3.54 GHz (note on the ss chain stall).

Current. The spine alone takes 1.47 mA at 3.54 GHz from 1.26 V behind an
ideal driver, so the 3 mA budget leaves about 1.5 mA for the driver and
everything before it (failure note "outbuf: 10-90 % edge at FAR stays at
~90 ps at 3.41 GHz").

## Figures of the cell as built

`python3 benches/deslo.py deck benches/outbuf.sp --corner C`, working tree after
commit 4451141 with the VREG port taken out of the cell, the tank and the bench
(0.35 V peak a side; each corner at its own VDD: 1.2, 1.14, 1.26 V); edges and
duty the worse of 3.41 and 3.54 GHz, current the larger. The figures are those
that the bench with the VREG pin gave on the same devices (working tree after
commit 415a6b0), to the digits shown.

| corner | delay ps/V of VDD (rise, fall) | rise/fall ps at FAR | duty % | mA from VDD | tank TP/TN fF |
|---|---|---|---|---|---|
| tt | 227.6 (-225.9, -227.6) | 90.04/90.97 | 48.9 | 3.00 | 15.8/15.0 |
| ss | 243.4 (-230.8, -243.4) | 87.96/89.74 | 49.1 | 2.31 | 14.2/13.7 |
| ff | 181.3 (-179.3, -181.3) | 88.90/90.25 | 49.0 | 3.45 | 17.8/17.3 |

At ss and VDD 1.12 V (`--corner ss --set vsup=1.12`, same tree): a clock at
3.41 GHz (rise/fall 87.78/89.21 ps, duty 49.2 %, 2.17 mA, FAR 0.74 V pp), none
at 3.54 GHz; at 1.10 V (`--set vsup=1.10`) none at either frequency.

Unmet: the delay per volt of VDD at every corner (40 ps/V), both edges at tt
and the fall at ff (90 ps), the current at ff (3 mA); no clock at ss and 1.12 V at
3.54 GHz, nor with slow devices at -40 C (failure notes).

## How the bench measures (benches/outbuf.sp)

- The tank is a stand-in with the tank's impedance: the coil model
  (blocks/coil.spice), a capacitance on each side that tunes it to the run's
  frequency (less the coil's oxide, 10 fF of wire and 12 fF for the cell),
  20 kohm to a 0.5 V common mode and a differential sine current sized for
  `amp` (0.35 V) peak a side at resonance. The cell's switching kicks back
  onto a real impedance, not onto an ideal source. OUT carries the top
  netlist's 5 fF and the spine; FAR carries the spine's 100 fF.
- VDD is the corner's (1.2, 1.14, 1.26 V) unless vsup is set: a supply below
  the range that --vdd takes, such as ss's ripple trough (`--set vsup=1.12`);
  vsup outside 1.0-1.4 V prints an error line and runs nothing.
- Runs: 3.41 and 3.54 GHz, then 3.41 GHz at VDD -20 mV and +20 mV; each run
  300 input cycles to settle and 40 measured, on a grid of 200 points a cycle.
- Each time is the mean over the 40 cycles of the linearly interpolated
  crossings, so it is not quantised to the grid: duty at VDD/2, 10-90 % edges
  of FAR's own swing, the delay from the tank's differential zero crossing to
  FAR through VDD/2 (folded into one period).
- delay_ps_per_v: the change of that delay between VDD -20 mV and +20 mV over
  40 mV, for rising and falling edges, the larger magnitude printed. The
  threshold is VDD/2 of the run's own supply: a CMOS clock tree on the same
  supply switches there. (At a fixed threshold an unregulated driver's edges
  move a further +-47 ps/V from its swing alone.)
- i_ma: the mean current from VDD over the 40 cycles (the cell's only
  supply; it includes the 20 uA that the bias block sinks out of IB2).
- cin_tp_ff, cin_tn_ff: the imaginary part of the fundamental of the current
  into the pin over the fundamental of its voltage, over omega.
- toggles_ok: FAR makes one full swing (0.25 -> 0.75 VDD) per input cycle;
  without it the run prints no other figure.

Known answers for these measurements: tests/test_outbuf_bench.py on ideal
stand-ins (tests/cases/outbuf_fake.spice).

## spine

A model, not transistors (plain R and C, as for the coil): 4 RC sections,
200 ohm and 400 fF in all, 100 fF of it at FAR (the clock tree's input);
fixed by the architecture. Elmore delay OUT -> FAR 50 ps; its settled step
response gives a 72 ps 10-90 % edge, which a 3.5 GHz clock never shows.
