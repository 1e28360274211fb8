# vwin: a larger StrongARM cuts the offset and kicks VCTRL harder

Seen: benches/vwin_mismatch.sp, 20 fixed-seed samples at tt (the kit's
mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch sections, seeds 1-20):
with 1 um2 StrongARM input pairs and minimum-length latches the thresholds
spread 0.29 % (LO) and 0.34 % (HI) of VREG, worst 0.88 % (seed 9, LO at
26.13 %) against +-1 %. Doubling the StrongARM input pairs (2 um2) and tails
and lengthening the latches (l 0.26 um) brought the worst to 0.73 %, but the
kick into VCTRL rose from 0.11 to 0.36 fC a cycle (vwin bench, tt) and the
150 MHz ripple at VCTRL in the detector-and-filter bench at the ff devices,
125 C, 1.14 V crossing rose from 0.465 to 0.657 mV (at the 73 % lock point,
where the HI comparator sits at its threshold), over the 0.5 mV budget.

Cause: the StrongARM's tail and input pair swing by the full supply each
cycle; their capacitance to the preamp's outputs moves the cascodes' sources
and, through the input pair's gate-drain capacitance, VCTRL. A larger pair
couples more. Its offset is divided by the preamp's gain of ~5, so beyond a
point its size buys little.

Fix: the latches' cross-coupled pairs at l 0.26 um (more area, not on the
kicked path), the input pairs and tails as before: worst 0.78 % over seeds
4, 9, 12, 16 (the worst four of the first set), ripple 0.469 mV at that
crossing (benches/lpf.sp --corner ff --temp 125 --vdd 1.14). The 20-sample
figures are in doc/pfd_lpf_vwin.md.
