# vco: band bank shorted by node names that matched the ports

**Seen.** Prototype deck (build/, single loaded tank, tt): band 8 ran at
4.9266 GHz and band 1 at 4.9254 GHz. The MSB did almost nothing, and the
whole 16-band span was 1.7 % instead of about 13 %.

**Cause.** The switch's inner plates were named `b0`..`b3`. SPICE names are
case-insensitive, so these were the ports `B0`..`B3`: each switch had its
source tied to its own gate, and the TN-side plate hung on the logic input.

**Fix.** Inner nodes renamed `xp0..xp3` / `xn0..xn3`; no internal node of
blocks/vco.spice shares a name with a port. After the fix the bank spans
538 fF per side (LSB about 35 fF), as sized.
