* lpf - deslo loop filter: two passive RC sections from the detector's UP
* pulse to the oscillator's control.
*
*   UP --R1 4k-- N1 --R2 35.2k-- VCTRL
*                |               |
*               C1 5.75p        C2 0.385p (+ varactor, vwin ~25f, wire 10f)
*
* What it does: takes the dc of UP (duty x VREG) to VCTRL with unity dc gain
* (no dc load on VCTRL: varactor and vwin gates only) and suppresses the
* 150 MHz pulse train, making the type-I loop.
* Budget (architecture.md, row lpf; design review R2, R9):
*   p1 4.5-6 MHz, p2 9-12 MHz over corners and VCTRL; 150 MHz ripple at VCTRL
*   <= 2 mV (amplitude, pp/2) with UP a 0..1 V square at 50 %.
* Design (tt): the varactor's share of the last C was to be assumed 100 fF
*   with a 2x margin; the vco as now written shows 56-300 fF at VCTRL (small
*   signal at its operating point, 15-85 % of VREG; scratch runs, not a
*   bench). The values here centre the poles over a varactor of 50-300 fF:
*   benches/lpf.sp at tt gives p1/p2 5.80/11.45 MHz at 50 fF, 5.58/10.78 at
*   100 fF, 5.13/9.87 at 200 fF, 4.69/9.32 at 300 fF (within +-12 % of the
*   windows' centres, 5.2 and 10.4 MHz); ripple 1.21-1.83 mV (1.66 at 100 fF);
*   thermal noise 25.3 nV/rtHz.
*   Two coupled RC sections reach a pole ratio of ~2 only with R2 >= 8 R1 and
*   C1 >= 9 C2; R2 = 8.8 R1 here. Of the two solutions, the one with the
*   larger last C is taken: the poles then move least with the varactor.
*   R1 = 4k sets the detector's load: D(1-D) VREG / R1 <= 62 uA from VREG at
*   50 % duty; thermal noise at VCTRL below p1 is sqrt(4kT 39k) = 25 nV/rtHz.
*   Ripple ~ (4/pi)(0.5 V) p1 p2 / (150 MHz)^2.
* Spread (hand calculation from the kit's corner libraries, not simulated):
*   R x1.12 and C x1.10 at ss (res/cap wcs, 125 C), R x0.89 and C x0.90 at
*   ff (bcs, -40 C). With a 100 fF varactor: p1 4.53 / 6.82 MHz, p2 8.92 /
*   13.32 MHz (ss / ff), ripple ~2.5 mV at ff; with 300 fF: p1 3.88 / 5.62,
*   p2 7.67 / 11.43. The pole windows (+-14 % about their centres) are
*   narrower than the kit's correlated RC spread (-19 %/+24 %) alone: no
*   fixed rppd/cap_cmim filter meets them at both corners
*   (doc/failures/lpf-corner-spread.md).
* First-cut status: tt simulated (benches/lpf.sp); ss/ff not run.
*
* Ports: UP (from pfd, 0..VREG pulses), VCTRL (to vco and vwin), VSS.
.subckt lpf UP VCTRL VSS
* R1: 4k sets p1 with C1 and loads the detector with <= 62 uA; 15 um x 1 um
* (260 ohm/sq) + two heads
XR1 UP N1 VSS rppd w=1u l=15.1u
* C1: 5.75 pF with R1 gives tau1 = 23 ns; two 43.7 x 43.7 um plates
* (1.5 fF/um2), bottom plate on VSS
XC1A N1 VSS cap_cmim w=43.7u l=43.7u
XC1B N1 VSS cap_cmim w=43.7u l=43.7u  $ second plate of C1, same size as XC1A
* R2: 8.8 x R1 keeps the sections' interaction small enough for a pole
* ratio of ~2; 35.2k as two 67.4 um x 1 um runs
XR2A N1 N2 VSS rppd w=1u l=67.4u
XR2B N2 VCTRL VSS rppd w=1u l=67.4u  $ second half of R2, same run as XR2A
* C2: 0.385 pF MIM + ~35 fF (vwin's two preamp gates 20-27f, wire 10f) +
* the varactor (50-300 fF): last C 0.47-0.72 pF; 16 um square
XC2 VCTRL VSS cap_cmim w=16u l=16u
.ends lpf
