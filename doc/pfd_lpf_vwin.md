# Detector (pfd), loop filter (lpf) and window comparator (vwin)

## pfd

A linear Up-only detector after the linear PFD of Choppa, Kong and Razavi
(section IV.C). REF and DIV each pass an identical buffer and an edge-pulse
generator (a NAND of the input and the input through three l = 0.18 um
inverters: a 0.16 ns low pulse at tt). The pulses flip an SR latch from both
sides at once: the set pulse pulls QB down (1.5 um n) while its complement
pulls Q up (2 um p); the reset pulse does the reverse; a weak cross-coupled
pair (0.3/0.5 um) holds the state between pulses. The latch holds its new
state about 0.08 ns after a pulse starts, half the pulse width, and each pulse
is under half of 5 % of T (333 ps), so in the schematic set and reset never
overlap within 5-95 % of T (drawn, they do at ss: below). UP rises one fixed delay after REF and falls one fixed delay
after DIV: UP dc = (phase error / T) VREG, with no Down path and no charge
sharing. SEARCH (1.2 V logic) selects a static master-slave toggle flop on REF
through a NAND-NAND mux: UP = REF/2 at 50 % duty, which holds the filter at
VREG/2 during the band search.

The UP driver (8 um n in 4 fingers, 20 um p in 10) behind a 4/9 um pre-driver carries
the filter's current, D (1 - D) VREG / (R1 + R_on) on average, up to 0.5 mA
peaks. Its on-resistance (0.13k at tt, 0.16k at ss, 0.10k at ff) is in series
with R1 and sets part of p1; n and p are matched so UP's level sags alike high
and low (an unequal sag bows the transfer by D (1 - D) dR / R1). Sharp edges
into the driver keep its switching point independent of the load current.

### The drawn detector

layout/pfd.tcl draws pfd from the kit's Magic PCells (`make layout-draw`,
into build/layout/): two rows like standard-cell rows that share one VSS
rail in the middle, NMOS by that rail, PMOS in an n-well by each row's outer
VREG rail, substrate and n-well taps along the rails. The top row holds the
REF path (buffer, delay chain, pulse NAND, set inverter, the latch's set-side
pulls, a keeper), the toggle clock and flop; the bottom row holds the DIV
path as its mirror image about the VSS rail, column for column at the same x
on the same tracks, then SEARCH's buffer, the mux and the pre-driver. The UP
driver sits at the east edge, facing the filter, with UP's label there; REF
and DIV enter from the west. Metal1 inside devices and rails, Metal2 in the
columns, Metal3 tracks assigned by hand, Metal4 for the five nets that cross
between the rows. The two PMOS of the output stage are drawn with the
fingers that fit a row (5 x 1.8 um and 10 x 2 um; the schematic says so).

Drawn, the wiring is most of each node's load: 124 fF in all (pfd.wiring_fF,
`signoff run signoff/pfd.toml --only drc,lvs,pex` from `make layout`, tree of
commit 94cc402), 3.4-3.8 fF on each delay-chain node against about 1 fF of
gate. REF to UP went from 714 ps (schematic, Figures below) to 976 ps at ss. The edge pulses, probed on the
first drawing (whose pulse generators the later fix left as they were), are
0.36-0.40 ns wide at ss, so at 95 % of T (333 ps between DIV's edge and
REF's) set and reset overlap there, unlike the schematic's; the latch still
ends set, and the mux and QI were doubled so that the shortened low pulse
reaches UP (doc/failures/pfd-extracted-narrow-pulse.md). layout/mirror.py
prints each REF-path net's wiring beside its DIV twin: equal within 0.04 fF
but for SB against RB (6.29 against 5.73 fF); REFI carries 3 fF more than
DIVI by design (it also clocks the toggle flop).

The drawn detector's bench (`signoff run signoff/pfd.toml`, tree of commit
84ae438, 2026-12-21; the detector alone on its extraction, the regulator's
VREG at the corner):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lin_err_pct | 0.060 | 0.400 | 0.097 | <= 1 |
| gain_err_pct | +0.71 | +1.28 | +0.33 | |
| offset_pct | -0.10 | -0.36 | +0.26 | |
| tset_ps / trst_ps | 735 / 758 | 976 / 1000 | 550 / 573 | |
| pulses_missed | 0 | 0 | 0 | 0 |
| pfd_i_ua (VREG, 50 %) | 172 | 154 | 191 | <= 100 (missed) |

