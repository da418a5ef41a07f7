measure_settle: slow linear approach, 0.99 reached at 1000 ns
* expect settle_ns    1000     0.5
* expect settle_final 1        1e-6
vsig sig 0 pwl(0 0 99n 0 100n 0.9 1100n 1 2u 1)
rsig sig 0 1k
.tran 0.1n 2u 0 1n
.control
run
let settle_signal    = v(sig)
let settle_tolerance = 0.01
.endc
.include ../../benches/measure_settle.inc
.control
let settle_ns = 1e9*settle_time
print settle_ns settle_final
.endc
.end
