loop_model: the behavioural loop, the filter on the kit's devices
* oscillator: phase integrated from the cubic f(vctrl) fitted to the loaded tank
* divider: edge k when the phase reaches the threshold S_k = k N + X_k (the moduli sent)
* detector: the pfd bench's line, UP at pb volts from REF until a/b of T after the divider edge
* thresholds (pwl at REF's edges) and the filter's start come from loop_model_stim.spice
.param vreg=1.0
.param cvctrl=300f
.param c0=3.3e9
.param c1=1e8
.param c2=0
.param c3=0
.param fout=3.474e9
.param pb=1.0
.param woff=0.1
.param phx0=0
.param vinit=0.5
.param tstop=100n
.param tstep=5.2p
.csparam tstop={tstop}
.csparam tstep={tstep}
Xlpf up vctrl 0 lpf
Cvco vctrl 0 {cvctrl}            ; the tank's capacitance at vctrl, from osc_point
Bphx 0 phx I = 1e-9*(c0 + c1*v(vctrl) + c2*v(vctrl)^2 + c3*v(vctrl)^3 - fout)
Cphx phx 0 1e-9
Bu u 0 V = fout*time + v(phx) - v(thr)
Bdiv div 0 V = vreg*0.5*(1+tanh(v(u)/0.03))
Bup up 0 V = pb*0.5*(1-tanh((v(u)-woff)/0.03))
.include loop_model_stim.spice
.ic v(vctrl)={vinit} v(phx)={phx0}
.option method=trap
.control
set num_threads=1
save v(phx) v(u) v(vctrl) v(up) all
tran $&tstep $&tstop 0 $&tstep
write loop_model.raw
echo "model_done = 1"
.endc
.end
