outbuf bench: output buffer and clock spine on an ideal differential sine from the tank
* An ideal differential sine (common mode vcm, peak amp on each side) stands
* for the tank; outbuf drives the spine model (OUT -> FAR, 200 ohm, 400 fF);
* the bias block's 20 uA sink is an ideal current source out of IB2.
* Run at 3.41 and 3.54 GHz; 500 cycles to settle (the duty corrector, ~140 ns), 40 measured.
* Figures (numbers only; a figure whose measure failed is not printed),
* each with _3p41 / _3p54 for the frequency, and without suffix the worse:
*   toggles_ok  1 when FAR makes exactly one full swing (0.25 -> 0.75 VDD)
*               per input cycle over the 40 measured; else 0 and no other
*               figure at that frequency
*   duty_pct    FAR high time over its period, at VDD/2
*   trise_ps    FAR 10-90 % rise, of its own swing (min..max at FAR): at
*               3.5 GHz the spine's far end does not reach the rails
*   tfall_ps    FAR 90-10 % fall, the same way
*   far_vpp_v   FAR swing (max - min)
*   i_ma        mean current from VDD (the IB2 mirror included)
*   cin_ff      capacitance per tank side, from the quadrature part of TP's
*               current at the frequency
.param vdd=1.2
.param fin=3.54e9
.param vcm=0.5
.param amp=0.35
VDD vdd 0 {vdd}
IIB2 ib2 0 20u
VTP tp 0 SIN({vcm} {amp} {fin} 0 0 0)
VTN tn 0 SIN({vcm} {amp} {fin} 0 0 180)
VPAR pamp 0 {amp}
X1 vdd 0 ib2 tp tn out outbuf
X2 out far 0 spine
.option method=trap
.control
set num_threads=1
op
let a = v(pamp)
let v0 = v(vdd)
set amp = $&a
set vdd = $&v0
set nset = 500
set nmeas = 40
set idx = 0
set wduty = 50
set wtr = 0
set wtf = 0
set wi = 0
set wc = 0
set nduty = 0
set ntr = 0
set ntf = 0
set ni = 0
foreach lab 3p41 3p54
  if $idx = 0
    set fc = 3.41e9
  end
  if $idx = 1
    set fc = 3.54e9
  end
  let nx = $idx + 1
  set idx = $&nx
  alterparam fin = $fc
  reset
  let tin = 1/$fc
  let tstep = tin/50
  let tstop = ($nset+$nmeas)*tin
  tran $&tstep $&tstop 0 $&tstep
  let tin = 1/$fc
* FAR must make one full swing (a rise through 0.75 VDD after a fall
* through 0.25 VDD) per input cycle in the window, else no figure but
* toggles_ok = 0: a stuck or skipping output has no edge or duty
  linearize v(far)
  let nl = length(time)
  let k0 = nl - 1 - $nmeas*50
  let k1 = nl - 1
  let km = k0 - 1
  let kn = k1 - 1
  let h1 = v(far)[k0,k1] gt 0.75*$vdd
  let h0 = v(far)[km,kn] gt 0.75*$vdd
  let l1 = v(far)[k0,k1] lt 0.25*$vdd
  let l0 = v(far)[km,kn] lt 0.25*$vdd
  let ch = mean(h1 gt h0)*length(h1)
  let cl = mean(l1 gt l0)*length(l1)
  let tog = (abs(ch-$nmeas) lt 0.5) & (abs(cl-$nmeas) lt 0.5)
  echo "toggles_ok_$lab = $&tog"
  set togv = $&tog
  setplot previous
  let t0 = $nset*tin
  let t1 = ($nset+$nmeas)*tin
  let w = 2*pi*$fc
  let iq = -i(VTP)*cos(w*time)
  let idd = -i(VDD)
  let vh = $vdd/2
  let q = 1e99
  meas tran q integ iq from=$&t0 to=$&t1
  let iav = 1e99
  meas tran iav avg idd from=$&t0 to=$&t1
  let vmax = 1e99
  meas tran vmax max v(far) from=$&t0 to=$&t1
  let vmin = 1e99
  meas tran vmin min v(far) from=$&t0 to=$&t1
  let r1 = 1e99
  meas tran r1 trig at=0 targ v(far) val=$&vh rise=1 td=$&t0
  let f1 = 1e99
  meas tran f1 trig at=0 targ v(far) val=$&vh fall=1 td=$&r1
  let r2 = 1e99
  meas tran r2 trig at=0 targ v(far) val=$&vh rise=1 td=$&f1
  let tog = $togv
  if (q < 1e98) & (iav < 1e98) & (tog > 0.5)
    let cin = 2*q/((t1-t0)*$amp*w)*1e15
    let ima = iav*1e3
    echo "i_ma_$lab = $&ima"
    echo "cin_ff_$lab = $&cin"
    let nn = $ni + 1
    set ni = $&nn
    if ima > $wi
      set wi = $&ima
    end
    if cin > $wc
      set wc = $&cin
    end
  end
  if (vmax < 1e98) & (vmin < 1e98) & (tog > 0.5)
    let vpp = vmax - vmin
    echo "far_vpp_v_$lab = $&vpp"
    let v10 = vmin + 0.1*vpp
    let v90 = vmin + 0.9*vpp
    let a10 = 1e99
    meas tran a10 trig at=0 targ v(far) val=$&v10 rise=1 td=$&t0
    let a90 = 1e99
    meas tran a90 trig at=0 targ v(far) val=$&v90 rise=1 td=$&a10
    let b90 = 1e99
    meas tran b90 trig at=0 targ v(far) val=$&v90 fall=1 td=$&t0
    let b10 = 1e99
    meas tran b10 trig at=0 targ v(far) val=$&v10 fall=1 td=$&b90
    if (a10 < 1e98) & (a90 < 1e98)
      let trs = (a90 - a10)*1e12
      echo "trise_ps_$lab = $&trs"
      let nn = $ntr + 1
      set ntr = $&nn
      if trs > $wtr
        set wtr = $&trs
      end
    end
    if (b10 < 1e98) & (b90 < 1e98)
      let tfs = (b10 - b90)*1e12
      echo "tfall_ps_$lab = $&tfs"
      let nn = $ntf + 1
      set ntf = $&nn
      if tfs > $wtf
        set wtf = $&tfs
      end
    end
  end
  if (r1 < 1e98) & (f1 < 1e98) & (r2 < 1e98) & (tog > 0.5)
    let duty = 100*(f1 - r1)/(r2 - r1)
    echo "duty_pct_$lab = $&duty"
    let nn = $nduty + 1
    set nduty = $&nn
    if abs(duty - 50) > abs($wduty - 50)
      set wduty = $&duty
    end
  end
end
* the worse of the two frequencies; printed only when both were measured
if $nduty = 2
  echo "duty_pct = $wduty"
end
if $ntr = 2
  echo "trise_ps = $wtr"
end
if $ntf = 2
  echo "tfall_ps = $wtf"
end
if $ni = 2
  echo "i_ma = $wi"
  echo "cin_ff = $wc"
end
.endc
.end
