bench_rc: RC step for the raw-file reader's case (the test runs it in a scratch folder)
V1 in 0 pwl(0 0 1p 1)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
tran 10n 3u 0 10n
write bench_rc.raw v(out) v(in)
.endc
.end
