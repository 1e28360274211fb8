* deslo behavioural loop
* (the deck gives the .param values, the corner's res and cap libraries, .subckt lpf,
* stim.txt and data.txt, deslo_osc.osdi and the logic's shared library)

.func md(x, m) {x - m*floor(x/m)}

* stimulus: REF, rst_n and the register bus, edges at exact times
* (a d_source reads at most 20 columns: two files)
Astim [ref rst_n we a1 a0] stim
.model stim d_source input_file="stim.txt"
Adata [w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] data
.model data d_source input_file="data.txt"

* regulator and bias: VREG = vreg once enabled, settling as their benches do;
* the 5 MHz ripple that the regulator passes from VDD (rip_v, rip_deg), on the
* oscillator's supply (vreg, weight rip_osc) and on UP's level and vwin's taps
* (vregu, weight rip_up): the two paths weighed apart for their shares
Aen [en_bias_d en_ldo_d] [en_bias en_ldo] dacen
Rbias en_bias xb {tau_bias/1p}
Cbias xb 0 1p
Bldo ldo_in 0 V = v(en_ldo)*v(xb)
Rldo ldo_in xl {tau_ldo/1p}
Cldo xl 0 1p
Bvreg vreg 0 V = {vreg}*v(xl) + {rip_osc}*{rip_v}*sin(2*pi*{rip_f}*time + {rip_deg}*pi/180)
Bvregu vregu 0 V = {vreg}*v(xl) + {rip_up}*{rip_v}*sin(2*pi*{rip_f}*time + {rip_deg}*pi/180)

* oscillator: f(VCTRL, B) + kpush (VREG - vreg); ph = output cycles less fref t,
* phg = CK cycles (f/2) passed by the clock gate. It runs tosc after EN_LDO rises (the loaded
* tank's start from its start bench, osc_start): no CK, so no divider edge, before that
Aband [b0_d b1_d b2_d b3_d gate_d search_d lock_d] [b0 b1 b2 b3 gate search lock] dac1
Aoscd en_ldo_d osc_on_d oscdly
.model oscdly d_buffer rise_delay={tosc} fall_delay=1p
Aoscon [osc_on_d] [osc_on] dacen
Bvrego vrego 0 V = v(vreg)*v(osc_on)
Nosc vctrl vrego b0 b1 b2 b3 gate ph phg fo osc
.model osc deslo_osc vreg0={vreg} kpush={kpush} fref={fref} tank={tank} tank_t={tank_t} ph0={ph0} phg0={phg0}
+ a0_0={a0_0} a1_0={a1_0} a2_0={a2_0} a3_0={a3_0} a0_1={a0_1} a1_1={a1_1} a2_1={a2_1} a3_1={a3_1}
+ a0_2={a0_2} a1_2={a1_2} a2_2={a2_2} a3_2={a3_2} a0_3={a0_3} a1_3={a1_3} a2_3={a2_3} a3_3={a3_3}
+ a0_4={a0_4} a1_4={a1_4} a2_4={a2_4} a3_4={a3_4} a0_5={a0_5} a1_5={a1_5} a2_5={a2_5} a3_5={a3_5}
+ a0_6={a0_6} a1_6={a1_6} a2_6={a2_6} a3_6={a3_6} a0_7={a0_7} a1_7={a1_7} a2_7={a2_7} a3_7={a3_7}
+ a0_8={a0_8} a1_8={a1_8} a2_8={a2_8} a3_8={a3_8} a0_9={a0_9} a1_9={a1_9} a2_9={a2_9} a3_9={a3_9}
+ a0_10={a0_10} a1_10={a1_10} a2_10={a2_10} a3_10={a3_10} a0_11={a0_11} a1_11={a1_11} a2_11={a2_11} a3_11={a3_11}
+ a0_12={a0_12} a1_12={a1_12} a2_12={a2_12} a3_12={a3_12} a0_13={a0_13} a1_13={a1_13} a2_13={a2_13} a3_13={a3_13}
+ a0_14={a0_14} a1_14={a1_14} a2_14={a2_14} a3_14={a3_14} a0_15={a0_15} a1_15={a1_15} a2_15={a2_15} a3_15={a3_15}

* divider: the MMD's next edge comes when phg reaches thr (gated CK cycles, the
* logic's count of the moduli sent); the detector's DIV is the retimed edge,
* off_r CK cycles later (CKB half a period, retime and reset delays)
* the count moves {tthr} after the retimed edge, once the detector has reset
Athr19 t19 d19 thrbuf
Athr18 t18 d18 thrbuf
Athr17 t17 d17 thrbuf
Athr16 t16 d16 thrbuf
Athr15 t15 d15 thrbuf
Athr14 t14 d14 thrbuf
Athr13 t13 d13 thrbuf
Athr12 t12 d12 thrbuf
Athr11 t11 d11 thrbuf
Athr10 t10 d10 thrbuf
Athr9 t9 d9 thrbuf
Athr8 t8 d8 thrbuf
Athr7 t7 d7 thrbuf
Athr6 t6 d6 thrbuf
Athr5 t5 d5 thrbuf
Athr4 t4 d4 thrbuf
Athr3 t3 d3 thrbuf
Athr2 t2 d2 thrbuf
Athr1 t1 d1 thrbuf
Athr0 t0 d0 thrbuf
.model thrbuf d_buffer rise_delay={tthr} fall_delay={tthr}
Athr [d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0] dac1
Bthr thr 0 V = v(u0) + 2*v(u1) + 4*v(u2) + 8*v(u3) + 16*v(u4) + 32*v(u5) + 64*v(u6)
+ + 128*v(u7) + 256*v(u8) + 512*v(u9) + 1024*v(u10) + 2048*v(u11) + 4096*v(u12)
+ + 8192*v(u13) + 16384*v(u14) + 32768*v(u15) + 65536*v(u16) + 131072*v(u17)
+ + 262144*v(u18) + 524288*v(u19)
Bmmd mmd 0 V = 0.5*(1 + tanh((v(phg) - v(thr))/{wph}))
Bdivp divp 0 V = 0.5*(1 + tanh((v(phg) - v(thr) - {off_r})/{wph}))
* the MMD's count in the search (modulus 8), 0 outside it: the cells count down,
* 2 -> 1 as phg reaches thr, so s = 1 - floor(phg - thr) modulo 8
Bs0 s0 0 V = v(search)*md(md(1 - floor(v(phg) - v(thr)), 8), 2)
Bs1 s1 0 V = v(search)*md(floor(md(1 - floor(v(phg) - v(thr)), 8)/2), 2)
Bs2 s2 0 V = v(search)*floor(md(1 - floor(v(phg) - v(thr)), 8)/4)
Adiv [mmd divp s2 s1 s0] [mmd_d divp_d s2_d s1_d s0_d] adc1

* detector: UP set tset after REF, reset by the retimed edge; in the search REF/2
Aup one ref zero divp_d armed NULL pfd
.model pfd d_dff clk_delay={tset} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
Ahalf one ref zero rst_n_b half NULL tff
.model tff d_tff clk_delay={tset} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
Arstb rst_n rst_n_b inv
.model inv d_inverter rise_delay=1p fall_delay=1p
Apu one pu
.model pu d_pullup
Apd zero pd
.model pd d_pulldown
Aup_a [armed half] [armed_a half_a] dac1
Bup up 0 V = {kup}*v(vregu)*(v(search)*v(half_a) + (1 - v(search))*v(armed_a)*(1 - v(divp)))

* filter: the lpf cell, with the tank's capacitance at VCTRL and vwin's input
Xlpf up vctrl 0 lpf
Cvar vctrl 0 {cvar}

* window comparator: VCTRL against lo_frac and hi_frac of VREG
Blo lo 0 V = 0.5*(1 - tanh((v(vctrl) - {lo_frac}*v(vregu))/1m))
Bhi hi 0 V = 0.5*(1 + tanh((v(vctrl) - {hi_frac}*v(vregu))/1m))
Awin [lo hi] [lo_d hi_d] adc1

* control logic: deslo_ctrl with the divider's count (Verilator)
Actrl [ref rst_n we a1 a0 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ lo_d hi_d mmd_d divp_d s2_d s1_d s0_d]
+ [c2 c1 c0 b3_d b2_d b1_d b0_d search_d gate_d en_ldo_d en_bias_d lock_d
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] ctrl
* (its outputs 1 ps after its inputs: a longer delay swallows outputs when inputs come
* faster than it, as the modulator's extra clocks do)
.model ctrl d_cosim simulation="./deslo_ctrl_cosim.so" delay=1p

.model dac1 dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p
* the enables stand high until the logic's first output (the runs from reset start VREG at 0)
.model dacen dac_bridge out_low=0 out_high=1 out_undef=1 t_rise=10p t_fall=10p
.model adc1 adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
