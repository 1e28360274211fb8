# loop bench: no DC point for the whole loop at ff

Seen: signoff's bench loop at ff in `make test` (benches/deslo.py loop at
ff, FCW 0.58): the block benches, the fit, the point runs and the
behavioural settle run (lock band chosen, VCTRL 0.614 V), then the first
transistor run ("load": VREG an ideal source, 16 ns) stops: its operating
point ends in NaN ("trouble with xdut.xbias.xqa ... pnpmpa"), so no
transistor cycle runs and the row lock gets no value at ff.

Cause: not found yet. The run starts from the .nodeset that the bench
builds from the loop's two halves solved alone; at ff (-40 C) that start,
or the bias core's second state (the note on the bias core latched with PG near VSS), is suspect. Not
yet run: the halves' own points at ff against the whole deck's.

Fix: the loop bench no longer solves the whole loop's DC point: it starts
from initial conditions (the note on the loop's start without an operating
point), and the only operating point it solves is the bias and regulator's
alone at the loop's load (benches/loop_supply.sp), as the regulator's bench
does. At ff that point was found (VREG 1.0128 V at the loop's 3.93 mA, bias
and regulator as committed at 87cf8ea) and the transistor run went through
its twenty cycles (`python3 benches/deslo.py loop --corner ff --fcw 0.58`);
its lock row then failed for another reason (the note on the ff run started
off lock).
