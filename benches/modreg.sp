modreg bench - modulus hand-off (design review R4): divpath with the MASH running, divider edge at 7 % and 93 % of T
* divpath (blocks/mmd.spice: ckgate + mmd + retime + mod_reg) with the MASH
* 1-1-1 (rtl/mash111.sv through d_cosim, model/mash_cosim.spice) at word
* 38011/65536 = 0.58. CK is ideal (0..vreg, 20 ps edges) at exactly the mean
* frequency 150 MHz x (11 + word), so the divider edge keeps a fixed mean
* phase to REF plus the modulator's excursion (and the start-up drift while
* the MASH is in reset, y = 0). The MASH's first non-constant code reaches
* rank 1 on REF edge 8 (reset over edges 0-1, word on edge 2, four edges of
* latency): CK starts only near edge 6 (the transistors are cheap while it
* is still) and the periods judged are those that start in REF cycles 8 ...
* 19 (they apply codes 7 ... 18; the first two DIV edges are not judged).
* Two copies of divpath in one transient (a reset between two transients
* restarts the co-simulator wrongly), sharing REF and the modulator: copy 7's
* CK is delayed so that its earliest judged divider edge (DIV rising) falls
* at 7 % of T after REF, copy 93's so that its latest falls at 93 %. The
* delays (tdck7, tdck93) below are tt's; benches/deslo.py passes ss's and
* ff's (its CORNER_PARAMS). The deck measures and prints the placement it
* got beside the hand-off figures, and its error (placement_error_pct: at
* most 0.03 % at tt, ss and ff). To recalibrate: tdck += (target - printed
* phase) x T; a faulty hand-off also moves the phases, since a wrong modulus
* is a phase step. The MMD's and rank
* 2's start state is set by .ic so that every run starts alike.
* Judging: each DIV period (CK periods, whole within 0.1) must equal 8 + C,
* C being the code rank 1 took on REF edge j - m (j: the REF cycle in which
* the period starts; m: one constant lag per run, the one with the fewest
* mismatches, searched over 0..4; it comes out 1: a period is set by the code
* that rank 2 took on the edge before). Phases are those of the judged
* periods' starting edges. Over these ten codes the modulator's excursion
* spans ~14 % of T (the full +-17.6 % needs more cycles than the runtime
* allows); the fault run of the planted R4 patch is caught within them.
* Runtime: about 5 minutes at tt on one core (134 ns of a 580-device
* deck at 11.5 ps steps; PSP costs ~13 us per device evaluation here), over
* the 3-minute aim: fewer REF cycles would judge too few modulator codes.
* Prints: wrong_moduli_7, wrong_moduli_93, handoff_wrong_moduli (their sum,
* must be 0), judged_periods_7, judged_periods_93, div_phase_min_pct_7 and
* div_phase_max_pct_93 (the placement achieved), placement_error_pct, lag_7,
* lag_93,
* rank1_tcq_ps (REF rising at VDD/2 to rank 1's output at VREG/2, mean over
* the bit-0 edges of copy 7).
* Needs build/cosim/mash_cosim.vvp (see model/mash_cosim.spice for the
* iverilog line; benches/deslo.py copies it into the run folder).
.param vreg=1.0
.param tdck7=44.75e-9
.param tdck93=49.57e-9
.include $ROOT/blocks/mmd.spice
.include $ROOT/blocks/divpath.spice
.include $ROOT/model/mash_cosim.spice

