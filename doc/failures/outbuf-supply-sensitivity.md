# outbuf: delay moves about 230 ps per volt of VDD

Seen: benches/outbuf.sp (VDD -20 mV and +20 mV at 3.41 GHz, delay from the
tank's zero crossing to FAR through VDD/2): delay_ps_per_v 227.6 at tt, 243.4
at ss, 181.3 at ff, against <= 40 ps/V (architecture row outbuf, design review
R10). The same figure for the first cut (2 um input) was 231.9 at tt.

Cause: the delay from tank to OUT (about 110-170 ps of CMOS inverters) falls
as VDD rises, by about 1.3 of itself per volt; the spine (about 55 ps, linear)
adds nothing at VDD/2. Only a chain whose CMOS delay does not see VDD meets
40 ps/V, which needs a regulated rail under the whole chain.

Why the regulated supply is not built here: a rail inside the cell must sit
at or below about 1.0 V to regulate at VDD's ripple trough of 1.12 V at ss.
(1) If OUT swings from that rail, FAR is centred near 0.5 V, and a 1.2 V clock
tree switching at VDD/2 sees about 42 % duty. (2) If only the chain before the
driver is regulated and the driver's gates are level-shifted (NMOS gate
0-1.0 V, PMOS gate ac-coupled down from VDD), the driver needs 1.35-1.5 times
its width for the same 30 ohm at 1.0 V of gate drive, and its gates then take
more charge than at 1.2 V. Today's cell already takes 3.45 mA at ff against
3 mA, with the spine alone taking 1.64 mA there (ideal driver, 1.26 V), so
the regulated cell would miss 3 mA by more.

Where the slope comes from (a scratch copy of the bench, not a project file,
tt): with every stage before the driver on an ideal fixed 1.2 V rail and only
the driver and the corrector on VDD, delay_ps_per_v is 27.1 (rise) and 3.3
(fall), and that front takes 1.29 mA of the 3.0 mA. The same front on a fixed
1.0 V rail driving the driver's gates directly gives no clock at all (the
PMOS gate never rises above 1.0 V, 0.2 V short of VDD): the driver's PMOS
gate needs a level shift from such a rail.

Attempts recorded: (1) the first cut measured, 231.9 ps/V at tt; (2) the
present cell, 227.6/243.4/181.3 ps/V at tt/ss/ff; (3) the front on a fixed
rail (1.2 V: 27.1 ps/V; 1.0 V without a level shift: no clock), which shows
that a regulated front with a level-shifted driver would meet 40 ps/V, at the
current cost above. Status: unmet, best
figure 181.3 ps/V (ff); it needs a decision on the buffer's supply and
current budget (a regulated rail with more than 3 mA, or a clock tree on the
buffer's regulated rail).
