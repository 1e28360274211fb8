modreg bench - modulus hand-off with the MASH running, divider edge at 7 % and 93 % of T, two copies of divpath
.param vreg=1.0
.param tdck7=14.18e-9
.param tdck93=19.0e-9
.include $ROOT/blocks/mmd.spice
.include $ROOT/blocks/divpath.spice
.include $ROOT/model/mash_cosim.spice

.param tref={1/150e6}
.param tck={1/(150e6*(11 + 38011/65536))}
VDD   vdd   0 {vdd}
VREG  vreg  0 {vreg}
VREGD vregd 0 {vreg}
* REF from a logic inverter pair at VDD: edges 0-5 every 2 ns while the modulator fills its pipeline
* (CK is still), then every tref from edge 5 at 11 ns
VREFI refi 0 pwl(0 0 {1n} 0 {1n+50p} {vdd} {1n+1n} {vdd} {1n+1n+50p} 0
+ {3n} 0 {3n+50p} {vdd} {3n+1n} {vdd} {3n+1n+50p} 0
+ {5n} 0 {5n+50p} {vdd} {5n+1n} {vdd} {5n+1n+50p} 0
+ {7n} 0 {7n+50p} {vdd} {7n+1n} {vdd} {7n+1n+50p} 0
+ {9n} 0 {9n+50p} {vdd} {9n+1n} {vdd} {9n+1n+50p} 0
+ {11n} 0 {11n+50p} {vdd} {11n+1n} {vdd} {11n+1n+50p} 0
+ {11n+1*tref} 0 {11n+1*tref+50p} {vdd} {11n+1*tref+0.5*tref} {vdd} {11n+1*tref+0.5*tref+50p} 0
+ {11n+2*tref} 0 {11n+2*tref+50p} {vdd} {11n+2*tref+0.5*tref} {vdd} {11n+2*tref+0.5*tref+50p} 0
+ {11n+3*tref} 0 {11n+3*tref+50p} {vdd} {11n+3*tref+0.5*tref} {vdd} {11n+3*tref+0.5*tref+50p} 0
+ {11n+4*tref} 0 {11n+4*tref+50p} {vdd} {11n+4*tref+0.5*tref} {vdd} {11n+4*tref+0.5*tref+50p} 0
+ {11n+5*tref} 0 {11n+5*tref+50p} {vdd} {11n+5*tref+0.5*tref} {vdd} {11n+5*tref+0.5*tref+50p} 0
+ {11n+6*tref} 0 {11n+6*tref+50p} {vdd} {11n+6*tref+0.5*tref} {vdd} {11n+6*tref+0.5*tref+50p} 0
+ {11n+7*tref} 0 {11n+7*tref+50p} {vdd} {11n+7*tref+0.5*tref} {vdd} {11n+7*tref+0.5*tref+50p} 0
+ {11n+8*tref} 0 {11n+8*tref+50p} {vdd} {11n+8*tref+0.5*tref} {vdd} {11n+8*tref+0.5*tref+50p} 0
+ {11n+9*tref} 0 {11n+9*tref+50p} {vdd} {11n+9*tref+0.5*tref} {vdd} {11n+9*tref+0.5*tref+50p} 0
+ {11n+10*tref} 0 {11n+10*tref+50p} {vdd} {11n+10*tref+0.5*tref} {vdd} {11n+10*tref+0.5*tref+50p} 0
+ {11n+11*tref} 0 {11n+11*tref+50p} {vdd} {11n+11*tref+0.5*tref} {vdd} {11n+11*tref+0.5*tref+50p} 0)
XRN1 ref1 refi 0   0   sg13_lv_nmos w=1u l=0.13u ng=1  $ REF's input buffer
XRP1 ref1 refi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ REF's input buffer
XRN2 ref  ref1 0   0   sg13_lv_nmos w=2u l=0.13u ng=2  $ REF's driver: two divpaths and the modulator
XRP2 ref  ref1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ REF's driver
XCR  ref 0 cparasitic c=20f
* reset held over REF edge 0, released before edge 1 (word loaded there)
VRST rstn 0 pwl(0 0 2n 0 2.05n {vdd})
VGATE gate 0 {vdd}
Xmash ref rstn cm0 cm1 cm2 mash_cosim fcw=38011
* C from the logic's output stage at VDD
XCN0 ca0 cm0 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic output stage
XCP0 ca0 cm0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ logic output stage
XCN1 ca1 cm1 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic output stage
XCP1 ca1 cm1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ logic output stage
XCN2 ca2 cm2 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic output stage
XCP2 ca2 cm2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ logic output stage
XCN3 c0  ca0 0   0   sg13_lv_nmos w=1u l=0.13u ng=1   $ logic output stage
XCP3 c0  ca0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ logic output stage
XCN4 c1  ca1 0   0   sg13_lv_nmos w=1u l=0.13u ng=1   $ logic output stage
XCP4 c1  ca1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ logic output stage
XCN5 c2  ca2 0   0   sg13_lv_nmos w=1u l=0.13u ng=1   $ logic output stage
XCP5 c2  ca2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ logic output stage
XCC0 c0 0 cparasitic c=20f
XCC1 c1 0 cparasitic c=20f
XCC2 c2 0 cparasitic c=20f
* CK and CKB of each copy from the /2's predriver and driver, started at tdck7 and tdck93
VCKI7  cki7  0 pulse(0 {vreg} {tdck7} 40p 40p {0.5*tck-40p} {tck})
VCBI7  cbi7  0 pulse({vreg} 0 {tdck7} 40p 40p {0.5*tck-40p} {tck})
VCKI93 cki93 0 pulse(0 {vreg} {tdck93} 40p 40p {0.5*tck-40p} {tck})
VCBI93 cbi93 0 pulse({vreg} 0 {tdck93} 40p 40p {0.5*tck-40p} {tck})
X7N1  k17  cki7  0     0     sg13_lv_nmos w=2u l=0.13u ng=2 $ the /2's predriver
X7P1  k17  cki7  vregd vregd sg13_lv_pmos w=4u l=0.13u ng=2 $ the /2's predriver
X7N2  ck7  k17   0     0     sg13_lv_nmos w=3u l=0.13u ng=2 $ the /2's CK driver
X7P2  ck7  k17   vregd vregd sg13_lv_pmos w=6u l=0.13u ng=2 $ the /2's CK driver
X7N3  b17  cbi7  0     0     sg13_lv_nmos w=2u l=0.13u ng=2 $ the /2's predriver
X7P3  b17  cbi7  vregd vregd sg13_lv_pmos w=4u l=0.13u ng=2 $ the /2's predriver
X7N4  ckb7 b17   0     0     sg13_lv_nmos w=3u l=0.13u ng=2 $ the /2's CKB driver
X7P4  ckb7 b17   vregd vregd sg13_lv_pmos w=6u l=0.13u ng=2 $ the /2's CKB driver
X9N1  k193  cki93 0     0     sg13_lv_nmos w=2u l=0.13u ng=2 $ the /2's predriver
X9P1  k193  cki93 vregd vregd sg13_lv_pmos w=4u l=0.13u ng=2 $ the /2's predriver
X9N2  ck93  k193  0     0     sg13_lv_nmos w=3u l=0.13u ng=2 $ the /2's CK driver
X9P2  ck93  k193  vregd vregd sg13_lv_pmos w=6u l=0.13u ng=2 $ the /2's CK driver
X9N3  b193  cbi93 0     0     sg13_lv_nmos w=2u l=0.13u ng=2 $ the /2's predriver
X9P3  b193  cbi93 vregd vregd sg13_lv_pmos w=4u l=0.13u ng=2 $ the /2's predriver
X9N4  ckb93 b193  0     0     sg13_lv_nmos w=3u l=0.13u ng=2 $ the /2's CKB driver
X9P4  ckb93 b193  vregd vregd sg13_lv_pmos w=6u l=0.13u ng=2 $ the /2's CKB driver
XCK7  ck7   0 cparasitic c=20f
XCB7  ckb7  0 cparasitic c=20f
XCK93 ck93  0 cparasitic c=20f
XCB93 ckb93 0 cparasitic c=20f
XDP7  vreg 0 ref ck7  ckb7  gate c0 c1 c2 div7  s07  s17  s27  divpath
XDP93 vreg 0 ref ck93 ckb93 gate c0 c1 c2 div93 s093 s193 s293 divpath
* DIV to the detector's input inverter and a level shifter, S to level shifters, with their wires
XI7N  db7  div7  0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the detector's DIV input inverter
XI7P  db7  div7  vregd vregd sg13_lv_pmos w=1u l=0.13u ng=1   $ the detector's DIV input inverter
XI9N  db93 div93 0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the detector's DIV input inverter
XI9P  db93 div93 vregd vregd sg13_lv_pmos w=1u l=0.13u ng=1   $ the detector's DIV input inverter
XL7D  vdd vregd 0 div7  y7d  lshift
XL70  vdd vregd 0 s07   y70  lshift
XL71  vdd vregd 0 s17   y71  lshift
XL72  vdd vregd 0 s27   y72  lshift
XL9D  vdd vregd 0 div93 y9d  lshift
XL90  vdd vregd 0 s093  y90  lshift
XL91  vdd vregd 0 s193  y91  lshift
XL92  vdd vregd 0 s293  y92  lshift
XCW1 div7  0 cparasitic c=5f
XCW2 s07   0 cparasitic c=5f
XCW3 s17   0 cparasitic c=5f
XCW4 s27   0 cparasitic c=5f
XCW5 div93 0 cparasitic c=5f
XCW6 s093  0 cparasitic c=5f
XCW7 s193  0 cparasitic c=5f
XCW8 s293  0 cparasitic c=5f
XCW9 db7   0 cparasitic c=3f
XCW10 db93 0 cparasitic c=3f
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
let nref = 14
let jmin = 7
let tstop = 11n + (nref - 4)*tref_v
let tmax = tck_v/50
tran $&tmax $&tstop 0 $&tmax
let vhd = 0.5*v(vreg)[0]
let vhr = 0.5*v(vdd)[0]
* REF's edges at the divpaths: tre[j]; from edge 5 on, tref_c + j tref
let tre = vector(nref + 1)
let j = 0
while j <= nref
  let jj = j + 1
  meas tran trj when v(ref)=$&vhr rise=$&jj > /dev/null
  let tre[j] = trj
  let j = j + 1
