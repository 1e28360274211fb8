# ldo: the pass gate's drive and the supply rejection (design review R23)

Seen (R23): the committed regulator drove its 4000/0.13 um pass gate from a PMOS source
follower on the amplifier's output X, so X sat under its output NMOS's saturation voltage at
12 mA and at VDD 1.12 V and the amplifier's gain collapsed. Its figures on the bench of this
change (the cell of commit 8219f49 in place of blocks/ldo.spice; `python3 benches/deslo.py
deck benches/ldo.sp --corner C`, working tree after commit 8219f49): X's margin (vds - vdss of
its output devices) -0.016 / -0.052 / +0.045 V at tt / ss / ff, 12 mA and 1.12 V; VREG 0.962 V
at ss, 12 mA and 1.12 V; dc PSRR 19.0 / 8.2 / 24.4 dB; 5 MHz transfer 0.157 / 0.351 / 0.102 at
the loop's draw (5 mA) and 0.181 / 0.503 / 0.111 at 12 mA.

Cause: the follower puts the gate at X + VSG; the gate needs 0.50-0.65 V, so X had to sit near
0.15 V. Behind it, four more faults came out while the drive was rebuilt:
- The bench's loop gain (an ac source in series with VREF, T = v(FB) / (v(VREF) - v(FB)))
  also moves the amplifier's common mode, its tail and its bias line: it read the committed
  cell's margin 52.9 / 40.7 / 33.4 deg where its own loop has 46.0 / 40.4 / 29.1 deg (tt / ss /
  ff), and a candidate with a large input pair 53 deg where it had 15. Checked against
  Middlebrook's double injection at the FB gate (a copy of the cell with a 0 V source there,
  build/scratch, not committed; 45.6 and 14.3 deg against the bench's new 46.0 and 14.9 deg)
  and against the closed loop's peaking (1.28 and 5.7 at 12 mA, tt).
- The amplifier's input pair sat in triode at VDD 1.12 V (TL 0.58 V under D1 0.65-0.70 V,
  VDS 0.06-0.12 V against vdss 0.12-0.17 V): its output conductances differed by 27 uS at ss,
  which refers 0.12 of VDD to the input; dc PSRR at ss and 1.12 V then fell to 12-15 dB.
- A PMOS finger wider than about 16 um loses current in the kit's model (80/1 um in one finger
  carried 11 uA where 80/1 um in 8 fingers carries 160 uA): every PMOS finger is kept at 10 um
  or less. The committed cells keep to it already.
- The bench's start-up drew a fixed 6 mA from VREG while the regulator was still off, which
  pulled VREG to -1.75 V before EN_LDO; it now loads VREG with a 166.7 ohm resistor there.

Fix (blocks/ldo.spice): X drives an NMOS common-source stage MD (32/0.13 um) into a PMOS diode MG
(the pass / 12) and 40 kohm at the gate, so X sits at MD's VGS, 0.28-0.68 V. The gate node's
conductance follows the load, so its pole stays 3-5 times above the loop's unity gain (C15).
The amplifier is a current-mirror OTA with 1 : 1 output mirrors (20 uA a side), its inputs swapped
for the stage's inversion, W/L 20 inputs and W/L 48 loads (headroom at 1.12 V), and a lag network
whose resistor is silicided poly (+3100 ppm/K), so that G_m R_Z holds over the corners. C_Z
goes to VSS, not VDD: X is referred to VSS, and the gate follows VDD through MG. A 7.4 pF MIM across
the divider's top resistor cancels the FB gate's pole. A small NMOS with its gate on a PMOS diode
from VDD takes from X a current that rises with VDD, so that the gate rises a little more than
VDD (feed-forward against the pass device's output conductance). The divider's ratio is
set to 0.884, so that VREG is centred in its window over corners, loads and supply. EN low opens
MD's source and presets the lag node from a replica of MD (200 uA, only while EN is low).

Attempts (each a copy of the cell in build/scratch/ldo/proto, not committed; "tian" is the
double-injection loop gain, "bench" the bench of this change through that copy):
1. MD 20/0.13 um, MG pass / 20, RG 50 kohm, the committed OTA with its inputs swapped and 1 : 2
   output mirrors: X's margin 0.15-0.48 V, but the old bench read the no-load margin at 31-38 deg
   and dc PSRR 21 dB (tt) / 11 dB (1.12 V): the input pair in triode (VDS 0.06 V at 1.12 V).
   The amplifier's dc gain at ss was 14-21 (X's output resistance 114-165 kohm).
2. Input pair 80/4 um (W/L 20, 2 x the committed area): the FB pole (divider 1.8 kohm x about
   5 pF) and the tail node's pole near 20-30 MHz gave 8-14 deg at 12 mA (tian, tt). Fixed by a
   7.4 pF capacitor across R1 and a 40/2 um pair.
3. Output NMOS mirror 16/4 um (for its output resistance): the D4 node's pole near 16 MHz took
   64 deg at 30 MHz. Kept at 8/1 um.
4. R_Z of rppd: G_m R_Z spread 1.5 / 2.3 / 3.0 at ss / tt / ff, 5 MHz loop gain at 5 mA 2.2 /
   4.2 / 6.6; with rsil 3.4 / 5.1 / 6.3 (tian, corner VDD). Kept rsil.
5. Cascodes on X's output devices: the NMOS cascode does not fit X's 0.28 V at ss without load
   (vds - vdss -0.04 V); a PMOS cascode alone raised VREG at ss, 12 mA and 1.12 V by 2 mV only.
   Not kept. Longer output NMOS (8/2 um) raised that VREG from 0.974 to 0.980 V but took X's
   margin at ss from 0.087 to 0.049 V. Not kept.
