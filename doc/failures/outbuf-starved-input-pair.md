# outbuf: input pair starved by a shared IB2 footer

Seen: benches/outbuf.sp at tt (3.41 and 3.54 GHz, 0.35 V peak), first cut:
OUT toggled at a fraction of the input rate, duty at FAR 44 % and 96 %,
1.6 ns "edges", 0.8 mA.

Cause: the two self-biased input inverters shared an NMOS footer set to
10 x IB2 = 200 uA. Each input inverter needs about C V f = 30 fF x 1.2 V x
3.5 GHz = 126 uA to swing its output, so the pair was starved, while the weak
cross-coupled pair on its outputs (not behind the footer) won and latched.

Fix: no footer; the input inverters go to VSS and the cross-coupled pair was
removed (only the TP side drives the chain; the TN side is an equal dummy).
IB2 now biases the duty-cycle corrector (see outbuf-duty-corrector.md).
