measure_settle: a 3% excursion that ends at 233.3 ns, then a 20% overshoot that ends at 615 ns
* expect settle_ns    615      0.2
vsig sig 0 pwl(0 0 100n 1 200n 1 220n 1.03 240n 1 500n 1 520n 1.2 620n 1 1u 1)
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
