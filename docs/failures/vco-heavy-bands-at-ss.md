# vco: the heavy bands give no steady oscillation at ss

Seen: `python3 benches/deslo.py model --corner ss --fcw 0.58` (the loaded
tank's bench at ss, 125 C): bands 0-9 tune in order (3.57-3.65 GHz in band 0
down to 3.30-3.36 GHz in band 9), but bands 10-15 give frequencies out of
order along VCTRL (band 10: 3.246, 3.290, 3.299, 3.207, 3.357 ... GHz from
15 % up), so the rows at ss can't be computed. At tt and ff every band tunes
in order.

Cause: not found yet. The bands that fail are those with most of the bank
switched in, where the tank's loss is highest and its swing smallest; whether
the core fails to start at ss, starts too slowly for the bench's schedule, or
settles into a squegging amplitude has not been looked at.

Fix: none yet. The bench now stops on a band whose frequency does not rise
with VCTRL and names it (it first stopped on a mismatch between the deck's
and the script's band overlap, which hid the cause). The rows fosc_low,
fosc_high, band_overlap, lock_window_cover and lock at ss stand on the
pending list until the oscillator is sized for the corners.
