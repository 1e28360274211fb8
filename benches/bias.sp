bias bench: VREF, IB1 and IB2 into their consumers, supply current, VREF settling after EN
.param vreg=1.0
.param rsup=0.5
VSRC vsrc 0 {vdd}
RSUP vsrc vdd {rsup}
VDDB vdd vddb 0
VREG vreg 0 {vreg}
* EN from the sequencer's 1.2 V gate
VENI eni 0 dc 0 pwl(0 {vdd} 100n {vdd} 110n 0)
XIN1 en eni vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIN2 en eni 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XB vddb 0 en vref ib1 ib2 bias
* the ldo's two VREF gates (input pair and its bias device)
XLG1 lg1 vref lg1 0 sg13_lv_nmos w=80u l=2u ng=8
XLG2 lg2 vref lg2 0 sg13_lv_nmos w=4u l=1u ng=1
* consumers: IB1 from a PMOS diode at VREG (cml_div2's), IB2 from one at VDD (outbuf's)
XD1 d1 d1 vreg vreg sg13_lv_pmos w=4u l=0.5u ng=1
VM1 d1 ib1 0
XD2 d2 d2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
VM2 d2 ib2 0
.option method=trap
.control
set num_threads=1
op
let vref_dc = v(vref)
let ib1_ua = i(VM1)*1e6
let ib2_ua = i(VM2)*1e6
let i_bias_ma = i(VDDB)*1e3
echo "vref_v = $&vref_dc"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "i_bias_ma = $&i_bias_ma"
* start-up: EN rises at 105 ns
tran 1n 4u 0 5n
let tol = 0.005*op1.vref_dc
let bad = abs(v(vref) - op1.vref_dc) gt tol
let tb = time*bad
let tlast = vecmax(tb)
let tstop = vecmax(time)
if tlast < tstop - 0.5u
  let vref_settle_us = (tlast - 105n)*1e6
  echo "vref_settle_us = $&vref_settle_us"
else
  echo "bias.sp: VREF not settled within the run; no vref_settle_us"
end
wrdata vref_tran v(vref) v(xb.vr) v(xb.p) i(VDDB)
.endc
.end
