measure_ready: EN stays low while CLK_READY rises, so the measure must fail
* expect failure
* expect absent ready_cycles
* expect absent t_ready
vdd   vdd   0 1.8
ven   en    0 0
vrdy  clk_ready 0 pwl(0 0 2000n 0 2001n 1.8)
ren   en    0 1k
rrdy  clk_ready 0 1k
.tran 0.1n 3u 0 1n
.control
run
let t_from = 0
.endc
.include ../../benches/measure_ready.inc
.end
