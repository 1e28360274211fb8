# cml_div2: CK stuck near VREG with slow devices at -40 C

Seen: benches/cml_div2.sp at the crossing of slow devices and -40 C
(`python3 benches/spice.py benches/cml_div2.sp --corner ss --temp -40`):
divides_ok 0 at 3.2, 3.8 and 4.0 GHz (1 at 3.0 GHz); at 3.8 GHz CK swung only
0.67-1.03 V. The latches divided (S, SB 0.47-0.95 V); the first inverter of the
CML-to-CMOS stage gave 0.29-0.71 V out for 0.30-0.72 V in: no gain. tt, ss
(125 C) and ff passed.

Cause: with VREG at 1.0 V the first inverter's trip point (0.5 V) is below the
threshold of both its devices at ss and -40 C; the 2 um / 4 um inverter ran in
weak inversion and could not slew its load at 3.8 GHz.

Fix: first inverters 4 um / 8 um and their coupling MIM 9 um x 9 um (122 fF),
so the larger gate still gets 85 % of the latch swing; the bench waits 40
input cycles (not 24) before it counts, since the larger coupling settles more
slowly. CK then swings 0.04-0.99 V at 3.8 GHz at ss -40 C and divides at
3.0-4.0 GHz there (runs in the report of this change).
