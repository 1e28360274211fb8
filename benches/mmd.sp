mmd bench - ckgate, mmd and retime at 2.0 GHz, the modulus changed every period (11 8 15 8 9 14 10 13 11 12)
.param vreg=1.0
.include $ROOT/blocks/mmd.spice
.param fck=2.0e9
.param tck={1/fck}
* first OUT edge on CK edge e0 from the start state below; P moves x CK periods after a CK edge at its source
.param e0=6
.param x=2.5
VDD   vdd   0 {vdd}
VREG  vreg  0 {vreg}
VREGD vregd 0 {vreg}
VPF pfck 0 {fck*1e-9}
VPE pe0 0 {e0}
* CK and CKB from the /2's predriver and driver
VCKI cki 0 pulse(0 {vreg} {0.5*tck} 40p 40p {0.5*tck-40p} {tck})
VCBI cbi 0 pulse({vreg} 0 {0.5*tck} 40p 40p {0.5*tck-40p} {tck})
XDN1 ck1 cki 0     0     sg13_lv_nmos w=2u l=0.13u ng=2   $ the /2's predriver
XDP1 ck1 cki vregd vregd sg13_lv_pmos w=4u l=0.13u ng=2   $ the /2's predriver
XDN2 ck  ck1 0     0     sg13_lv_nmos w=3u l=0.13u ng=2   $ the /2's CK driver
XDP2 ck  ck1 vregd vregd sg13_lv_pmos w=6u l=0.13u ng=2   $ the /2's CK driver
XDN3 cb1 cbi 0     0     sg13_lv_nmos w=2u l=0.13u ng=2   $ the /2's predriver
XDP3 cb1 cbi vregd vregd sg13_lv_pmos w=4u l=0.13u ng=2   $ the /2's predriver
XDN4 ckb cb1 0     0     sg13_lv_nmos w=3u l=0.13u ng=2   $ the /2's CKB driver
XDP4 ckb cb1 vregd vregd sg13_lv_pmos w=6u l=0.13u ng=2   $ the /2's CKB driver
XCCK  ck  0 cparasitic c=20f                              $ CK wire, /2 to divider path
XCCKB ckb 0 cparasitic c=20f                              $ CKB wire
* P from rank 2's output stage; the schedule: OUT edges E = e0 + 0 11 19 34 42 51 65 75 88 99 111
VP0 pi0 0 pwl(0 {1*vreg} {(e0+0+x)*tck} {1*vreg} {(e0+0+x)*tck+50p} {0*vreg}
+ {(e0+11+x)*tck} {0*vreg} {(e0+11+x)*tck+50p} {1*vreg} {(e0+19+x)*tck} {1*vreg} {(e0+19+x)*tck+50p} {0*vreg}
+ {(e0+34+x)*tck} {0*vreg} {(e0+34+x)*tck+50p} {1*vreg} {(e0+42+x)*tck} {1*vreg} {(e0+42+x)*tck+50p} {0*vreg}
+ {(e0+51+x)*tck} {0*vreg} {(e0+51+x)*tck+50p} {0*vreg} {(e0+65+x)*tck} {0*vreg} {(e0+65+x)*tck+50p} {1*vreg}
+ {(e0+75+x)*tck} {1*vreg} {(e0+75+x)*tck+50p} {1*vreg} {(e0+88+x)*tck} {1*vreg} {(e0+88+x)*tck+50p} {0*vreg})
VP1 pi1 0 pwl(0 {1*vreg} {(e0+0+x)*tck} {1*vreg} {(e0+0+x)*tck+50p} {0*vreg}
+ {(e0+11+x)*tck} {0*vreg} {(e0+11+x)*tck+50p} {1*vreg} {(e0+19+x)*tck} {1*vreg} {(e0+19+x)*tck+50p} {0*vreg}
+ {(e0+34+x)*tck} {0*vreg} {(e0+34+x)*tck+50p} {0*vreg} {(e0+42+x)*tck} {0*vreg} {(e0+42+x)*tck+50p} {1*vreg}
+ {(e0+51+x)*tck} {1*vreg} {(e0+51+x)*tck+50p} {1*vreg} {(e0+65+x)*tck} {1*vreg} {(e0+65+x)*tck+50p} {0*vreg}
+ {(e0+75+x)*tck} {0*vreg} {(e0+75+x)*tck+50p} {1*vreg} {(e0+88+x)*tck} {1*vreg} {(e0+88+x)*tck+50p} {0*vreg})
VP2 pi2 0 pwl(0 {0*vreg} {(e0+0+x)*tck} {0*vreg} {(e0+0+x)*tck+50p} {0*vreg}
+ {(e0+11+x)*tck} {0*vreg} {(e0+11+x)*tck+50p} {1*vreg} {(e0+19+x)*tck} {1*vreg} {(e0+19+x)*tck+50p} {0*vreg}
+ {(e0+34+x)*tck} {0*vreg} {(e0+34+x)*tck+50p} {0*vreg} {(e0+42+x)*tck} {0*vreg} {(e0+42+x)*tck+50p} {1*vreg}
+ {(e0+51+x)*tck} {1*vreg} {(e0+51+x)*tck+50p} {0*vreg} {(e0+65+x)*tck} {0*vreg} {(e0+65+x)*tck+50p} {1*vreg}
+ {(e0+75+x)*tck} {1*vreg} {(e0+75+x)*tck+50p} {0*vreg} {(e0+88+x)*tck} {0*vreg} {(e0+88+x)*tck+50p} {1*vreg})
XPA0 pa0 pi0 0     0     sg13_lv_nmos w=0.3u l=0.13u ng=1 $ rank 2's slave inverter
XPB0 pa0 pi0 vregd vregd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ rank 2's slave inverter
XPC0 p0  pa0 0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1 $ rank 2's output
XPD0 p0  pa0 vregd vregd sg13_lv_pmos w=1u l=0.13u ng=1   $ rank 2's output
XPA1 pa1 pi1 0     0     sg13_lv_nmos w=0.3u l=0.13u ng=1 $ rank 2's slave inverter
XPB1 pa1 pi1 vregd vregd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ rank 2's slave inverter
XPC1 p1  pa1 0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1 $ rank 2's output
XPD1 p1  pa1 vregd vregd sg13_lv_pmos w=1u l=0.13u ng=1   $ rank 2's output
XPA2 pa2 pi2 0     0     sg13_lv_nmos w=0.3u l=0.13u ng=1 $ rank 2's slave inverter
XPB2 pa2 pi2 vregd vregd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ rank 2's slave inverter
XPC2 p2  pa2 0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1 $ rank 2's output
XPD2 p2  pa2 vregd vregd sg13_lv_pmos w=1u l=0.13u ng=1   $ rank 2's output
XCP0 p0 0 cparasitic c=5f
XCP1 p1 0 cparasitic c=5f
XCP2 p2 0 cparasitic c=5f
* the path: ckgate (GATE high), mmd, retime; DIV to the detector's input and a level shifter, S to level shifters
XG   vreg 0 ck vdd ckg ckgate
XMMD vreg 0 ckg p0 p1 p2 out s0 s1 s2 mmd
XRT  vreg 0 out ck ckb div qd retime
XPFN divb div 0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the detector's DIV input inverter
XPFP divb div vregd vregd sg13_lv_pmos w=1u l=0.13u ng=1   $ the detector's DIV input inverter
XLD  vdd vregd 0 div ydiv lshift
XLS0 vdd vregd 0 s0 y0 lshift
XLS1 vdd vregd 0 s1 y1 lshift
XLS2 vdd vregd 0 s2 y2 lshift
XCW1 ckg  0 cparasitic c=5f
XCW2 out  0 cparasitic c=5f
XCW3 qd   0 cparasitic c=8f                               $ wire and rank 2's clock inverter
XCW4 div  0 cparasitic c=5f
XCW5 s0   0 cparasitic c=5f
XCW6 s1   0 cparasitic c=5f
XCW7 s2   0 cparasitic c=5f
XCW8 divb 0 cparasitic c=3f                               $ the detector's next gates
XCY0 ydiv 0 cparasitic c=20f
XCY1 y0   0 cparasitic c=20f
XCY2 y1   0 cparasitic c=20f
XCY3 y2   0 cparasitic c=20f
* start state: every cell Q = 0, M = 0; the gate open
.ic v(xmmd.xd0.qn)=1 v(xmmd.xd1.qn)=1 v(xmmd.xd2.qn)=1 v(xmmd.xd0.mn)=1 v(xmmd.xd1.mn)=1 v(xmmd.xd2.mn)=1 v(xg.ma)=1

