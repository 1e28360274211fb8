ldo bench: bias and regulator on a corner's supply, with the loop's load
.param rsup=0.5
.param vmin=1.12
.param rip=20m
.param iq_load=12m
.param isw=2m
* dconly=1: the three dc points alone (a bench that needs VREG only, as handoff does)
.param dconly=0
.csparam vddc={vdd}
.csparam vminc={vmin}
.csparam rsupc={rsup}
.csparam ripc={rip}
.csparam iqc={iq_load}
.csparam iswc={isw}
.csparam dconlyc={dconly}
* supply: ideal source behind the package and grid (rsup), ripple on it in the transient
VSRC vsrc 0 dc {vdd} ac 0
VRIP vsup vsrc dc 0 sin(0 0 5meg 0 0 0)
RSUP vsup vdd {rsup}
VML vdd vddl dc 0
* enables from the sequencer's 1.2 V gates
VENBI enbi 0 dc 0 pwl(0 {vdd} 100n {vdd} 110n 0)
VENLI enli 0 dc 0 pwl(0 {vdd} 1100n {vdd} 1110n 0)
XIB1 enb enbi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIB2 enb enbi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XIL1 enl enli vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIL2 enl enli 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XB vdd 0 enb vrefb ib1 ib2 bias
VAC vrefb vref dc 0 ac 0
XL vddl 0 enl vref vreg ldo
* a first guess for the operating points: the bias's core has a state without current
.nodeset v(vrefb)=0.9 v(vref)=0.9 v(vreg)=1.0
* the loop's load: a dc sink and the dividers' and detector's pulses at 150 MHz
ILOAD vreg 0 dc 0
ISW vreg 0 dc 0 pulse(0 {isw} 1n 0.1n 0.1n 1.5n 6.6667n)
* IB1 and IB2 into their consumers' diodes
XD1 ib1d ib1d vreg vreg sg13_lv_pmos w=4u l=0.5u ng=1
XD2 ib2d ib2d vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* IB1 and IB2 read through 0 V sources, as 1 V per A on nib1, nib2 for the noise budget
VIB1 ib1d ib1 dc 0
VIB2 ib2d ib2 dc 0
HIB1 nib1 0 VIB1 1
HIB2 nib2 0 VIB2 1
.option method=trap
.control
set num_threads=1
let iswm = $&iswc*1.6/6.6667
* ---- enables high, supply at the corner's VDD on the pin ----
alter VENBI dc = 0
alter VENLI dc = 0
* enables high also at t = 0, should an operating point fall back on a transient
alter @VENBI[pwl] = [ 0 0 1 0 ]
alter @VENLI[pwl] = [ 0 0 1 0 ]
alter VSRC dc = $&vddc + 12.3m*$&rsupc
* ---- noise at 6 mA ----
alter ILOAD dc = 6m
alter VSRC ac = 1
noise v(vreg) VSRC dec 20 10k 2Meg
setplot noise1
let nv = onoise_spectrum*1e9
let f = real(frequency)
let n10k = vecmax(nv*(abs(f-10e3) lt 0.01*10e3))
let n100k = vecmax(nv*(abs(f-100e3) lt 0.01*100e3))
let n1m = vecmax(nv*(abs(f-1e6) lt 0.01*1e6))
let n2m = vecmax(nv*(abs(f-2e6) lt 0.01*2e6))
let nmax = vecmax(nv)
echo "noise_10k_nv = $&n10k"
echo "noise_100k_nv = $&n100k"
echo "noise_1m_nv = $&n1m"
echo "noise_2m_nv = $&n2m"
echo "noise_max_nv = $&nmax"
* ---- noise spectra for the noise budget (model/budget.py), 6 mA, 10 kHz-100 MHz: VREG, VREF at
* the tank's input, IB1 and IB2 into their consumers (A per root Hz as V on nib1, nib2) ----
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(vreg) VSRC dec 10 10k 100Meg
setplot noise3
wrdata noise_vreg.dat onoise_spectrum
noise v(vref) VSRC dec 10 10k 100Meg
setplot noise5
wrdata noise_vref.dat onoise_spectrum
noise v(nib1) VSRC dec 10 10k 100Meg
setplot noise7
wrdata noise_ib1.dat onoise_spectrum
noise v(nib2) VSRC dec 10 10k 100Meg
setplot noise9
wrdata noise_ib2.dat onoise_spectrum
echo "ldo.sp: noise spectra written: noise_vreg.dat noise_vref.dat noise_ib1.dat noise_ib2.dat"
alter VSRC ac = 0
* ---- dc: 0 and 12 mA at the corner's VDD, 12 mA at vmin ----
alter ILOAD dc = 0
alter VSRC dc = $&vddc + 0.3m*$&rsupc
op
let v0 = v(vreg)
let iq = i(VML)*1e3
echo "vreg_0ma_v = $&v0"
echo "iq_ma = $&iq"
alter ILOAD dc = 12m
alter VSRC dc = $&vddc + 12.3m*$&rsupc
op
let v12 = v(vreg)
let vpin = v(vdd)
echo "vreg_12ma_v = $&v12"
echo "vdd_pin_v = $&vpin"
alter VSRC dc = $&vminc + 12.3m*$&rsupc
op
let vm12 = v(vreg)
let vpinm = v(vdd)
echo "vreg_vmin_12ma_v = $&vm12"
echo "vdd_pin_vmin_v = $&vpinm"
if $&dconlyc > 0
  echo "ldo.sp: dc points only (dconly=1): no supply rejection, loop gain, start-up or ripple run"
  quit
