measure_settle: a reference that collapses to zero after 100 ns has no band to settle in, so the measure must fail
* expect failure
vsig sig 0 pwl(0 1 100n 1 200n 0 1u 0)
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