.param tref={1/150e6}
.param tck={1/(150e6*(11 + 38011/65536))}
VDD  vdd  0 {vdd}
VREG vreg 0 {vreg}
* REF 0..vdd, 50 ps edges, first rising edge at 1 ns (crosses vdd/2 at 1.025 ns)
VREF ref 0 pulse(0 {vdd} 1n 50p 50p {0.5*tref-50p} {tref})
* reset held over REF edges 0 and 1, released before edge 2 (word loaded there)
VRST rstn 0 pwl(0 0 {1n+1.5*tref} 0 {1n+1.5*tref+50p} {vdd})
VGATE gate 0 {vdd}
* two copies of divpath on one REF and one modulator, each with its own CK:
* copy 7 places the earliest judged DIV edge at 7 % of T, copy 93 the latest
* at 93 % (one transient: a reset between runs would restart the co-simulator)
VCK7   ck7   0 pulse(0 {vreg} {tdck7} 20p 20p {0.5*tck-20p} {tck})
VCKB7  ckb7  0 pulse({vreg} 0 {tdck7} 20p 20p {0.5*tck-20p} {tck})
VCK93  ck93  0 pulse(0 {vreg} {tdck93} 20p 20p {0.5*tck-20p} {tck})
VCKB93 ckb93 0 pulse({vreg} 0 {tdck93} 20p 20p {0.5*tck-20p} {tck})
Xmash ref rstn c0 c1 c2 mash_cosim fcw=38011
XDP7  vreg 0 ref ck7  ckb7  gate c0 c1 c2 div7  s07  s17  s27  divpath
XDP93 vreg 0 ref ck93 ckb93 gate c0 c1 c2 div93 s093 s193 s293 divpath
* loads of the top: DIV to pfd + lshift, S to lshift, over wires
XCW1 div7  0 cparasitic c=25f
XCW2 s07   0 cparasitic c=12f
XCW3 s17   0 cparasitic c=12f
XCW4 s27   0 cparasitic c=12f
XCW5 div93 0 cparasitic c=25f
XCW6 s093  0 cparasitic c=12f
XCW7 s193  0 cparasitic c=12f
XCW8 s293  0 cparasitic c=12f
* start state: every cell Q = 0, M = 0; rank 2 holds C = 3 (modulus 11)
.ic v(xdp7.xmmd.xd0.qn)=1 v(xdp7.xmmd.xd1.qn)=1 v(xdp7.xmmd.xd2.qn)=1
+ v(xdp7.xmmd.xd0.mn)=1 v(xdp7.xmmd.xd1.mn)=1 v(xdp7.xmmd.xd2.mn)=1
+ v(xdp7.p0)=1 v(xdp7.p1)=1 v(xdp7.p2)=0
.ic v(xdp93.xmmd.xd0.qn)=1 v(xdp93.xmmd.xd1.qn)=1 v(xdp93.xmmd.xd2.qn)=1
+ v(xdp93.xmmd.xd0.mn)=1 v(xdp93.xmmd.xd1.mn)=1 v(xdp93.xmmd.xd2.mn)=1
+ v(xdp93.p0)=1 v(xdp93.p1)=1 v(xdp93.p2)=0

.option method=trap
.control
set num_threads=1
let tref_v = 1/150e6
let tck_v = 1/(150e6*(11 + 38011/65536))
let tref_c = 1n + 25p
let nref = 20
let tstop = 1n + nref*tref_v
let tmax = tck_v/50
tran $&tmax $&tstop 0 $&tmax
let vhd = 0.5*v(vreg)[0]
let vhr = 0.5*v(vdd)[0]
* codes taken by rank 1: C just before each REF edge
let code = vector(nref)
let j = 0
while j < nref
  let ts = tref_c + j*tref_v - 0.2n
  meas tran cv0 find v(c0) at=$&ts > /dev/null
  meas tran cv1 find v(c1) at=$&ts > /dev/null
  meas tran cv2 find v(c2) at=$&ts > /dev/null
  let code[j] = (cv0 gt vhr) + 2*(cv1 gt vhr) + 4*(cv2 gt vhr)
  let j = j + 1
