# outbuf: no clock at FAR with slow devices at -40 C

Seen: benches/outbuf.sp at the crossing of slow devices and -40 C
(`python3 benches/spice.py benches/outbuf.sp --corner ss --temp -40`, VDD
1.14 V): toggles_ok 0 at 3.41 and 3.54 GHz and at VDD +-20 mV. The three
corners (tt, ss at 125 C, ff) and the other crossings toggle.

Cause (from the same kind of fault as outbuf-ss-chain-stall.md, not yet
probed node by node at this crossing): the self-biased input inverter sits at
its trip point, near VDD/2 = 0.57 V, which is at or below the threshold of
both its devices with slow devices at -40 C; from +-0.3 V at its gate it has
too little gain at 3.4 GHz for the DC-coupled chain after it.

Fix: not made. The cml_div2 converter met the same fault and was mended with a
first inverter twice as wide (cml_div2-cold-slow-converter.md); here that
adds about 4-5 fF more on each tank side and current past the 3 mA that the
buffer already misses at ff.
