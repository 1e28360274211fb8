loop_supply: bias and regulator at the running loop's load, the operating point for the whole loop's start
.param iload=7m
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en vref ib1 ib2 bias
Xldo vdd 0 en vref vreg ldo
Iload vreg 0 {iload}                        ; the loop's draw on vreg, from the tank and divider runs
VM1 ib1 ib1d 0                              ; the bias's reference currents, for the tank runs
XD1 ib1d ib1d vreg vreg sg13_lv_pmos w=4u l=0.5u ng=1   ; stands for cml_div2's bias diode
VM2 ib2 ib2d 0
XD2 ib2d ib2d vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1     ; stands for outbuf's bias diode
XCW_vref vref 0 cparasitic c=20f
.control
set num_threads=1
op
write loop_supply.raw
let v = v(vreg)
echo "supply_vreg_v = $&v"
let r = v(vref)
echo "supply_vref_v = $&r"
let i1 = abs(i(vm1))*1e6
let i2 = abs(i(vm2))*1e6
echo "supply_iq1_ua = $&i1"
echo "supply_iq2_ua = $&i2"
.endc
.end
