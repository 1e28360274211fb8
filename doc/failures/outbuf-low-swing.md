# outbuf: no clock at FAR with 0.2 V peak from the tank

Seen: benches/outbuf.sp at tt with --set amp=0.2 (0.2 V peak a side, the
low end of the tank's design range): FAR stuck or toggling in bursts
(duty 3-99 %, "edges" of microseconds), 0.65-1.0 mA. At 0.25 V it passes at
3.41 GHz but misses swings at 3.54 GHz; from 0.3 V to 0.5 V it passes at
both.

Cause: two things together. (1) The DC-coupled chain after the self-biased
input inverter has its own trip-point offsets; at 0.2 V the input inverter
gives only +-0.27 V and stage 2 (fan-out ~3.3 into stage 3) swings 0.05-0.65 V,
below stage 3's trip point, so stage 3 stops. (2) The duty corrector then sees
OUT at a rail and drives the input offset hard; with the chain stuck the loop
is bang-bang and settles into a ~12 ns limit cycle (seen with the 40 ns sense
filter and 20 uA tail: bursts of toggling every 12 ns).

Fix so far: the corrector's tail was halved (10 uA) and its sense filter
doubled (80 ns), which keeps it linear and stable from 0.25 to 0.5 V; the
chain itself still needs ~0.3 V peak. A larger input inverter (3 um / 6 um,
96 fF MIM) did not rescue 0.2 V and took the current to 3.04 mA at 0.5 V,
so it was not kept. Open: to pass 0.2 V within 3 mA, ac-couple and
self-bias stage 2 as well (the chain's offsets then stop adding), or move
the corrector's injection to stage 2. The tank's expected swing is
0.3-0.45 V, so the cell works there, with little margin at the low end.
