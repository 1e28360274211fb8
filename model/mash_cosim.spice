* mash_cosim - the modulator (rtl/mash111.sv) through d_cosim and icarus (ivlng)
* the compiled model is named relative to the run folder (ngspice lowercases .model strings);
* the bench runner copies build/cosim/mash_cosim.vvp there (make cosim builds it)

.model mash_cosim_vvp d_cosim simulation="ivlng" delay=0.1n sim_args=["mash_cosim.vvp"]

.subckt mash_cosim CLK RSTN C0 C1 C2 params: fcw=38011
* The word's bits as constant levels (bit i = floor(fcw / 2^i) mod 2), 0/1.2 V
VF15 f15 0 {1.2*(floor(fcw/32768) - 2*floor(fcw/65536))}
VF14 f14 0 {1.2*(floor(fcw/16384) - 2*floor(fcw/32768))}
VF13 f13 0 {1.2*(floor(fcw/8192)  - 2*floor(fcw/16384))}
VF12 f12 0 {1.2*(floor(fcw/4096)  - 2*floor(fcw/8192))}
VF11 f11 0 {1.2*(floor(fcw/2048)  - 2*floor(fcw/4096))}
VF10 f10 0 {1.2*(floor(fcw/1024)  - 2*floor(fcw/2048))}
VF9  f9  0 {1.2*(floor(fcw/512)   - 2*floor(fcw/1024))}
VF8  f8  0 {1.2*(floor(fcw/256)   - 2*floor(fcw/512))}
VF7  f7  0 {1.2*(floor(fcw/128)   - 2*floor(fcw/256))}
VF6  f6  0 {1.2*(floor(fcw/64)    - 2*floor(fcw/128))}
VF5  f5  0 {1.2*(floor(fcw/32)    - 2*floor(fcw/64))}
VF4  f4  0 {1.2*(floor(fcw/16)    - 2*floor(fcw/32))}
VF3  f3  0 {1.2*(floor(fcw/8)     - 2*floor(fcw/16))}
VF2  f2  0 {1.2*(floor(fcw/4)     - 2*floor(fcw/8))}
VF1  f1  0 {1.2*(floor(fcw/2)     - 2*floor(fcw/4))}
VF0  f0  0 {1.2*(fcw              - 2*floor(fcw/2))}
* Later word write: none in this cut
VLD ld 0 0
* Analog in at 0.6 V, 1 ps (the XSPICE default would be 1 ns)
Ain [CLK RSTN ld f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+   [dclk drstn dld d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] mash_adc
.model mash_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
* The modulator: one input vector {clk, rst_n, ld, fcw[15:0]}, one output c[2:0]
* (MSB first); its model mash_cosim_vvp is above, outside the subcircuit
Amash [dclk drstn dld d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+     [dc2 dc1 dc0] mash_cosim_vvp
* Analog out 0..1.2 V, 30 ps edges. Before the first digital event (as in the DC
* operating point) the outputs stand at the reset value c = 3 (011): a mid-rail
* 0.6 V there left mod_reg's inputs in their high-gain region and the whole loop's
* DC solve failed, and a 0 (modulus 8) made the divider's first periods depend on
* when the first REF edge came.
Aout01 [dc1 dc0] [C1 C0] mash_dac1
Aout2 [dc2] [C2] mash_dac0
.model mash_dac1 dac_bridge out_low=0 out_high=1.2 out_undef=1.2 t_rise=30p t_fall=30p
.model mash_dac0 dac_bridge out_low=0 out_high=1.2 out_undef=0 t_rise=30p t_fall=30p
.ends mash_cosim
