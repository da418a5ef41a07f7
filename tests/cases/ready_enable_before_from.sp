measure_ready: EN rises at 200 ns only, before t_from at 1 us, so the measure must fail
* expect failure
* expect absent ready_cycles
* expect absent t_ready
vdd   vdd   0 1.8
ven   en    0 pwl(0 0 200n 0 201n 1.8)
vrdy  clk_ready 0 pwl(0 0 2000n 0 2001n 1.8)
ren   en    0 1k
rrdy  clk_ready 0 1k
.tran 0.1n 3u 0 1n
.control
run
let t_from = 1e-6
.endc
.include ../../benches/measure_ready.inc
.end
