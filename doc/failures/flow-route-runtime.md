# flow: detailed routing alone outlasts the flow's 20-minute budget

**Seen.** The first full runs of the flow (build/flow, tree of commit 9816f09 and after, flow/
uncommitted, two threads, the machine otherwise lightly loaded): deslo_ctrl synthesised to
9,193 cells with ABC's speed script (701 flip-flops, 119,000 um2); the first detailed-routing
iteration took 9.5 min and left 3,478 violations, the second about 6 min more; global routing
took 3.4 min, most of it setup repair that could not close (doc/failures/flow-setup-rtl-depth.md),
and with repair over every failing endpoint it ran past 10 min. The whole flow was on course
for 40-60 minutes against 20.

**Cause.** The router's cost on this platform grows with the cells: pin access took 2-3 min
(twice: once in global routing, once in detailed routing) and each full iteration about
0.1 CPU-second a cell; the block is 8,800-9,200 cells, 57 % of them the band table and 25 % the
band search. A run of the band search alone (2,206 instances) routed clean in 6 min, its
violations 555, 266, 210, 5, 0 over five iterations.

**Tried.**

1. Setup repair on the worst 5 % of failing endpoints and no last gasp (TNS_END_PERCENT 5,
   SKIP_LAST_GASP): global routing 3.4 -> 2.1-4.3 min (kept).
2. ABC's area script: 9,193 -> 8,798 cells, 119,000 -> 103,500 um2 (kept); the worst setup
   slack moved by 0.1 ns. Core utilisation 45 -> 55 %: the first iteration still 9.8 min with
   2,940 violations, then 1,611 and 1,600 (8-10 min each).
3. One site of padding each side of every cell (placement): pin access 2.3 min -> 21 s, but the
   first iteration 11 min with 4,045 violations and the second 8.6 min with 1,904 (not kept).

The tracks on the cells' grid (0.48/0.42 um) are in all of these: with the platform's own
tracks, a run of the platform's small gcd example was still in the router's pin access when the
same run on the cells' grid had finished routing (3.3 min, one thread).

**Fix.** None within the flow on two threads: the cell count is the RTL's. The flow's measured
run time is in doc/flow.md; the bench's time limit and the cores it gets are the lead's, and a
smaller band table (fewer slots, or the interpolation done serially) is the RTL's way down.
