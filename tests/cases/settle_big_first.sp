measure_settle: a 20% overshoot that ends at 195 ns, then a 3% excursion that ends at 533.3 ns
* expect settle_ns    533.333  0.2
vsig sig 0 pwl(0 0 99n 0 100n 1.2 200n 1 500n 1 520n 1.03 540n 1 1u 1)
rsig sig 0 1k
.tran 0.1n 1u 0 1n
.control
run
let settle_signal    = v(sig)
let settle_tolerance = 0.01
.endc
.include ../../benches/measure_settle.inc
.control
let settle_ns = 1e9*settle_time
print settle_ns
.endc
.end
