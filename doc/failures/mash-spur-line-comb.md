# mash: shaped noise counted as spurs

**Seen.** First cut of model/mash_spectrum.py (Python model, nominal loop, 2^18 edges,
Blackman-Harris): a spur was a single FFT bin 10 dB over the median of +-256 bins. At words 0.368
and 0.58 it found 639 and 244 "spurs" up to -71.7 dBc, though the plotted spectrum is a smooth
shaped-noise hump.

**Cause.** With the one-LSB seed the modulator's output repeats every 2^17 edges, so its noise
is a comb of lines 1.14 kHz apart (2 bins at N = 2^18) with near-empty bins between; the
median of single bins sat 10-20 dB below the lines.

**Fix.** Measure in a resolution bandwidth of 16 bins (9.2 kHz, a running sum of bin powers,
so a tone counts its whole main lobe and 8 comb lines read as noise) and call a spur a local
maximum more than 10 dB over the median of +-1024 bins. On the design: no spur at any of the
six words, detection floor -68.4 dBc. With tests/faults/mash_no_dither.patch: -48.9 dBc at
18.75 MHz (word 0.625), so the check still sees a real short cycle.
