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

Tried: the input inverter 4 um / 8 um with a 9 um x 9 um coupling MIM, as the
cml_div2 converter was mended (cml_div2-cold-slow-converter.md): still no
full swing at 3.41 and 3.54 GHz nor at VDD -20 mV (toggles only at +20 mV).

Fix: not made; the cell keeps the 3 um / 6 um input. The chain after the
input inverter needs the same look as at ss 125 C, node by node.
