ldo bench: bias + ldo; VREG at 0 and 12 mA, settling, noise, PSRR, loop gain, quiescent
* The real bias cell feeds VREF. Figures:
*  vreg_0ma_v, vreg_12ma_v   dc, load sink 0 and 12 mA
*  iq_ma                     ldo supply current at 0 mA load (divider included)
*  vreg_settle_us            EN_LDO rising (50 %) to VREG within 1 % of its dc value for good,
*                            167 ohm (6 mA) load; EN_BIAS 1 us earlier, as the sequencer does
*  noise_*_nv, noise_max_nv  VREG noise density at 6 mA from .noise (bias and ldo devices),
*                            max over 10 kHz-2 MHz
*  psrr_10m_db               least supply rejection from 1 kHz to 10 MHz at 6 mA
*                            (ac on both the bias's and the ldo's VDD)
*  pm_deg                    least phase margin at 0, 6 and 12 mA. Loop gain from the error
*                            signal: ac injected in series with VREF, T = v(FB)/(v(VREF) - v(FB)),
*                            FB read inside the cell; equal to the broken-loop gain because the
*                            amplifier responds to VREF - FB only (its two inputs are one pair).
VDDB vddb 0 {vdd} ac 0
VDDL vddl 0 {vdd} ac 0
.csparam vddc={vdd}
VENB enb 0 DC 0 PWL(0 0 100n 0 110n {vdd})
VENL enl 0 DC 0 PWL(0 0 1100n 0 1110n {vdd})
XB vddb 0 enb vrefb ib1 ib2 bias
VAC vrefb vref dc 0 ac 0
XL vddl 0 enl vref vreg ldo
ILOAD vreg 0 dc 0
RL vreg 0 1e9
* IB1 and IB2 into consumer diodes, as in the loop
XD1 ib1 ib1 vreg vreg sg13_lv_pmos w=4u l=0.5u ng=1
XD2 ib2 ib2 vddb vddb sg13_lv_pmos w=4u l=0.5u ng=1
.option method=trap
.control
set num_threads=1
alter VENB dc = $&vddc
alter VENL dc = $&vddc
* ---- noise at 6 mA (first analysis, so its plots are noise1/noise2) ----
alter ILOAD dc = 6m
alter VDDL ac = 1
noise v(vreg) VDDL dec 20 10k 2Meg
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
alter VDDL ac = 0
alter ILOAD dc = 0
* ---- dc ----
op
let v0 = v(vreg)
let iq = -i(VDDL)*1e3
echo "vreg_0ma_v = $&v0"
echo "iq_ma = $&iq"
alter ILOAD dc = 12m
op
let v12 = v(vreg)
echo "vreg_12ma_v = $&v12"
* ---- supply rejection at 6 mA ----
alter ILOAD dc = 6m
alter VDDB ac = 1
alter VDDL ac = 1
ac dec 20 1k 10Meg
let psrr = -db(v(vreg))
let psrr_min = vecmin(psrr)
echo "psrr_10m_db = $&psrr_min"
* ---- loop gain at 0, 6, 12 mA ----
alter VDDB ac = 0
alter VDDL ac = 0
alter VAC ac = 1
set nocross = 0
set ki = 0
foreach il 0 6m 12m
  alter ILOAD dc = $il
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
    echo "ldo.sp: load $il: unity gain $&fc Hz, phase margin $&pm deg"
    set pm_$ki = "$&pm"
  else
    echo "ldo.sp: load $il: no unity-gain crossing found"
    set nocross = 1
  end
  let kin = $ki + 1
  set ki = "$&kin"
end
if $nocross = 0
  let pmmin = $pm_0
  if $pm_1 < pmmin
    let pmmin = $pm_1
  end
  if $pm_2 < pmmin
    let pmmin = $pm_2
  end
  echo "pm_deg = $&pmmin"
end
* ---- start-up: EN_BIAS at 105 ns, EN_LDO at 1105 ns, 167 ohm load ----
alter VAC ac = 0
alter ILOAD dc = 0
alter RL = 166.7
op
let vfin = v(vreg)
set vfin_s = "$&vfin"
alter VENB dc = 0
alter VENL dc = 0
tran 1n 4u 0 2n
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
wrdata ldo_tran v(vreg) v(vref) v(xl.gate) v(xl.x) v(xl.z)
.endc
.end
