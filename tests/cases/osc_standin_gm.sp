osc_standin_gm: the stand-in pairs' gm at the start-up bench's bias, for its known answer
.param vreg=1.0
Vreg vreg 0 {vreg}
Xv vreg 0 vctrl 0 0 0 0 tp tn vref 0 vco
Vc vctrl 0 0.15
Vr vref 0 0.9
.control
set num_threads=1
op
let gn = @n.xv.xmn1.nsg13_lv_nmos[gm]
let gp = @n.xv.xmp1.nsg13_lv_pmos[gm]
echo "gmn = $&gn"
echo "gmp = $&gp"
.endc
.end
