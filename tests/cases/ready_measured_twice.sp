measure_ready: measured from t_from = 0, then again past the second EN edge, where CLK_READY never rises, so the second must fail and leave the first figures last
* expect failure
* expect ready_cycles 7.2        0.00001
* expect t_ready      2000.5e-9  1e-12
vdd   vdd   0 1.8
ven   en    0 pwl(0 0 200n 0 201n 1.8 3000n 1.8 3001n 0 4000n 0 4001n 1.8)
vrdy  clk_ready 0 pwl(0 0 2000n 0 2001n 1.8 3000n 1.8 3001n 0)
ren   en    0 1k
rrdy  clk_ready 0 1k
.tran 0.1n 7u 0 1n
.control
run
let t_from = 0
.endc
.include ../../benches/measure_ready.inc
.control
let t_from = 3.5e-6
.endc
.include ../../benches/measure_ready.inc
.end
