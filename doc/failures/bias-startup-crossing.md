# bias: VREF not settled at two crossings: the start-up pulse ended before the follower arrived

Seen: benches/bias.sp (`python3 benches/deslo.py deck benches/bias.sp`), cell as
committed before this note, printed no vref_settle_us at two crossings:
- `--corner ff --temp 125 --vdd 1.14`: the pulse P ended at 0.47 us with VREF at
  0.945 V and VREF_RAW at 0.918 V; VREF was still 0.940 V at 4 us (dc 0.9084 V).
- `--corner ss --res bcs --cap bcs --hbt bcs` (ss devices, 125 C, 1.14 V, the
  kit's best-case resistors, capacitors and HBTs): P ended at 0.47 us with VREF
  at 0.08 V; VREF was 0.18 V at 4 us (dc 0.8969 V).

Cause, from the internal nodes of the same runs: the core was up in time. By
0.25 us (EN rises at 0.105 us) PG was within 3 mV of its final value and A and
B within 7 mV of each other. The slow part was the start-up follower:
1. While VREF is at 0 V, the 300 kohm filter resistor loads VREF_RAW. VREF_RAW is
   fed by the core's 10 uA branch into R3 (94 kohm), so it sat at 0.64-0.66 V
   instead of 0.90 V. The follower's input pair (2/1 um, 40 uA tail) then left
   its tail at 0.06-0.10 V, in triode. OB1 slewed from VDD at about 3 V/us, and
   the second stage only began to charge VREF 0.2-0.3 us after EN.
2. The fixed RC one-shot is 0.37 us long at 125 C with bcs R and C (rhigh is low
   when hot and at bcs, and the cap is low), against 0.78 us at ss. It ended
   before VREF arrived (ss, bcs), or in the overshoot (ff, 125 C). After that
   only the filter's 31 us time constant was left to bring VREF in.
3. Even with an unlimited pulse (the delay resistor ten times as long, in a
   scratch copy), the follower held VREF 2.3-3.2 mV below VREF_RAW at 125 C, and
   VREF_RAW sat 1-2 mV below its dc value while the filter drew current. The
   output device XMBO (200/0.5 um) has only 0.24 V above VREF at 1.14 V. VREF
   was 5 mV low, outside the 0.5 % band, until the pulse ended at 4.4 us
   (vref_settle_us 4.46 and 4.16).

Fix (blocks/bias.spice, one attempt, kept):
- Filter switch: a transmission gate between VREF_RAW and the filter resistor,
  open while P is high. VREF_RAW now stands at 0.90 V from the start. It is on
  in dc with no current through it. Its nmos half lets VREF go to 0 V with EN
  low: a pmos-only switch, tried first, left VREF floating at 0.31 V there.
- Start-up pulse ended by the follower: HOLD is high once the follower's
  VREF-side input carries 30 % of its tail current (a half copy of its diode
  against a 1.2-unit tail copy). The RC delay charges only while HOLD is high or
  P is low, and never discharges while EN is high, so P ends once, about
  0.4-0.8 us after the follower has reached VREF_RAW.
- Follower tail 80 uA (was 40): twice the slew of OB1.
- Mirror 40/0.5 um and XMBO 400/0.5 um (were 10 and 200): at the same 400 uA
  XMBO stays saturated. The follower's offset at 125 C is now 1.7-2.2 mV (was
  2.3-3.2; scratch run with the long delay).

Figures, benches/bias.sp as above, before -> after (vref_v in V and IB in uA
unchanged to 14 uV and 0.1 %):

| run | vref_v | ib1_ua / ib2_ua | vref_settle_us | P ends |
|---|---|---|---|---|
| tt | 0.901865 -> 0.901864 | 20.1875 / 21.4433 both | 0.551 -> 0.457 | 0.85 -> 1.14 us |
| ss | 0.889191 -> 0.889205 | 17.6389 / 18.3322 both | 0.759 -> 0.635 | 0.88 -> 1.36 us |
| ff | 0.915077 -> 0.915075 | 23.433 / 25.400 both | 0.385 -> 0.343 | -> 0.85 us |
| ff, 125 C, 1.14 V | 0.908360 -> 0.908366 | 22.9109 / 23.6674 both | none -> 0.432 | 0.47 -> 0.68 us |
| ss, bcs R/C/hbt | 0.896863 -> 0.896875 | 21.4177 / 22.2311 both | none -> 0.542 | 0.47 -> 0.85 us |
| ss, -40 C | 0.899952 both | 18.0114 / 19.0104 both | 0.599 -> 0.437 | -> 2.12 us |
| ff, wcs R/C/hbt | 0.907254 -> 0.907252 | 19.3411 / 21.0398 both | 0.545 -> 0.506 | -> 1.54 us |

VREF at 4 us sits 0.3-2.2 mV from its dc value at every run, against the band's
4.4-4.6 mV. i_bias_ma (dc) 0.0484 / 0.0429 / 0.0564 mA at tt / ss / ff, was
0.0484 / 0.0427 / 0.0564. P now lasts up to 2.1 us after EN (ss, -40 C),
past the cold-start budget's 1 us for the bias. So the follower (0.4-0.6 mA)
still holds VREF for part of the regulator's start, with VREF already inside
0.5 % by then. The regulator's start-up with this cell was not run. The
follower's peak charging current from VDD is 2.4-8.2 mA (8.15 mA at ff with
wcs R/C), for about 50 ns.

Tried in a scratch copy on the way, not put in the block (same runs):
- Widened follower with the fixed RC pulse: both crossings still unsettled.
- Switch, HOLD and widened follower with the 40 uA tail: crossings 0.67 and
  0.54 us, but ss 0.81 us (longer than 0.76): the follower rang once below the
  band.
- The same with an 8 pF Miller cap: ss 0.94 us.
- An 80 uA tail with 8 pF: ff at 125 C unsettled.
- With the follower left as committed (10/200 um) and switch and HOLD added:
  ss 0.89 us. And the bias's dc operating point at ss, -40 C came out with the
  core off (VREF 0.004 V). The 40/400 um follower does not do this.

Not run here: the regulator, model and loop benches with this cell (VREF's dc
value is unchanged; its start-up was read only in benches/bias.sp).

Not kept (found in the regulator's start-up with this cell): in the ldo
bench at tt (benches/ldo.sp, start-up at VDD 1.12 V with 6 mA: EN_BIAS at 105 ns,
EN_LDO at 1105 ns) VREF stood at 0.8799 V from 1.2 us and crept up by 0.7 mV to
3.1 us, against 0.8949 V with the committed cell from 1.0 us: when the pulse ended
on the follower at the low supply, the follower had left VREF 15 mV low, and the
300 kohm filter (31 us) then brings it up. VREG followed it (0.9715 V at 3.1 us
against its dc 0.9851 V), so the bench printed no vreg_settle_us and the model
bench stopped (it needs that figure), tree of commit b59a009 at tt, run folder
build/bench/model/tt/ldo; both cells side by side in a scratch copy of that deck.
The cell went back to its committed text; the row stands on signoff/pending with
this attempt. A next attempt would end the pulse on VREF reaching VREF_RAW
within the band at the supply's low end, not on the follower's input current.
