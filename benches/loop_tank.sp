loop_tank: the loaded tank at the lock point, kicked, its every node written over the last 3 ns to tsnap
.param vreg=1.0
.param vref=0.9
.param iq1=20u
.param iq2=20u
.param band=8
.param vctrl=0.5
.param tsnap=16n
.csparam tsnap={tsnap}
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
Xtank vdd vreg 0 vctrl b0 b1 b2 b3 ib1 ib2 vref ck ckb clkout tank
Ik xtank.tn xtank.tp pulse(0 46m 10p 2p 2p 16p 1)   ; 0.9 V across the tank, about its swing
.include $ROOT/blocks/tank.spice
.option method=trap
.control
set num_threads=1
let tw = tsnap - 3n
tran 2p $&tsnap $&tw 5.2p
write loop_tank.raw
echo "tank_done = 1"
.endc
.end
