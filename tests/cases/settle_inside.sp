measure_settle: a ripple of 0.5% that never leaves the 1% band shows no settling, so the measure must fail
* expect failure
vsig sig 0 pwl(0 1 100n 1.005 200n 0.995 300n 1.005 400n 1 1u 1)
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
