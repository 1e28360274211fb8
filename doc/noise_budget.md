# deslo: the phase-noise and jitter budget (an estimate)

`make budget CORNER=ss` prints the budget at a corner and draws
doc/phase_noise_ss.png; the model bench (`benches/deslo.py model`, signoff's
bench model) runs the same steps at every corner beside its model runs and
prints `jitter_ps` for the rows jitter (at most 2.5 ps) and jitter_stretch
(1.5 ps). Every figure here is an estimate: a linear view of the loop and of
each source, not a noise transient. The model's deterministic runs (the
supply ripple's, the lock wander's) are not random jitter and do not enter it.

## What is measured, at the corner

- The oscillator (benches/phase_noise.py; doc/vco.md, section "Phase noise"):
  its impulse sensitivity function from 18 charge kicks of 8 fC into TP in
  one transient of the loaded tank, and .noise at 16 bias points of one
  settled cycle, at f0 and at 17 offsets from 10 kHz to 100 MHz, grouped by
  source (core, coil, varactors, bank switches, tank loads), at the tank's
  lock point for word 0.58 on the oscillator grid's cubics, SEARCH low with
  the tail gate held where lock leaves it; its FM gains of VREF, IB1, IB2,
  the tail and the varactor taps from dc steps in one settled run. Each
  group is S_phi(f) = a / f^2 + b(f) / f^3 with b(f) read at the offsets
  (model/budget.py vco_phase; a group without them is an error), so that a
  source behind a filter (the tail gate's) falls with it.
- The detector and the divider path (benches/edge_noise.py): each edge's
  random timing noise (white per edge, flicker as c/f) from .noise at the
  bias points of its stages: UP's rise through the REF path, UP's fall through
  the DIV path, the retime flop's DIV edge, the CML /2's own noise on CK.
- The regulator and bias (benches/ldo.sp at 6 mA, the regulator with the bias
  in front of it): the noise spectra of VREG and VREF and of IB1 and IB2 into
  their consumers, 10 kHz to 100 MHz.
- The filter's resistors (model/budget.py filter_noise): .noise of the lpf
  cell at VCTRL, UP held by an ideal source, the tank's capacitance on VCTRL.
- The modulator: its own sequence (model/mash_ref.py, equal to the RTL edge by
  edge), 2^17 reference cycles.
- The reference: not measured; assumed a white floor of -150 dBc/Hz at
  150 MHz (the chip's reference multiplier's output).

## How they combine (model/budget.py)

The loop is linearised at each word's lock point (0.368, 0.58, 0.789; the
band nearest mid-VREG on the grid's cubics), with the gains the same run
measured: G(f) = Kvco Vpd H(f) ZOH(f) / (j 2 pi f N). The reference and the
edges reach the output through N G/(1+G), the modulator's divider phase
through G/(1+G), the oscillator's own noise through 1/(1+G), and a voltage at
the oscillator's input through K_x/(j f (1+G)); VREG's gain adds its pushing
and the UP level's share, Kpush + Kvco (VCTRL/VREG) H(f), as complex numbers.
The sources are independent and add in power; jitter is the square root of
the integral of the output's phase noise from 10 kHz to 40 MHz over 2 pi
f_out, at the worst word.

## Figures

`make budget CORNER=ss` on the tree of commit f5eb9b7 (9.5 min for the
budget's decks, two ngspice runs at a time); tt from the model bench
(`python3 benches/deslo.py model --corner tt`) on the same tree:

| figure | ss | tt |
|---|---|---|
| jitter, 10 kHz-40 MHz, ps rms (worst word) | 1.444 (0.368) | 2.219 (0.58) |
| oscillator core (the tail mirror's flicker through the tail's FM), ps | 1.324 | 2.128 |
| oscillator varactors (their taps' thermal noise), ps | 0.352 | 0.235 |
| regulator (VREG: pushing and the UP level), ps | 0.249 | 0.400 |
| bias (VREF, IB1, IB2), ps | 0.125 | 0.317 |
| detector edges, ps | 0.214 | 0.132 |
| filter resistors, ps | 0.202 | 0.159 |
| divider path edges, ps | 0.134 | 0.082 |
| modulator quantization, ps | 0.107 | 0.141 |
| oscillator coil, ps | 0.098 | 0.080 |
| reference (assumed floor), ps | 0.058 | 0.057 |
| L at 100 kHz / 1 MHz / 10 MHz, dBc/Hz (worst word) | -91.2 / -98.8 / -125.3 | |
| free-running oscillator L(1 MHz), dBc/Hz | -102.3 | -98.4 (doc/vco.md) |

The ff corner's figure is the sign-off run's (signoff/pending and the
README's table name the run). The row jitter holds at ss and tt; the stretch
row jitter_stretch (1.5 ps) holds at ss only: the oscillator's tail flicker
sets it, and a type-I loop suppresses the oscillator's noise only to first
order inside its 1.4 MHz bandwidth. The mirror input XB7 (10.9/0.6 um), whose
noise the tail copies 110 times, is where a next round would start (a longer,
wider mirror, or a filtered tail gate).

The filtered tail gate (doc/vco.md, section "Tail gate filter") at tt, the
budget's steps on the working tree after commit 415a6b0 with that change (a
tree copy; the reference floor -135 dBc/Hz): 0.664 ps at the worst word
(0.58); the oscillator core 0.448 ps (the filter's resistor and what is left
of the mirror chain inside 10-100 kHz, and the tail's own noise), varactors
0.196, coil 0.082, bank 0.031, tank loads 0.012; free-running L(1 MHz) -109.3
dBc/Hz. The figures in the table above are the first build's, with the
earlier estimate of the oscillator (flicker read at 10 kHz alone, b / f^3),
which left out the mirror chain's thermal noise at baseband.

## Not covered

A noise transient of the whole loop (none was run); correlation between
sources (taken as independent); the REF driver's own noise (inside the
assumed reference floor); the oscillator's noise at the other words' lock
points (the 0.58 point's noise is used at all three words, with each word's
loop); VDD's noise (the chip's supply; the row supply_ripple covers its 5 MHz
ripple).
