lshift bench - 0.5 ns pulses at 4.2 ns spacing through the 1.0 V to 1.2 V level shifter
.param vreg=1.0
VDD   vdd   0 {vdd}
VREG  vreg  0 {vreg}
VREGD vregd 0 {vreg}
* A from retime's DIV output stage at VREG (twelve 0.5 ns pulses, one every 4.2 ns)
VAI ai 0 pulse(0 {vreg} 1n 40p 40p 460p 4.2n)
XAN1 a1 ai 0     0     sg13_lv_nmos w=1u l=0.13u ng=1   $ retime's taper stage
XAP1 a1 ai vregd vregd sg13_lv_pmos w=2u l=0.13u ng=2   $ retime's taper stage
XAN2 a  a1 0     0     sg13_lv_nmos w=1u l=0.13u ng=1   $ retime's taper stage
XAP2 a  a1 vregd vregd sg13_lv_pmos w=2u l=0.13u ng=2   $ retime's taper stage
XAN3 ab a  0     0     sg13_lv_nmos w=2.5u l=0.13u ng=3 $ retime's DIV driver (its input inverted once more here)
XAP3 ab a  vregd vregd sg13_lv_pmos w=5u l=0.13u ng=5   $ retime's DIV driver
XAN4 an ab 0     0     sg13_lv_nmos w=2.5u l=0.13u ng=3 $ same drive again, so A has DIV's polarity
XAP4 an ab vregd vregd sg13_lv_pmos w=5u l=0.13u ng=5   $ same drive again
XCA an 0 cparasitic c=5f                                $ DIV wire
XLS vdd vreg 0 an y lshift
* Y into a logic input over the logic's wire
XYN yb y 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1       $ logic input
XYP yb y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ logic input
XCY y  0 cparasitic c=20f                               $ wire to the logic
XCYB yb 0 cparasitic c=3f
.option method=trap
.control
set num_threads=1
tran 5p 50n 0 5p
let vha = 0.5*v(vreg)[0]
let vhy = 0.5*v(vdd)[0]
let ab = v(an) gt vha
let yb = v(y) gt vhy
let np = length(ab)
let ra = ab[1,np-1] gt ab[0,np-2]
let ry = yb[1,np-1] gt yb[0,np-2]
let nin = floor(mean(ra)*length(ra) + 0.5)
let nout = floor(mean(ry)*length(ry) + 0.5)
let missed = nin - nout
echo "pulses_in = $&nin"
echo "pulses_out = $&nout"
echo "missed_pulses = $&missed"
if nout >= 2
  let wsum = 0
  let wmin = 1
  let wain = 0
  let dsum = 0
  let fsum = 0
  let k = 1
  while k <= nout
    meas tran tyr when v(y)=$&vhy rise=$&k > /dev/null
    meas tran tyf when v(y)=$&vhy fall=$&k > /dev/null
    meas tran tar when v(an)=$&vha rise=$&k > /dev/null
    meas tran taf when v(an)=$&vha fall=$&k > /dev/null
    let wsum = wsum + tyf - tyr
    if tyf - tyr < wmin
      let wmin = tyf - tyr
    end
    let wain = wain + taf - tar
    let dsum = dsum + tyr - tar
    let fsum = fsum + tyf - taf
    let k = k + 1
  end
  let wps = 1e12*wsum/nout
  let wmn = 1e12*wmin
  let wip = 1e12*wain/nout
  let dps = 1e12*dsum/nout
  let fps = 1e12*fsum/nout
  echo "in_width_ps = $&wip"
  echo "out_width_ps = $&wps"
  echo "out_width_min_ps = $&wmn"
  echo "tpd_ps = $&dps"
  echo "tpd_fall_ps = $&fps"
end
.endc
.end