end
let tref_c = tre[5] - 5*tref_v
* codes taken by rank 1: C just before each REF edge
let code = vector(nref)
let j = 0
while j < nref
  let ts = tre[j] - 0.2n
  meas tran cv0 find v(c0) at=$&ts > /dev/null
  meas tran cv1 find v(c1) at=$&ts > /dev/null
  meas tran cv2 find v(c2) at=$&ts > /dev/null
  let code[j] = (cv0 gt vhr) + 2*(cv1 gt vhr) + 4*(cv2 gt vhr)
  let cj = code[j]
  echo "modreg: code before REF edge $&j: $&cj"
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
    if jk[k] >= jmin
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
      if jk[k] >= jmin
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
    let tr0 = tre[j]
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
if judged_r[0] < jmin - 1
  let ok = 0
end
if judged_r[1] < jmin - 1
  let ok = 0
end
let p7 = phlo_r[0]
let p93 = phhi_r[1]
let perr = abs(p7 - 7)
if abs(p93 - 93) > perr
  let perr = abs(p93 - 93)
end
* a zero holds only where the edges stood at 7 % and 93 %: off by more than 0.1 % of T, no figure
* (a wrong modulus is a phase step, so a count above zero stands wherever the edges went)
if perr > 0.1
  if wrong_r[0] + wrong_r[1] = 0
    let ok = 0
    echo "placement off by $&perr % of T: set tdck7 and tdck93 for this corner, no hand-off figure"
  end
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
