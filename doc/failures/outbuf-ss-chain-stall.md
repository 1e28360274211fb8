# outbuf: no clock at FAR at ss, hidden by a bench at 1.2 V

Seen: benches/outbuf.sp printed toggles_ok = 0 at both frequencies at ss once
it ran at the corner's own supply (`python3 benches/spice.py benches/outbuf.sp
--corner ss`, VDD 1.14 V, 125 C): FAR toggled in bursts, 1.1-1.3 mA. The
earlier ss and ff figures (pending list, budget.outbuf_edge and
budget.outbuf_current) were made at 1.2 V: at ff the current at 1.26 V was
3.37 mA, not 3.13 mA.

Causes: (1) the bench's own `.param vdd=1.2` came after the corner header's
and overrode it, so every corner ran at 1.2 V. (2) At ss the input inverter
(2 um / 4 um) swung only 0.23-0.96 V at 3.41 GHz from +-0.3 V at its gate,
stage 2 swung 0.10-0.81 V, centred below stage 3's trip point, and stage 3
sat at 0.59-1.17 V: every stage's gain at 3.4 GHz was near one, and the
DC-coupled offsets added up.

Tried: ac-coupling and self-biasing stage 2 (stage 2 then swung 0.35-0.79 V;
still stuck); ac-coupling stage 3 instead (out 0.32-0.94 V, no full swing); a
five-stage chain of fan-out 2 (toggles at ss, but 3.39 mA at tt, 3.97 mA at
ff and a 95 ps rise at tt); input 3/6 um with stage 2 at 6/12 um (marginal at
ss: 3.54 GHz and VDD -20 mV did not toggle).

Fix: the bench takes VDD from the corner header (no supply parameter of its
own); the input inverter is 3 um / 6 um with its coupling MIM 8 um x 8 um
(about 100 fF), stage 2 kept at 4/8 um (fan-out 1.3 from the input). FAR then
toggles at all three corners and at VDD +-20 mV (runs below). Cost: the tank
sees 15.8 fF on TP at tt instead of 11.3 fF (+4.5 fF; 14.2 at ss, 17.8 at ff).

At the ripple's trough (third round of the supply note, working tree after commit 415a6b0):
the committed cell at ss with VDD 1.12 V (`python3 benches/deslo.py deck benches/outbuf.sp
--corner ss --set vsup=1.12 --set vreg=0.97`; `--vdd 1.12` is refused by benches/spice.py,
whose range starts at 1.14 V, so the bench takes the supply as vsup) gives a clock at
3.41 GHz (rise/fall 87.8/89.2 ps, duty 49.2 %, 2.17 mA, far end 0.74 V pp) and none at
3.54 GHz, nor at 3.41 GHz and 1.10 V. The chain stalls there for the cause above: at ss and
125 C the kit's inverters have a small-signal gain at 3.5 GHz of 1.75 at 1.14 V and 0.92 at
0.97 V (supply note, third round). Status: open; the bench at the corner's own VDD (1.14 V at
both frequencies, 1.12 and 1.16 V at 3.41 GHz) does not show it.
