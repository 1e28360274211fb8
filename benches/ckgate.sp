ckgate bench - GATE opened and closed at every eighth of the CK phase: no runt, no stray edge
* ckgate on an ideal CK (0..vreg, 1.77 GHz, 20 ps edges), CKG loaded like
* cell 0 of the MMD (5 fF wire + ~20 fF of clock gates: modelled by a
* tspc_div23 cell held at divide-by-2). GATE (0..vdd, 50 ps edges, changes
* asynchronously to CK) toggles every 10.125 CK periods, so its 16 edges land
* at 16 different CK phases (each eighth of the period twice, open and close).
* A CKG pulse is judged good when it starts within 200 ps after a CK rising
* edge, is at least 0.8 of CK's high time wide (at VREG/2) and reaches 0.9
* VREG; anything else crossing VREG/2 is a runt or a stray edge. The gate
* must pass every CK pulse that starts more than 0.1 ns after GATE rises and
* before GATE falls (within one CK period of each GATE edge either way is
* allowed).
* Prints: ckg_pulses, runt_pulses, stray_pulses, missed_pulses,
* tpd_ck_to_ckg_ps (CK rising to CKG rising at VREG/2, mean).
.param vreg=1.0
.param fck=1.77e9
.param tck={1/fck}
.param tg={10.125/fck}
VDD  vdd  0 {vdd}
VREG vreg 0 {vreg}
VCK ck 0 pulse(0 {vreg} {0.5*tck} 20p 20p {0.5*tck-20p} {tck})
VG gate 0 pulse(0 {vdd} {tg} 50p 50p {tg-50p} {2*tg})
XG vreg 0 ck gate ckg ckgate
XCW ckg 0 cparasitic c=5f
XL vreg 0 ckg 0 vreg q mo tspc_div23
XCQ q 0 cparasitic c=10f
.option method=trap
.control
set num_threads=1
let tck_v = 1/1.77e9
let tg_v = 10.125*tck_v
let tstop = 17*tg_v
let tmax = tck_v/50
tran $&tmax $&tstop 0 $&tmax
let vh = 0.5*v(vreg)[0]
let above = v(ckg) gt vh
let npts = length(above)
let rises = above[1,npts-1] gt above[0,npts-2]
let npul = floor(mean(rises)*length(rises) + 0.5)
let falls = above[0,npts-2] gt above[1,npts-1]
let nfall = floor(mean(falls)*length(falls) + 0.5)
let njudge = npul
if nfall < npul
  let njudge = nfall
end
let runts = 0
let strays = 0
let good = 0
let dsum = 0
let k = 1
while k <= njudge
  meas tran tr when v(ckg)=$&vh rise=$&k > /dev/null
  meas tran tf when v(ckg)=$&vh fall=$&k > /dev/null
  meas tran pk max v(ckg) from=$&tr to=$&tf > /dev/null
  * the CK rising edge before it: CK crosses vreg/2 at (m + 0.5) tck + 10 ps
  let m = floor((tr - 0.5*tck_v - 10p)/tck_v)
  let d = tr - (m + 0.5)*tck_v - 10p
  if d > 200p
    let strays = strays + 1
  else
    if tf - tr < 0.8*(0.5*tck_v)
      let runts = runts + 1
    else
      if pk < 0.9*v(vreg)[0]
        let runts = runts + 1
      else
        let good = good + 1
        let dsum = dsum + d
      end
    end
  end
  let k = k + 1
end
* expected: CK pulses inside each open window, +-1 at each end
let expect_min = 0
let expect_max = 0
let w = 1
while w < 17
  let t_open = w*tg_v + 25p
  let t_close = (w + 1)*tg_v + 25p
  let n = floor((t_close - 0.5*tck_v - 10p)/tck_v) - floor((t_open - 0.5*tck_v - 10p)/tck_v)
  let expect_min = expect_min + n - 2
  let expect_max = expect_max + n + 1
  let w = w + 2
end
let missed = 0
if good < expect_min
  let missed = expect_min - good
end
if good > expect_max
  let strays = strays + good - expect_max
end
echo "ckg_pulses = $&npul"
echo "runt_pulses = $&runts"
echo "stray_pulses = $&strays"
echo "missed_pulses = $&missed"
if good > 0
  let tpd = 1e12*dsum/good
  echo "tpd_ck_to_ckg_ps = $&tpd"
end
.endc
.end
