ckgate bench - GATE opened and closed at sixteen phases of CK: no runt, no stray edge
.param vreg=1.0
.param fck=2.0e9
.param tck={1/fck}
.param tg={10.0625/fck}
VDD  vdd  0 {vdd}
VREG vreg 0 {vreg}
* CK from the /2's output stage (predriver and driver at VREG), GATE from a logic inverter pair at VDD
VCKI cki 0 pulse(0 {vreg} {0.5*tck} 40p 40p {0.5*tck-40p} {tck})
XDN1 ck1 cki 0    0    sg13_lv_nmos w=2u l=0.13u ng=2   $ the /2's predriver
XDP1 ck1 cki vreg vreg sg13_lv_pmos w=4u l=0.13u ng=2   $ the /2's predriver
XDN2 ck  ck1 0    0    sg13_lv_nmos w=3u l=0.13u ng=2   $ the /2's CK driver
XDP2 ck  ck1 vreg vreg sg13_lv_pmos w=6u l=0.13u ng=2   $ the /2's CK driver
XCCK ck  0 cparasitic c=20f                             $ CK wire, /2 to divider path
XCRT ck  0 cparasitic c=3f                              $ retime's clock buffer input
VGI gi 0 pulse(0 {vdd} {tg} 50p 50p {tg-50p} {2*tg})
XGN1 g1 gi 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1     $ logic output stage
XGP1 g1 gi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ logic output stage
XGN2 gate g1 0   0   sg13_lv_nmos w=1u l=0.13u ng=1     $ logic output stage
XGP2 gate g1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ logic output stage
XCG gate 0 cparasitic c=20f                             $ GATE wire from the logic
XG vreg 0 ck gate ckg ckgate
XCW ckg 0 cparasitic c=5f                               $ CKG wire to cell 0
XL vreg 0 ckg 0 vreg q mo tspc_div23                    $ cell 0 as the load, held at /2
XCQ q 0 cparasitic c=10f
.option method=trap
.control
set num_threads=1
let nwin = 16
let tstop = (2*nwin + 1)*10.0625/2.0e9
let tmax = 1/(50*2.0e9)
tran $&tmax $&tstop 0 $&tmax
let vh = 0.5*v(vreg)[0]
* CK's period and rising edges (tck0 + k tck), measured at the gate's input
meas tran tck2 when v(ck)=$&vh rise=2
meas tran tck3 when v(ck)=$&vh rise=3
let tck_v = tck3 - tck2
let tck0 = tck2 - tck_v
let tg_v = 10.0625*tck_v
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
  let m = floor((tr - tck0)/tck_v)
  let d = tr - tck0 - m*tck_v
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
* whole pulses expected: the CK edges inside each open window, two fewer to one more
let expect_min = 0
let expect_max = 0
let w = 1
while w < 2*nwin
  let t_open = w*tg_v + 75p
  let t_close = (w + 1)*tg_v + 75p
  let n = floor((t_close - tck0)/tck_v) - floor((t_open - tck0)/tck_v)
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