DRC: no violation (the kit's KLayout deck); LVS: 84 devices and 6 ports
match; area 615.1 um2 (31.16 x 19.74 um). The planted open via
(tests/faults/pfd_open_via.patch) fails LVS in that run.

## lpf

Two passive sections, UP - R1 - N1 - R2 - VCTRL, C1 on N1, C2 on VCTRL; the
oscillator's varactors, vwin's input (about 0.1 pF) and the wire are in the
last C. R1 = 2k (rppd 2/15 um), C1 = 26.1 pF (four 65.9 um cap_cmim plates),
R2 = 19.3k (two 1/37.2 um runs), C2 = 2.1 pF (37.6 um plate): 0.019 mm2 of
MIM. No dc load on VCTRL, so VCTRL = UP's dc with unity gain.

The impedance level is a trade: a lower R1 makes the varactor a smaller part
of the last C (p1 moves about 7 % over VCTRL 15-85 % with 130-500 fF), but the
detector's current grows as 1/R1 and the driver's on-resistance becomes a
larger part of R1. At R1 2k the detector draws about 0.15 mA from VREG at
50 %. The filter's thermal noise at VCTRL is 4kT (R1 + R2): about 19 nV/rtHz;
by hand, in a type-I loop with f_c near 0.8 MHz and Kvco 110 MHz/V, that is
about 4 fs rms of output jitter (Kvco^2 S_v pi / (2 f_c) in rad^2), well
inside the filter R's 0.2 ps share; not simulated.

## vwin

A tap ladder of one folded rppd segment (5.3k, 10.5 um) in 10 : 17 : 10
(taps at 27.03 % and 72.97 % of VREG by ratio; 5 uA) and two clocked
comparators, each a static cascoded preamp (gain ~5) before a StrongARM:
an NMOS pair (6/1 um) for HI at 0.73 V, a PMOS pair (8/0.75 um) for LO at
0.27 V. The cascodes stop the StrongARM's kicks at their sources, so the
kick into VCTRL is about 0.1-0.2 fC a cycle; the StrongARM outputs drive
equal inverters before the SR latches, so the decision does not depend on the
held state (see doc/failures/vwin-kickback-memory.md and
vwin-latch-load-hysteresis.md). Input pairs are sized for offset: 6 um2
(sigma about 2.3 mV for the n pair, 1.3 mV for the p pair from the kit's
mismatch parameters); StrongARM input pairs 1 um2 and cross-coupled pairs at
l = 0.26 um, their offset divided by the preamp's gain. Larger StrongARM
input pairs cut the offset further but kick VCTRL harder
(doc/failures/vwin-offset-kick.md). The input loads VCTRL with about
40-46 fF (vwin bench, tt). LO and HI are held between REF edges at 1.2 V levels.

## Benches

All three drive REF from a kit inverter pair at VDD (REF comes from the chip at
1.2 V) and DIV from an inverter pair at VREG with the retime flop's output
sizes (2.5/5 um), each with 20 fF of wire; UP goes into the real lpf, VCTRL
carries the varactor's capacitance (a capacitor, cvar), the real vwin and
10 fF of wire; LO and HI each drive a logic inverter and 20 fF.

- benches/pfd.sp: nine points of phase error, 5-95 % of T at the detector's
  pins (a first short run measures the two drivers' skew and takes it out of
  DIV's delay). Per point, 6 REF cycles from the filter at the point's dc;
  UP's mean over cycles 4-5 against the pin error, a least-squares line:
  lin_err_pct (worst distance from the line, % of T), gain_err_pct,
  offset_pct (intercept, % of T; the model bench prints them as
  pfd_lin_err_pct and so on, the drawn detector's bench as pfd.lin_err_pct); up_dc_5, up_dc_95 are the line at 5 and
  95 % (the model's pfd line), up_dc_50 the point measured at 50 %;
  pulses_missed counts missing or extra UP edges over cycles 1-5 (with any,
  the run is void and prints no figure, the count in its log); tset_ps,
  trst_ps are REF (at VDD/2) to UP rise and DIV to UP fall at 50 %;
  search_duty_pct with SEARCH high; pfd_i_ua from the detector's own VREG
  source at 50 % (gates and the filter's current).
- benches/lpf.sp: the detector and filter together. .ac from VREG with the
  latch set (UP high through the driver's pmos): the transfer to VCTRL over
  its dc value is fitted at 1 MHz to 1 + a s + b s^2 for p1 and p2, at the
  varactor's 15, 50 and 85 % values (cv15, cv50, cv85; 500/330/130 fF
  default) -> p1_mhz, p2_mhz (at 50 %), p1_min/max_mhz, p2_min/max_mhz;
  h_5mhz, the largest |H(5 MHz)|; dc_gain. r1_ohm and r2_ohm from a second
  filter held at dc; c1_f and c2_f from the branch currents at 1 MHz (c2_f is
  the last C without the varactor: MIM, vwin's input and wire); rdrv_ohm, the
  driver in series with R1. Transients at lock points 27, 50 and 73 % with the
  varactor interpolated at each: the fundamental of VCTRL at 150 MHz over
  cycles 11-12, the drift between the two cycles' means taken out:
  ripple_27_mv, ripple_50_mv, ripple_73_mv and ripple_150m_mv (their worst).
  This is the reference-spur bench: the model takes ripple_150m_mv, or the
  value at its own lock point, with Kvco to ref_spur_dbc.
- benches/vwin.sp: UP ramps through the filter, +-12 mV about each threshold
  at 0.6 mV a REF cycle, up and down, then 18 cycles flat (VCTRL lags UP by
  about 16 cycles): lo_thresh_pct, hi_thresh_pct (mean of the two trips, read
  on VCTRL), hyst_mv (worst of the two), kick_fc, kick_net_fc, kick_uv over
  four cycles with UP flat, i_ua (VDD, the drivers and loads on their own
  supply), i_vreg_ua, vwin_extra_edges; cin_27_ff, cin_50_ff, cin_73_ff, the
  input's capacitance from the pin's current at 1 MHz with VCTRL at 27, 50
  and 73 % of VREG.
- benches/vwin_mismatch.sp: one sample; VCTRL stepped by 0.5 mV a REF cycle
  from 25.5 % and from 71.5 % of VREG (an ideal source: the threshold is a
  static property); lo_thresh_pct, hi_thresh_pct (half a step below the
  first VCTRL that flipped each output), tap27_pct, tap73_pct and
  vwin_thresh_err_pct, the worse distance from 27 and 73 %. About 30 s a
  sample. It fails (no figure) if an output flips at its ramp's first steps
  or never.

## Mismatch in the kit

The kit's ngspice corner libraries carry a mismatch section beside each
corner: cornerMOSlv.lib and cornerMOShv.lib `mos_tt_mismatch` (also ss, ff,
sf, fs), cornerRES.lib `res_typ_mismatch` (bcs, wcs), cornerCAP.lib
`cap_typ_mismatch` (bcs, wcs), cornerHBT.lib `hbt_typ_mismatch`; no
cornerDIO mismatch section. They include sg13g2_moslv_mod_mismatch.lib,
where every device draws `agauss` on w, l, delvto (sigma 3.9 mV um for the
lv nmos, 2.2 mV um for the lv pmos, over sqrt(w l)) and factuo (0.5 % um,
0.33 % um), switched per device by `mm_ok` (default 1);
resistors_mod_mismatch.lib draws `gauss` on rsh, w and l of rppd (1.5 % um
relative), rhigh and rsil; cap_cmim has `mm_ok = 1` in the mismatch library.
ngspice draws these when it expands each instance; `.option seed=N` fixes
them.

## Figures

Each from `python3 benches/deslo.py deck benches/NAME.sp --corner C`, run for
commit 9c4ec11 on the schematics, the detector's as it was before it was drawn
and its mux and QI doubled (since the drawing, the same command simulates the
detector's extraction: its figures are under The drawn detector) (VREG
1.0 V, the benches' defaults: varactor 500/330/130 fF at 15/50/85 % of VREG),
crossings with `--temp`, `--vdd`, `--res --cap --hbt` as named; the
mismatch samples from the same deck with the kit's `*_mismatch` sections and
`.option seed=1 ... 20` in the header (a scratch runner, not committed).

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| p1 over VCTRL, MHz | 2.14-2.30 | 1.75-1.86 | 2.64-2.86 | 1.8-2.8 (missed) |
| p2 over VCTRL, MHz | 4.10-4.42 | 3.36-3.60 | 5.07-5.48 | 3.2-5.5 |
| h_5mhz | 0.277 | 0.204 | 0.367 | <= 0.37 |
| ripple_150m_mv (worst of 27/50/73 %) | 0.290 | 0.225 | 0.424 | <= 0.5 |
| r1_ohm / r2_ohm | 1973 / 19255 | 2208 / 21584 | 1765 / 17187 | |
| c1_f / c2_f | 26.1p / 2.23p | 28.7p / 2.44p | 23.5p / 2.02p | |
| rdrv_ohm | 128 | 163 | 95 | |
| pfd_lin_err_pct | 0.11 | 0.14 | 0.08 | <= 1 |
| pfd_gain_err_pct | +0.68 | +0.98 | +0.43 | |
| pfd_offset_pct | -0.34 | -0.50 | +0.05 | |
| up_dc_5 / up_dc_95, V | 0.0470 / 0.9531 | 0.0455 / 0.9543 | 0.0508 / 0.9547 | |
| tset_ps / trst_ps | 579 / 588 | 714 / 723 | 462 / 473 | |
| pulses_missed | 0 | 0 | 0 | 0 |
| search_duty_pct | 49.92 | 49.97 | 50.05 | 50 |
| pfd_i_ua (VREG, 50 %) | 154 | 140 | 170 | <= 100 (missed) |
| lo / hi_thresh_pct | 27.03 / 73.03 | 27.01 / 73.02 | 27.05 / 72.97 | 26-28 / 72-74 |
| hyst_mv | 0.59 | 1.16 | 0.84 | |
| kick_fc / kick_uv | 0.10 / 42 | 0.07 / 26 | 0.22 / 92 | |
| cin_27/50/73_ff | 46 / 40 / 45 | 47 / 41 / 46 | 49 / 40 / 46 | |

Mismatch, tt, seeds 1-20 (benches/vwin_mismatch.sp): LO 26.93 % mean,
sigma 0.27 %, 26.23-27.38 %; HI 72.99 % mean, sigma 0.29 %, 72.38-73.43 %;
worst vwin_thresh_err_pct 0.78 (seed 9). Without mismatch the mismatch bench
reads LO 27.03 % and HI 72.98/73.03/72.98 % at tt/ss/ff (0.5 mV steps; taps
27.004-27.009 %).

Crossings (lpf and pfd benches; vwin_mismatch without mismatch), all with the
final blocks:

| crossing | p1 MHz | p2 MHz | ripple mV | pfd lin / gain % | lo / hi % |
|---|---|---|---|---|---|
| ss, -40 C | 1.80-1.92 | 3.46-3.71 | 0.192 | 0.23 / +1.14 | 27.03 / 72.98 |
| ff, 125 C, 1.14 V | 2.56-2.77 | 4.93-5.33 | 0.469 | 0.14 / +0.31 | 27.03 / 73.13 |
| ss, bcs R/C/hbt | 2.52-2.72 | 4.88-5.29 | 0.421 | 0.11 / +1.13 | 27.03 / 72.98 |
| ff, wcs R/C/hbt | 1.83-1.95 | 3.48-3.73 | 0.206 | 0.08 / +0.33 | 27.03 / 73.03 |

The poles follow the R and C corner, not the transistors': every crossing
lies inside the ss-ff span. The ripple is largest at ff, 125 C, 1.14 V
(0.469 mV at 50 %, 0.410 at 73 %, where vwin's HI comparator sits at its
threshold). No missed or double pulse at any crossing. HI moves +0.13 % of
VREG at ff, 125 C, 1.14 V without mismatch, the largest systematic shift seen.
