# vco: the heavy bands give no steady oscillation at ss

Seen: `python3 benches/deslo.py model --corner ss --fcw 0.58` (the loaded
tank's bench at ss, 125 C): bands 0-9 tune in order (3.57-3.65 GHz in band 0
down to 3.30-3.36 GHz in band 9), but bands 10-15 give frequencies out of
order along VCTRL (band 10: 3.246, 3.290, 3.299, 3.207, 3.357 ... GHz from
15 % up), so the rows at ss can't be computed. At tt and ff every band tunes
in order.

Cause, as far as one run shows: the core does not start. The loaded tank's
point run at ss, band 12, VCTRL 0.5 V, VREG 0.99 V
(`python3 benches/deslo.py deck benches/osc_point.sp --corner ss --set band=12
--set vctrl=0.5 --set vreg=0.99 --set tset=40n`) ends with 15 uV across the
tank after 40 ns and 0.46 mA in the core at rest (1.81 mA oscillating at
tt, band 8). The core has no
tail: both pairs' gate-source voltages come from one 1.0 V supply split at
the 0.49 V common mode, so at ss the complementary pair's gm falls below
what the tank's loss needs where most of the bank is switched in. Bands 0-9
tune in order; of 10-15, only band 12 was run alone. Not yet run: the other heavy bands alone, and the
start-up margin against band at ss.

Fix: none yet. The bench now stops on a band whose frequency does not rise
with VCTRL and names it (it first stopped on a mismatch between the deck's
and the script's band overlap, which hid the cause). The rows fosc_low,
fosc_high, band_overlap, lock_window_cover and lock at ss stand on the
pending list until the oscillator is sized for the corners.
