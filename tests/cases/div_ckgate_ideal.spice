* test stand-in for ckgate: GATE taken on CK falling (an ideal latch), ANDed with CK
.subckt ckgate VREG VSS CK GATE CKG
Aff gd ckd NULL NULL en enb dff1
Aadc [GATE CKI] [gd ckd] adc1
BCKI CKI VSS V = 1.0 - V(CK,VSS)
Adac [en] [ena] dac1
BAND cx VSS V = V(CK,VSS) * V(ena,VSS)
.model dff1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0)
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high=1.0 t_rise=5p t_fall=5p)
RD cx CKG 2k
CD CKG VSS 20f
.ends ckgate