end
* ---- supply rejection at 12 mA: VREG over the VDD pin, at the corner's VDD and at vmin ----
alter VSRC ac = 1
alter VSRC dc = $&vddc + 12.3m*$&rsupc
ac dec 20 10 10Meg
let ps = -db(v(vreg)/v(vdd))
let fr = real(frequency)
let pdc = ps[0]
let p1m = vecmax(ps*(abs(fr-1e6) lt 0.01*1e6))
let p10m = vecmax(ps*(abs(fr-1e7) lt 0.01*1e7))
let pmin = vecmin(ps)
echo "psrr_dc_db = $&pdc"
echo "psrr_1m_db = $&p1m"
echo "psrr_10m_db = $&p10m"
echo "psrr_min_db = $&pmin"
ac lin 1 5Meg 5Meg
let p5m = -db(v(vreg)/v(vdd))
echo "psrr_5m_db = $&p5m"
alter VSRC dc = $&vminc + 12.3m*$&rsupc
ac dec 20 10 10Meg
let ps = -db(v(vreg)/v(vdd))
let fr = real(frequency)
let pdc = ps[0]
let p1m = vecmax(ps*(abs(fr-1e6) lt 0.01*1e6))
let p10m = vecmax(ps*(abs(fr-1e7) lt 0.01*1e7))
let pmin = vecmin(ps)
echo "psrr_vmin_dc_db = $&pdc"
echo "psrr_vmin_1m_db = $&p1m"
echo "psrr_vmin_10m_db = $&p10m"
echo "psrr_vmin_min_db = $&pmin"
ac lin 1 5Meg 5Meg
let p5m = -db(v(vreg)/v(vdd))
echo "psrr_vmin_5m_db = $&p5m"
alter VSRC ac = 0
* ---- loop gain at 0, 6, 12 mA (corner's VDD) and 12 mA at vmin ----
* ac in series with VREF: T = v(FB)/(v(VREF) - v(FB)), FB read inside the cell
alter VAC ac = 1
set nocross = 0
set pmlist = ""
set vcor = "$&vddc"
set vlow = "$&vminc"
foreach ki 1 2 3 4
  set il = 12m
  set vs = $vcor
  if $ki = 1
    set il = 0
  end
  if $ki = 2
    set il = 6m
  end
  if $ki = 4
    set vs = $vlow
  end
  alter ILOAD dc = $il
  alter VSRC dc = $vs + 12.3m*$&rsupc
  ac dec 40 1k 1G
  let t = v(xl.fb)/(v(vref) - v(xl.fb))
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let np = length(tdb)
  let k = 1
  let kc = -1
  while k < np
    if tdb[k] < 0
      if tdb[k-1] >= 0
        let kc = k
        break
      end
    end
    let k = k + 1
  end
  if kc > 0
    let fr = (tdb[kc-1])/(tdb[kc-1] - tdb[kc])
    let fc = real(frequency[kc-1]) + fr*(real(frequency[kc]) - real(frequency[kc-1]))
    let phc = tph[kc-1] + fr*(tph[kc] - tph[kc-1])
    let pm = 180 + phc
    echo "ldo.sp: load $il, VDD $vs: unity gain $&fc Hz, phase margin $&pm deg"
    set pmlist = ( $pmlist "$&pm" )
  else
    echo "ldo.sp: load $il, VDD $vs: no unity-gain crossing found"
    set nocross = 1
  end
end
if $nocross = 0
  let pmmin = 1000
  foreach p $pmlist
    if $p < pmmin
      let pmmin = $p
    end
  end
  echo "pm_deg = $&pmmin"
end
alter VAC ac = 0
* ---- start-up: EN_BIAS at 105 ns, EN_LDO at 1105 ns, 6 mA with the pulses, supply at vmin ----
alter VSRC dc = $&vminc + 12.3m*$&rsupc
alter ILOAD dc = 6m - iswm
alter @VENBI[pwl] = [ 0 $&vddc 100n $&vddc 110n 0 ]
alter @VENLI[pwl] = [ 0 $&vddc 1100n $&vddc 1110n 0 ]
op
let vfin = v(vreg)
set vfin_s = "$&vfin"
tran 0.2n 3.2u 0 0.5n
let bad = abs(v(vreg) - $vfin_s) gt 0.01*$vfin_s
let tb = time*bad
let tlast = vecmax(tb)
let tstop = vecmax(time)
if tlast < tstop - 0.5u
  let st = (tlast - 1105n)*1e6
  echo "vreg_settle_us = $&st"
else
  echo "ldo.sp: VREG not settled within the run; no vreg_settle_us"
end
* ---- 5 MHz ripple, rip amplitude (peak) on the supply at the corner's VDD, 12 mA with the pulses ----
alter @VENBI[pwl] = [ 0 0 1 0 ]
alter @VENLI[pwl] = [ 0 0 1 0 ]
alter @VRIP[sin] = [ 0 $&ripc 5meg 0 0 0 ]
alter ILOAD dc = $&iqc - iswm
alter VSRC dc = $&vddc + 12.3m*$&rsupc
tran 0.1n 1.2u 0.4u 0.1n
linearize v(vreg) v(vdd)
let w5 = 2*pi*5e6
let tt5 = time
let vr = v(vreg)
let vd = v(vdd)
let npt = length(tt5) - 1
let vr = vr[0,npt-1]
let vd = vd[0,npt-1]
let tt5 = tt5[0,npt-1]
let ar = mean(vr*cos(w5*tt5))*2
let br = mean(vr*sin(w5*tt5))*2
let ad = mean(vd*cos(w5*tt5))*2
let bd = mean(vd*sin(w5*tt5))*2
let mr = sqrt(ar^2 + br^2)
let md = sqrt(ad^2 + bd^2)
let g5 = mr/md
let r5 = 2*mr*1e3
let d5 = 2*md*1e3
let ppr = (vecmax(vr) - vecmin(vr))*1e3
echo "ripple_5mhz_gain = $&g5"
echo "ripple_5mhz_vreg_mvpp = $&r5"
echo "ripple_5mhz_vdd_mvpp = $&d5"
echo "vreg_ripple_pp_mv = $&ppr"
.endc
.end
