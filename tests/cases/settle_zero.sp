measure_settle: a reference that never starts ends at zero, so the measure must fail
* expect failure
vsig sig 0 0
rsig sig 0 1k
.tran 0.1n 500n 0 1n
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
