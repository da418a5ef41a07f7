measure_ready: CLK_READY rises after the first EN edge only, not after the one past t_from, so the measure must fail
* expect failure
* expect absent ready_cycles
* expect absent t_ready
vdd   vdd   0 1.8
ven   en    0 pwl(0 0 200n 0 201n 1.8 3000n 1.8 3001n 0 4000n 0 4001n 1.8)
vrdy  clk_ready 0 pwl(0 0 2000n 0 2001n 1.8 3000n 1.8 3001n 0)
ren   en    0 1k
rrdy  clk_ready 0 1k
.tran 0.1n 7u 0 1n
.control
run
let t_from = 3.5e-6
.endc
.include ../../benches/measure_ready.inc
.end
