# flow: setup slack at the slow corner short by about 2 ns

**Seen.** The first runs of flow/run.py's flow (ORFS on ihp-sg13g2, tree of commit 9816f09 with
flow/ uncommitted): after the clock tree, at the slow corner (1.08 V, 125 C, 5 % derate,
0.2 ns setup uncertainty) the worst clk_ref path missed by 2.04 ns and repair_timing stopped
("Unable to repair all setup violations"); after global routing it read -2.8 ns. The failing
endpoints are all in the REF domain's arithmetic:

- u_table.r (bandtable, state LINE): from pi, the six-way choice of q_s[pi], the 20-bit
  difference dqw, the signed 20 x 6 product dqw * dc, its magnitude doubled, into r; about 35
  cells, 8.3 ns from the clock edge against 6.4 ns;
- u_table.neg, the sign of the same product;
- u_table.x2 (state SQ): the word's x (fcw + 32, then 11264 plus its top bits), the bit of x that
  dstep picks, and the 28-bit sum into x2;
- u_search.code (bandsearch).

The divider domain (4.2 ns) and both crossings keep 0.8-1.7 ns.

**Cause.** The RTL computes each of these in one REF cycle; at the slow corner the kit's cells
take 0.15-0.4 ns each, and no mapping or sizing shortens a 20 x 6 multiply behind a six-way
choice and a subtraction to 6.4 ns. The paths are single-cycle: pi and ri are set in SEG and
read in LINE on the next edge, so no multicycle exception is true.

**Tried in the flow** (worst setup slack after placement, ideal clocks, slow corner):

1. ABC mapped against the slow corner's Liberty instead of the typical one: -2.50 -> -2.21 ns.
2. ABC's delay target 2.5 ns instead of the divider domain's 4.2 ns: -2.21 ns, no change.
3. The flow's arithmetic alternatives (SWAP_ARITH_OPERATORS with OPENROAD_HIERARCHICAL: Booth
   multiplier, Han-Carlson and Kogge-Stone adders swapped in by repair): -2.29 ns, 14 % more area.

Attempt 1 is kept; 2 and 3 are not. The full run's figure is in doc/flow.md.

**Fix (not the flow's).** The RTL's: give LINE's product its own cycle (register dqw and dc, or
the product, before r) or form it by shift and add over cycles as SQ and DIV already do, and
likewise split SQ's word arithmetic from its sum and bandsearch's code path. Until then
flow.setup_slack_ns stays negative. No limit or constraint was eased: the period, the derate
and the uncertainty are as flow/constraint.sdc gives them.
