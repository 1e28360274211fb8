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

Probed node by node (second round; a copy of the bench writing every
stage's node over 40 ns at this crossing, the cell as committed):
- the input inverter is not the weak point: ip swings 0.15-1.00 V;
- stage 2 swings 0.0-0.9 V or 0.3-1.15 V, stage 3 -0.03-0.5 V or
  0.2-1.19 V, flipping between the two every ~16 ns, with the
  corrector's node mp moving 0.566-0.595 V in step: a limit cycle;
- with the duty corrector taken out, the flips stop, but stage 2 swings
  only 0.20-0.92 V, stage 3 0.31-1.16 V and FAR 0.01-0.40 V: stage 3
  (12/28 um) cannot swing the driver's gates (26/64 um) at 1.14 V with
  thresholds of 0.52-0.54 V (about 1 uA/um at 0.52 V, against 0.41 V at
  tt), and the corrector, seeing OUT stuck, throws the chain from one
  stuck state to the other.

Tried: stage 2 at 5/10 um and stage 3 at 16/36 um: no clock at 3.41 and
3.54 GHz nor at VDD +-20 mV.

Fix: not made; the cell keeps the 3 um / 6 um input. The stage before the
driver needs to swing the driver's gates at 1.14 V and -40 C, which at the
present driver means a wider stage 3 and stage 2 together (more current at
ff), or a smaller driver; the corrector's gain must also be bounded when
the chain is stuck (it turns a slow stage into a limit cycle).
