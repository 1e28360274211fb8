mmd bench - every modulus 8..15 held on an ideal CK at 2.0 GHz and 1.77 GHz, wrong periods counted
* The three-cell MMD (blocks/mmd.spice) on an ideal CK (0..vreg, 20 ps
* edges). OUT carries its divpath load (5 fF wire + retime's input ~3 fF);
* S0..S2 carry the top's (10 fF wire + an lshift input ~2.5 fF each).
* P steps through the moduli 8, 15, 9, 14, 10, 13, 11, 12 (P = N - 8), each
* held for N + 9 CK periods (the first for 6 more, the start-up); P moves
* 0.3 CK periods after a CK edge. A divider period is judged when it starts
* 8 CK periods or more after a P step and before the next step (the cells
* read P at most 6 CK periods before a period starts, so it is one modulus):
* one period per modulus and frequency (a longer hold costs minutes here);
* it must be a whole number of CK periods (within 0.1) equal to the held N.
* Prints: wrong_moduli (both frequencies, all moduli), periods_checked,
* tpd_ck_to_out_ps (CK rising, 50 %, to OUT rising, 50 %; 2.0 GHz run),
* idd_ua (mean VREG current of the MMD at 1.77 GHz over all moduli).
* Not printed: fmax (not cheap here; see the block's report).
.param vreg=1.0
.include $ROOT/blocks/mmd.spice

VREG vreg 0 {vreg}
.param fck=2.0e9
.param tck={1/fck}
VCK  ck  0 pulse(0 {vreg} {0.5*tck} 20p 20p {0.5*tck-20p} {tck})
* P: segment starts (CK periods) 0 23 47 65 88 107 129 149, end 170
VP0 p0 0 pwl(0 {0*vreg} {(23+0.3)*tck} {0*vreg} {(23+0.3)*tck+20p} {1*vreg} {(47+0.3)*tck} {1*vreg} {(47+0.3)*tck+20p} {1*vreg}
+ {(65+0.3)*tck} {1*vreg} {(65+0.3)*tck+20p} {0*vreg} {(88+0.3)*tck} {0*vreg} {(88+0.3)*tck+20p} {0*vreg} {(107+0.3)*tck} {0*vreg} {(107+0.3)*tck+20p} {1*vreg}
+ {(129+0.3)*tck} {1*vreg} {(129+0.3)*tck+20p} {1*vreg} {(149+0.3)*tck} {1*vreg} {(149+0.3)*tck+20p} {0*vreg})
VP1 p1 0 pwl(0 {0*vreg} {(23+0.3)*tck} {0*vreg} {(23+0.3)*tck+20p} {1*vreg} {(47+0.3)*tck} {1*vreg} {(47+0.3)*tck+20p} {0*vreg}
+ {(65+0.3)*tck} {0*vreg} {(65+0.3)*tck+20p} {1*vreg} {(88+0.3)*tck} {1*vreg} {(88+0.3)*tck+20p} {1*vreg} {(107+0.3)*tck} {1*vreg} {(107+0.3)*tck+20p} {0*vreg}
+ {(129+0.3)*tck} {0*vreg} {(129+0.3)*tck+20p} {1*vreg} {(149+0.3)*tck} {1*vreg} {(149+0.3)*tck+20p} {0*vreg})
VP2 p2 0 pwl(0 {0*vreg} {(23+0.3)*tck} {0*vreg} {(23+0.3)*tck+20p} {1*vreg} {(47+0.3)*tck} {1*vreg} {(47+0.3)*tck+20p} {0*vreg}
+ {(65+0.3)*tck} {0*vreg} {(65+0.3)*tck+20p} {1*vreg} {(88+0.3)*tck} {1*vreg} {(88+0.3)*tck+20p} {0*vreg} {(107+0.3)*tck} {0*vreg} {(107+0.3)*tck+20p} {1*vreg}
+ {(129+0.3)*tck} {1*vreg} {(129+0.3)*tck+20p} {0*vreg} {(149+0.3)*tck} {0*vreg} {(149+0.3)*tck+20p} {1*vreg})

XMMD vreg 0 ck p0 p1 p2 out s0 s1 s2 mmd
XCW1 out 0 cparasitic c=8f
XCS0 s0 0 cparasitic c=12f
XCS1 s1 0 cparasitic c=12f
XCS2 s2 0 cparasitic c=12f

.option method=trap
.control
set num_threads=1
let starts = vector(9)
let starts[0] = 0
let starts[1] = 23
let starts[2] = 47
let starts[3] = 65
let starts[4] = 88
let starts[5] = 107
let starts[6] = 129
let starts[7] = 149
let starts[8] = 170
let mods = vector(8)
let mods[0] = 8
let mods[1] = 15
let mods[2] = 9
let mods[3] = 14
let mods[4] = 10
let mods[5] = 13
let mods[6] = 11
let mods[7] = 12
let total_wrong = 0
let total_checked = 0
let tpd_keep = -1
let idd_keep = -1
let runs_ok = 0
foreach f 2.0e9 1.77e9
  alterparam fck = $f
  reset
  let tck_v = 1/$f
  let tstop = 170*tck_v
  let tmax = tck_v/50
  tran $&tmax $&tstop 0 $&tmax
  let vh = 0.5*v(vreg)[0]
  * count OUT's rising edges on the samples, then time each one with meas
  let above = v(out) gt vh
  let npts = length(above)
  let a0 = above[0,npts-2]
  let a1 = above[1,npts-1]
  let rises = a1 gt a0
  let nedge = floor(mean(rises)*length(rises) + 0.5)
  let tedge = vector(nedge)
  let k = 0
  while k < nedge
    let kk = k + 1
    meas tran tk when v(out)=$&vh rise=$&kk > /dev/null
    let tedge[k] = tk
    let k = k + 1
  end
  let wrong = 0
  let checked = 0
  let i = 0
  while i < nedge - 1
    let t0 = tedge[i]
    let j = 0
    while j < 8
      let sw0 = (starts[j] + 0.3)*tck_v
      let sw1 = (starts[j+1] + 0.3)*tck_v
      if t0 >= sw0 + 8*tck_v
        if t0 < sw1
          let n = (tedge[i+1] - t0)/tck_v
          let nint = floor(n + 0.5)
          let checked = checked + 1
          if abs(n - nint) > 0.1
            let wrong = wrong + 1
          else
            if nint <> mods[j]
              let wrong = wrong + 1
            end
          end
        end
      end
      let j = j + 1
    end
    let i = i + 1
  end
  echo "run at $f Hz: OUT edges $&nedge, periods judged $&checked, wrong $&wrong"
  if checked >= 8
    let runs_ok = runs_ok + 1
  end
  let total_wrong = total_wrong + wrong
  let total_checked = total_checked + checked
  if $f = 2.0e9
    * delay from the CK edge before each OUT edge (CK crosses 50 % at (m + 0.5) tck + 10 ps)
    let tsum = 0
    let j = 2
    while j < nedge
      let m = floor((tedge[j] - 0.5*tck_v - 10p)/tck_v)
      let tsum = tsum + tedge[j] - (m + 0.5)*tck_v - 10p
      let j = j + 1
    end
    if nedge > 3
      let tpd_keep = 1e12*tsum/(nedge - 2)
    end
  else
    meas tran iavg avg i(vreg) from=$&tck_v to=$&tstop
    let idd_keep = -1e6*iavg
  end
end
if runs_ok = 2
  echo "wrong_moduli = $&total_wrong"
  echo "periods_checked = $&total_checked"
end
if tpd_keep > 0
  echo "tpd_ck_to_out_ps = $&tpd_keep"
end
if idd_keep > 0
  echo "idd_ua = $&idd_keep"
end
.endc
.end
