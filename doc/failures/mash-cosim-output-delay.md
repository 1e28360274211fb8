# mash: co-simulated modulus code 1 ns late

**Seen.** First d_cosim run of rtl/mash111.sv (deck in build/run/logic/t1, no kit, REF 150 MHz):
C changed 1.1 ns after the REF edge, not the intended 0.1 ns (a d_buffer of 100 ps sat between
d_cosim and the dac_bridge).

**Cause.** d_cosim has its own `delay` parameter, the output delay of the co-simulated block,
and like the XSPICE gates it defaults to 1 ns. Inside the loop 1 ns is 15 % of the REF period
and would move the modulus hand-off that mod_reg rank 1 is designed around.

**Fix.** The model line sets `delay=0.1n` on d_cosim and the d_buffers are gone; adc_bridge
delays are set to 1 ps. tests/test_mash111.py::test_cosim_mean_of_c measures REF (0.6 V) to C
(0.6 V): 118.5 ps at tt (1 ps + 100 ps + half of the 30 ps edge + step).
