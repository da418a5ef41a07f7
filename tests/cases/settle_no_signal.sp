measure_settle: the deck names no signal, so the measure must fail
* expect failure
vsig sig 0 pwl(0 0 100n 1 1u 1)
rsig sig 0 1k
.tran 0.1n 1u 0 1n
.control
run
let settle_tolerance = 0.01
.endc
.include ../../benches/measure_settle.inc
.control
let settle_ns = 1e9*settle_time
print settle_ns
.endc
.end
