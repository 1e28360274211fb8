loop_tank: the loaded tank at the lock point, kicked, its every node written over the last 3 ns to tsnap
.param vreg=1.0
.param vref=0.9
.param iq1=20u
.param iq2=20u
.param band=8
.param vctrl=0.5
.param tsnap=16n
.csparam tsnap={tsnap}
* thold: the tail gate's hold lets go 5 ns before the saved window
.param thold={tsnap-8n}
Vreg vreg 0 {vreg}
Vref vref 0 {vref}
Vdd vdd 0 {vdd}
Vc vctrl 0 {vctrl}
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
I1 ib1 0 {iq1}
I2 ib2 0 {iq2}
* SEARCH low, as in lock (the whole loop's run starts in lock with SEARCH low): the switch across
* the tail gate's filter open. The tail gate ptf starts where lock leaves it, at pt plus its own
* leakage's offset through the filter's resistor (its time constant, about 100 us, far beyond the
* run): the operating point gives the offset with the hold off; the hold (0.1 S from a source at
* pt + that offset) keeps ptf there while the tank starts, and lets go at thold. The loop's run
* starts ptf at this run's value (benches/tloop.py takes every node of the tank from here)
Vsrch search 0 0
Vhen hen 0 dc 0
Vdl dl 0 dc 0
Bhold xtank.xvco.ptf 0 I = v(hen) * (time < {thold}) * 0.1 * (v(xtank.xvco.ptf) - v(xtank.xvco.pt) - v(dl))
Xtank vdd vreg 0 vctrl b0 b1 b2 b3 ib1 ib2 vref search ck ckb clkout tank
Ik xtank.tn xtank.tp pulse(0 46m 10p 2p 2p 16p 1)   ; 0.9 V across the tank, about its swing
.include $ROOT/blocks/tank.spice
.option method=trap
.control
set num_threads=1
* the tail gate's leakage offset at the operating point (hold off), then the hold on
op
let dleak = v(xtank.xvco.ptf) - v(xtank.xvco.pt)
alter vdl dc = $&dleak
set dleak = "$&dleak"
alter vhen dc = 1
let dleak_mv = 1e3*dleak
echo "tank_ptf_leak_mv = $&dleak_mv"
let tw = tsnap - 3n
tran 2p $&tsnap $&tw 5.2p
write loop_tank.raw
* the tail gate's start offset in the saved window: ptf less pt and less its leakage offset
let dhold = v(xtank.xvco.ptf) - v(xtank.xvco.pt) - $dleak
let dhold0 = 1e3*dhold[0]
echo "tank_ptf_start_mv = $&dhold0"
echo "tank_done = 1"
.endc
.end
