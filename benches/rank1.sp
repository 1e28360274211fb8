rank1 bench - mod_reg's clock-to-out: REF to rank 1 and DIVCK to P, both edges
.param vreg=1.0
.param tref={1/150e6}
VDD   vdd   0 {vdd}
VREG  vreg  0 {vreg}
VREGD vregd 0 {vreg}
* REF and C from logic inverter pairs at VDD; C moves 1 ns after REF (the modulator's delay is 0.12 ns)
VREFI refi 0 pulse(0 {vdd} 1n 50p 50p {0.5*tref-50p} {tref})
XRN1 ref1 refi 0   0   sg13_lv_nmos w=1u l=0.13u ng=1  $ REF's input buffer
XRP1 ref1 refi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ REF's input buffer
XRN2 ref  ref1 0   0   sg13_lv_nmos w=2u l=0.13u ng=2  $ REF's driver
XRP2 ref  ref1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ REF's driver
XCR  ref 0 cparasitic c=20f                            $ REF wire
XRD1 refb ref 0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the detector's REF input
XRD2 refb ref vregd vregd sg13_lv_pmos w=1u l=0.13u ng=1   $ the detector's REF input
VD0I d0i 0 pulse(0 {vdd} {2n+tref} 50p 50p {tref-50p} {2*tref})
VD1I d1i 0 pulse(0 {vdd} {2n+2*tref} 50p 50p {2*tref-50p} {4*tref})
VD2I d2i 0 pulse({vdd} 0 {2n+tref} 50p 50p {2*tref-50p} {4*tref})
XDN0 d0 d0i 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1    $ logic output stage (inverting: D = /source)
XDP0 d0 d0i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ logic output stage
XDN1 d1 d1i 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1    $ logic output stage
XDP1 d1 d1i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ logic output stage
XDN2 d2 d2i 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1    $ logic output stage
XDP2 d2 d2i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ logic output stage
XCD0 d0 0 cparasitic c=20f
XCD1 d1 0 cparasitic c=20f
XCD2 d2 0 cparasitic c=20f
* DIVCK from retime's QD output stage, rising 3 ns after REF
VQI qi 0 pulse({vreg} 0 {4n} 40p 40p 0.6n {tref})
XQN qd qi 0     0     sg13_lv_nmos w=0.8u l=0.13u ng=1   $ retime's QD driver
XQP qd qi vregd vregd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ retime's QD driver
XCQ qd 0 cparasitic c=5f
XMR vreg 0 ref qd d0 d1 d2 p0 p1 p2 mod_reg
* P into the cells' P inverters over their wires
XP0N pb0 p0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1         $ cell 0's P inverter
XP0P pb0 p0 vregd vregd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ cell 0's P inverter
XP1N pb1 p1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1         $ cell 1's P inverter
XP1P pb1 p1 vregd vregd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ cell 1's P inverter
XP2N pb2 p2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1         $ cell 2's P inverter
XP2P pb2 p2 vregd vregd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ cell 2's P inverter
XCP0 p0 0 cparasitic c=5f
XCP1 p1 0 cparasitic c=5f
XCP2 p2 0 cparasitic c=5f
.option method=trap
.control
set num_threads=1
let tref_v = 1/150e6
let ncyc = 6
let tstop = 1n + ncyc*tref_v
tran 5p $&tstop 0 5p
let vhd = 0.5*v(vreg)[0]
let vhr = 0.5*v(vdd)[0]
* after each REF edge j >= 1 rank 1's outputs that moved, and after each DIVCK edge P's
let worst1 = 0
let worst2 = 0
let n1 = 0
let n2 = 0
let j = 1
while j < ncyc
  let jj = j + 1
  meas tran tr when v(ref)=$&vhr rise=$&jj > /dev/null
  meas tran tq when v(qd)=$&vhd rise=$&jj > /dev/null
  let tr1 = tr + 1n
  let tq1 = tq + 1n
  foreach nd xmr.r1_0 xmr.r1_1 xmr.r1_2
    meas tran vb find v($nd) at=$&tr > /dev/null
    meas tran va find v($nd) at=$&tr1 > /dev/null
    if (vb gt vhd) <> (va gt vhd)
      meas tran tc when v($nd)=$&vhd cross=1 from=$&tr to=$&tr1 > /dev/null
      if tc - tr > worst1
        let worst1 = tc - tr
      end
      let n1 = n1 + 1
    end
  end
  foreach nd p0 p1 p2
    meas tran vb find v($nd) at=$&tq > /dev/null
    meas tran va find v($nd) at=$&tq1 > /dev/null
    if (vb gt vhd) <> (va gt vhd)
      meas tran tc when v($nd)=$&vhd cross=1 from=$&tq to=$&tq1 > /dev/null
      if tc - tq > worst2
        let worst2 = tc - tq
      end
      let n2 = n2 + 1
    end
  end
  let j = j + 1
end
echo "rank1_edges = $&n1"
echo "rank2_edges = $&n2"
if n1 >= 6
  let a = 1e12*worst1
  echo "rank1_tcq_max_ps = $&a"
end
if n2 >= 6
  let b = 1e12*worst2
  echo "rank2_tcq_max_ps = $&b"
end
.endc
.end