end
let codemoves = vecmax(code) - vecmin(code)
let wrong_r = vector(2)
let judged_r = vector(2)
let lag_r = vector(2)
let phlo_r = vector(2)
let phhi_r = vector(2)
let r = 0
foreach nd div7 div93
  * DIV rising edges
  let above = v($nd) gt vhd
  let npts = length(above)
  let rises = above[1,npts-1] gt above[0,npts-2]
  let nedge = floor(mean(rises)*length(rises) + 0.5)
  let td = vector(nedge)
  let k = 0
  while k < nedge
    let kk = k + 1
    meas tran tk when v($nd)=$&vhd rise=$&kk > /dev/null
    let td[k] = tk
    let k = k + 1
  end
  * periods, the REF cycle and the phase of their starting edge
  let nper = nedge - 1
  let per = vector(nper)
  let jk = vector(nper)
  let phmin = 2
  let phmax = -1
  let k = 0
  while k < nper
    let t0 = td[k]
    let x = (t0 - tref_c)/tref_v
    let jk[k] = floor(x)
    let ph = x - floor(x)
    if jk[k] >= 8
      if ph < phmin
        let phmin = ph
      end
      if ph > phmax
        let phmax = ph
      end
    end
    let nn = (td[k+1] - t0)/tck_v
    let per[k] = floor(nn + 0.5)
    if abs(nn - per[k]) > 0.1
      let per[k] = -1
    end
    let k = k + 1
  end
  * the best constant lag and its mismatches
  let best = 1e9
  let bestm = -1
  let bestn = 0
  let m = 0
  while m <= 4
    let mis = 0
    let nj = 0
    let k = 0
    while k < nper
      let ji = jk[k] - m
      if jk[k] >= 8
        if ji < nref
          let nj = nj + 1
          if per[k] <> 8 + code[ji]
            let mis = mis + 1
          end
        end
      end
      let k = k + 1
    end
    if mis < best
      let best = mis
      let bestm = m
      let bestn = nj
    end
    let m = m + 1
  end
  let wrong_r[r] = best
  let judged_r[r] = bestn
  let lag_r[r] = bestm
  let phlo_r[r] = 100*phmin
  let phhi_r[r] = 100*phmax
  let php = 100*phmin
  let phq = 100*phmax
  echo "$nd: DIV edges $&nedge, judged phases $&php .. $&phq %, lag $&bestm, judged $&bestn, wrong $&best"
  let r = r + 1
end
* rank 1 clock-to-out (copy 7): REF edges at which bit 0 of the code moved
let tsum = 0
let nsum = 0
let j = 2
while j < nref - 1
  let b1 = code[j] - 2*floor(code[j]/2)
  let b0 = code[j-1] - 2*floor(code[j-1]/2)
  if b1 <> b0
    let tr0 = tref_c + j*tref_v
    let tr1 = tr0 + 1n
    meas tran a0 when v(xdp7.xmr.r1_0)=$&vhd cross=1 from=$&tr0 to=$&tr1 > /dev/null
    let tsum = tsum + a0 - tr0
    let nsum = nsum + 1
  end
  let j = j + 1
end
* figures: printed when the modulator moved and enough periods were judged;
* the placement they were judged at is printed beside them (and its error)
let ok = 1
if codemoves < 2
  let ok = 0
  echo "modulator output did not move: no hand-off figure"
end
if judged_r[0] < 8
  let ok = 0
end
if judged_r[1] < 8
  let ok = 0
end
let p7 = phlo_r[0]
let p93 = phhi_r[1]
let perr = abs(p7 - 7)
if abs(p93 - 93) > perr
  let perr = abs(p93 - 93)
end
echo "div_phase_min_pct_7 = $&p7"
echo "div_phase_max_pct_93 = $&p93"
echo "placement_error_pct = $&perr"
if ok = 1
  let w7 = wrong_r[0]
  let w93 = wrong_r[1]
  let wsum = w7 + w93
  let j7 = judged_r[0]
  let j93 = judged_r[1]
  let l7 = lag_r[0]
  let l93 = lag_r[1]
  echo "wrong_moduli_7 = $&w7"
  echo "wrong_moduli_93 = $&w93"
  echo "handoff_wrong_moduli = $&wsum"
  echo "judged_periods_7 = $&j7"
  echo "judged_periods_93 = $&j93"
  echo "lag_7 = $&l7"
  echo "lag_93 = $&l93"
end
if nsum > 0
  let tcq = 1e12*tsum/nsum
  echo "rank1_tcq_ps = $&tcq"
end
.endc
.end
