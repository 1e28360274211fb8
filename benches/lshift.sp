lshift bench - 0.5 ns pulses at 4.2 ns spacing through the 1.0 V to 1.2 V level shifter (design review R8)
* A: 0..vreg pulses, 0.5 ns wide at 50 %, 30 ps edges, one every 4.2 ns
* (the shortest divider period), 12 of them. Y loaded by the logic's 20 fF
* wire and a gate input (~2 fF).
* Prints: pulses_in, pulses_out (Y pulses crossing VDD/2), missed_pulses,
* out_width_ps (mean Y width at VDD/2), tpd_ps (A rising at vreg/2 to Y
* rising at VDD/2, mean), tpd_fall_ps (same for the falling edges).
.param vreg=1.0
VDD  vdd  0 {vdd}
VREG vreg 0 {vreg}
VA a 0 pulse(0 {vreg} 1n 30p 30p 470p 4.2n)
XLS vdd vreg 0 a y lshift
XCW y 0 cparasitic c=22f
.option method=trap
.control
set num_threads=1
tran 5p 50n 0 5p
let vha = 0.5*v(vreg)[0]
let vhy = 0.5*v(vdd)[0]
let ab = v(a) gt vha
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
  let dsum = 0
  let fsum = 0
  let k = 1
  while k <= nout
    meas tran tyr when v(y)=$&vhy rise=$&k > /dev/null
    meas tran tyf when v(y)=$&vhy fall=$&k > /dev/null
    meas tran tar when v(a)=$&vha rise=$&k > /dev/null
    meas tran taf when v(a)=$&vha fall=$&k > /dev/null
    let wsum = wsum + tyf - tyr
    let dsum = dsum + tyr - tar
    let fsum = fsum + tyf - taf
    let k = k + 1
  end
  let wps = 1e12*wsum/nout
  let dps = 1e12*dsum/nout
  let fps = 1e12*fsum/nout
  echo "out_width_ps = $&wps"
  echo "tpd_ps = $&dps"
  echo "tpd_fall_ps = $&fps"
end
.endc
.end
