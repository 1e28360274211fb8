# bias: VREF filter at ~5 kHz cannot meet the regulator's noise budget

Seen: .noise on benches/bias.sp's circuit at tt: VREF_RAW (unfiltered core
output) 960 nV/rtHz at 10 kHz, 290 nV/rtHz white (amplifier flicker and thermal
noise times the core's gain of about 5.5, mirror current noise into R3). With a
0.48 kHz filter (3.2 Mohm, 103 pF) VREF was still 44 nV/rtHz at 10 kHz, i.e.
48 nV/rtHz at VREG before the regulator's own noise; the budget is 35.

Cause: a single pole at fc passes sqrt(1 + (f/fc)^2)^-1 of the core noise; at
the architecture's ~5 kHz that is 45 % at 10 kHz (430 nV/rtHz). The filter's own
resistor noise at 10 kHz, sqrt(4kTR)/sqrt(1+(f/fc)^2) with R = 1/(2 pi fc C),
needs C > 400 pF at 5 kHz for 16 nV/rtHz.

Fix (first cut): corner moved to 0.2 kHz (8 Mohm rhigh, same 103 pF): VREF is
18 nV/rtHz at 10 kHz at tt. Start-up is unchanged (the filter is bypassed by the
follower). Price: 8 mV of VREF error per nA leaked into VREF, so VREF has no
pull-down device and its only switch sees no voltage when off; leakage at 125 C
has not been simulated. The architecture's "corner ~5 kHz" was therefore not
followed by that cell. A quieter core (more amplifier current, larger
mirrors) would allow a higher corner.

Second step (the 8 Mohm node, bias-vref-high-impedance.md): the filter is now at
5 kHz (300 kohm, 103 pF), as the architecture has it, and the regulator's output
noise at 10 kHz is 419 nV/rtHz at tt, 468 at ss, 444 at ff (benches/ldo.sp at
each corner). The noise must now come down in the core itself. One attempt,
not kept: core amplifier pair 32/2 um x 4 and loads 8/8 um, mirrors 12/6 um: the
regulator's noise at 10 kHz fell to 248 nV/rtHz (tt) and VREF's dc supply
rejection rose from 23.6 to 32.7 dB, but VREF rose to 0.94-0.98 V below VDD
1.16 V (the loads' headroom); with 16/4 um loads VREF sat 4 % low (the
mirror's systematic offset). Unmet: 35 nV/rtHz from 10 kHz.

Third round: a second pole in the regulator behind this filter (600 kohm and
150-500 pF inside the ldo, shorted while the regulator is off) cut the output
noise at 10 kHz to 154-181 nV/rtHz at tt, but its capacitor then loads VREF
during this block's start-up pulse and VREF ended 7 % low or 5 % high at ss and
1.12 V (ldo-amplifier-noise.md). Not kept; unmet.