6. Input pair W/L 8 (16/2 um, 0.2 V of VDS at ss and 1.12 V): 5 MHz PSRR at 1.12 V up by about
   2 dB, but the loads' noise, referred through gm_load / gm_in, took the noise at tt to 427 /
   76 / 35 / 31 nV/rtHz (committed 398 / 63 / 35 / 32). Not kept: back to W/L 20, and loads of
   24 um2 (34/0.7 um) for flicker.
7. The supply feed-forward NMOS, swept (tian at 5 mA, PSRR at 5 MHz, corner VDD, tt / ss / ff):
   none 23.9 / 17.8 / 25.0 dB; 0.15/8 um 24.7 / 17.9 / 26.4; 0.15/1 um 32.8 / 18.9 / 37.1;
   0.15/0.6 um 37.7 / 19.8 / 29.2 (ff over-cancelled); 0.3/1 um 32.1 / 20.3 / 24.4. Kept the
   0.15/1 um density (0.6/4 um, against flicker) with its gate on its own PMOS diode: on the
   bias line PB it carried VREF's noise into X (+1.4 % at 10 kHz).
8. Start-up preset: the replica's 30 uA through R_Z, with X held at VSS, left the lag node at
   0.21 V against 0.57 V needed (ss), and VREG did not settle within the run; then the replica's
   80/1 um PMOS in one finger gave 11 uA (the kit's finger width). Now 80/1 um in 8 fingers,
   200 uA, X no longer pulled low, MD's source opened while EN is low.
9. MD's source switch at 40/0.13 um degenerated MD (5 MHz loop gain 4.7 -> 4.3 at tt); 160 um.

Figures of the committed fix (`python3 benches/deslo.py deck benches/ldo.sp --corner C`, working
tree after commit 8219f49 with this change; tt / ss / ff):
- VREG 0.988-1.006 / 0.974-0.996 / 1.004-1.015 V over 0-12 mA and 1.12 V (0.97-1.03).
- X's least margin 0.164 / 0.087 / 0.193 V (no load, the lowest X); 0.27-0.48 V at 12 mA.
- phase margin (least over 0, the draw, 6, 12 mA, each at the corner's VDD and 1.12 V) 52.6 /
  54.6 / 52.0 deg; settles in 0.54 / 1.18 / 0.30 us; quiescent 0.164 / 0.138 / 0.195 mA.
- 5 MHz transfer (transient): 0.028 / 0.128 / 0.017 at the draw, 0.047 / 0.181 / 0.022 at 12 mA.
- PSRR, least over dc-10 MHz: 26.2 / 14.6 / 24.6 dB at 12 mA, 27.4 / 16.6 / 24.4 at the draw;
  at 1.12 V 14.1 / 12.1 / 15.9 (12 mA) and 17.2 / 14.1 / 19.9 (draw).
- noise 397 / 49 / 25 / 23 (tt), 385 / 62 / 34 / 32 (ss), 433 / 42 / 20 / 18 (ff) nV/rtHz at
  10 k / 100 k / 1 M / 2 MHz.

Status: R23 met (X saturated with 87 mV or more at every load and supply, every corner; VREG
within 1.00 V +-3 % at 1.12 V). Unmet, with these best figures:
- PSRR >= 20 dB: met at tt and ff at the corner's VDD; not at ss (14.6 dB least, 12 mA) nor at
  1.12 V anywhere (12.1-19.9 dB). At dc the bias's VREF limits it: VREF moves 0.10 of VDD at ss
  (0.12 at 1.12 V), 18-20 dB before the regulator adds anything (blocks/bias.spice, not this
  cell's). At 5-10 MHz the loop gain is 3-4 at ss against 5-7 at tt and ff (ss: gm of the pass
  0.75 x tt's, output capacitor +10 %).
- 5 MHz transfer at the draw: 0.028 / 0.017 at tt / ff meet the row's 0.03-0.05; 0.128 at ss
  (its pushing is -56 MHz/V, a third of tt's: about 7.2 MHz/V x V against tt's 4.6 and ff's 5.6).
- noise (<= 35 nV/rtHz, unmet before and after): lower than the committed cell's at every
  frequency and corner but one, 10 kHz at ff (433 against 423 nV/rtHz). At 10 kHz the bias's
  VREF dominates (422 of the 433 at ff); the divider's gain on it is 1.131 against 1.111 (the
  centring that holds VREG >= 0.97 V at ss, 12 mA and 1.12 V), +1.8 %, and the regulator's own
  devices add 96 nV/rtHz there.
- the ground current at load: 0.71 mA at the draw, 1.4-1.8 mA at 12 mA (MD and MG carry the
  pass / 12, more in triode), against the committed 0.18-0.22 mA; the quiescent row (no load)
  holds.
- no current limit (C17): the start's supply peak is 28-33 mA (committed 15-36 mA).
- crossings outside CI (doc/ldo.md lists the commands): fast devices at 125 C and 1.14 V leave
  X at 0.126 V without load (margin -0.092 V; VREG 1.042 V against 1.038 V before): the pass
  device leaks 17.5 uA with its gate at VDD, so the gate sits 56 mV under VDD for the 45 uA of
  least load and MD carries about 5 uA. X at 0.3 V there needs about 100 x that current in MD
  (80-90 mV a decade at 125 C), or a least load that grows with the leakage; neither was tried.
  Slow devices at -40 C: the cell alone now holds 1.008 / 0.997 V (0 / 12 mA) where it gave
  0.584 V; the whole bench still stops in the bias's operating point. VREG does not settle within
  the run at ff 125 C and at ss with bcs R, C (as before).
