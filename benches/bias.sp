bias bench: VREF, IB1/IB2 into consumer diodes, supply current, VREF settling after EN
* Figures: vref_v, ib1_ua, ib2_ua, i_bias_ma (dc, EN high); vref_settle_us
* (EN rising at 50 % to VREF within 0.5 % of its dc value, for good).
* IB1 sinks from a PMOS diode at VREG (as cml_div2's), IB2 from one at VDD (as outbuf's).
.param vreg=1.0
VDDB vddb 0 {vdd}
VDD vdd 0 {vdd}
VREG vreg 0 {vreg}
VEN en 0 DC 0 PWL(0 0 100n 0 110n {vdd})
.csparam vddc={vdd}
XB vddb 0 en vref ib1 ib2 bias
* consumer diodes and current meters
XD1 d1 d1 vreg vreg sg13_lv_pmos w=4u l=0.5u ng=1
VM1 d1 ib1 0
XD2 d2 d2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
VM2 d2 ib2 0
.option method=trap
.control
set num_threads=1
* dc with EN high
alter VEN dc = $&vddc
op
let vref_dc = v(vref)
let ib1_ua = i(VM1)*1e6
let ib2_ua = i(VM2)*1e6
let i_bias_ma = -i(VDDB)*1e3
echo "vref_v = $&vref_dc"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "i_bias_ma = $&i_bias_ma"
* start-up transient: EN rises at 105 ns (50 %)
alter VEN dc = 0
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
