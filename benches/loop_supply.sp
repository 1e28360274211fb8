loop_supply: bias and regulator at the running loop's load, the operating point for the whole loop's start
.param iload=7m
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en vref ib1 ib2 bias
Xldo vdd 0 en vref vreg ldo
Iload vreg 0 {iload}                        ; the loop's draw on vreg, from the tank and divider runs
XD1 ib1 ib1 vreg vreg sg13_lv_pmos w=4u l=0.5u ng=1   ; stands for cml_div2's bias diode
XD2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1     ; stands for outbuf's bias diode
XCW_vref vref 0 cparasitic c=20f
.control
set num_threads=1
op
write loop_supply.raw
let v = v(vreg)
echo "supply_vreg_v = $&v"
let r = v(vref)
echo "supply_vref_v = $&r"
.endc
.end