.option method=trap
.tran {tck/50} {120*tck} 0 {tck/50}
.control
set num_threads=1
run
* the deck's fck and e0, read back from the sources that carry them
let tck_v = 1e-9/v(pfck)[0]
let e0 = floor(v(pe0)[0] + 0.5)
let tstop = 120*tck_v
let mods = vector(10)
let mods[0] = 11
let mods[1] = 8
let mods[2] = 15
let mods[3] = 8
let mods[4] = 9
let mods[5] = 14
let mods[6] = 10
let mods[7] = 13
let mods[8] = 11
let mods[9] = 12
let vh = 0.5*v(vreg)[0]
* CK rising edge k (the source's edge at (k + 0.5) tck) at the gate's input: tck0 + k tck
meas tran tck2 when v(ck)=$&vh rise=2
let tck0 = tck2 - tck_v
* OUT rising edges
let above = v(out) gt vh
let npts = length(above)
let rises = above[1,npts-1] gt above[0,npts-2]
let nedge = floor(mean(rises)*length(rises) + 0.5)
let tedge = vector(nedge + 1)
let k = 0
while k < nedge
  let kk = k + 1
  meas tran tk when v(out)=$&vh rise=$&kk > /dev/null
  let tedge[k] = tk
  let k = k + 1
end
let wrong = 0
let checked = 0
let efirst = -1
if nedge > 0
  let efirst = floor((tedge[0] - tck0)/tck_v)
end
echo "mmd: $&nedge OUT edges, the first on CK edge $&efirst (expected $&e0)"
let i = 0
while i < 10
  if i < nedge - 1
    let n = (tedge[i+1] - tedge[i])/tck_v
    let nint = floor(n + 0.5)
    let mi = mods[i]
    echo "mmd: period $&i: $&n CK periods, sent $&mi"
    if abs(n - nint) > 0.1
      let wrong = wrong + 1
    else
      if nint <> mods[i]
        let wrong = wrong + 1
      end
    end
    if efirst <> e0
      let wrong = wrong + 1
    end
    let checked = checked + 1
  else
    let wrong = wrong + 1
  end
  let i = i + 1
end
echo "wrong_moduli = $&wrong"
echo "periods_checked = $&checked"
if nedge > 3
  * CK to OUT, CKB to DIV, CK to DIV (the CK edge that raised OUT); retime's window at its sampling clock
  let s_out = 0
  let s_div = 0
  let s_bdiv = 0
  let setup = 1
  let hold = 1
  let nd = 0
  let j = 0
  while j < nedge - 1
    let t0 = tedge[j]
    let m = floor((t0 - tck0)/tck_v)
    let tce = tck0 + m*tck_v
    let s_out = s_out + t0 - tce
    let t1 = t0 + 1.5*tck_v
    meas tran tdv when v(div)=$&vh rise=1 from=$&t0 to=$&t1 > /dev/null
    meas tran tcb when v(ckb)=$&vh rise=1 from=$&tce to=$&t1 > /dev/null
    meas tran tsb when v(xrt.ckbd)=$&vh rise=1 from=$&t0 to=$&t1 > /dev/null
    meas tran tof when v(out)=$&vh fall=1 from=$&t0 to=$&t1 > /dev/null
    let s_div = s_div + tdv - tce
    let s_bdiv = s_bdiv + tdv - tcb
    if tsb - t0 < setup
      let setup = tsb - t0
    end
    if tof - tsb < hold
      let hold = tof - tsb
    end
    let nd = nd + 1
    let j = j + 1
  end
  let a = 1e12*s_out/nd
  let b = 1e12*s_div/nd
  let c = 1e12*s_bdiv/nd
  let su = 1e12*setup
  let ho = 1e12*hold
  echo "tpd_ck_to_out_ps = $&a"
  echo "tpd_ck_to_div_ps = $&b"
  echo "tpd_ckb_to_div_ps = $&c"
  echo "retime_setup_ps = $&su"
  echo "retime_hold_ps = $&ho"
  let tfrom = tedge[0]
  meas tran iavg avg i(vreg) from=$&tfrom to=$&tstop
  let idd = -1e6*iavg
  echo "idd_ua = $&idd"
end
.endc
.end
