measure_settle: the same step towards -5, so a sign slip in the band shows
* expect settle_ns    192.103  0.5
* expect settle_final -5       1e-6
bsig sig 0 v = -5*(1 - exp(-(time - 100n)/20n))*u(time - 100n)
rsig sig 0 1k
.tran 0.05n 1u 0 0.2n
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
