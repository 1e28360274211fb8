# bias: VREF not settled at ss

Seen: benches/bias.sp at ss printed no vref_settle_us (at e6a0bd2 and after
the 5 kHz filter). The core's VREF_RAW reached 0.90 V only about 0.85 us after
EN; the follower had charged VREF to 0.967 V on the way, and the one-shot
ended with VREF 23 mV high, left to the filter's 31 us.

Cause: the start-up kick (1/1 um NMOS on PG) sank too little at ss, 125 C, so
the core came up late in the one-shot.

Fix: kick 4/0.5 um. ss: VREF settles to 0.5 % in 0.76 us (tt 0.54, ff 0.45 us;
benches/bias.sp at each corner).
