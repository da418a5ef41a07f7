measure_ready: CLK_READY pulses high between t_from and EN's second rise, which must not count, and rises for good at 5.6 us, so 6.4 cycles
* expect ready_cycles 6.4        0.00001
* expect t_ready      5600.5e-9  1e-12
vdd   vdd   0 1.8
ven   en    0 pwl(0 0 200n 0 201n 1.8 3000n 1.8 3001n 0 4000n 0 4001n 1.8)
vrdy  clk_ready 0 pwl(0 0 2000n 0 2001n 1.8 3000n 1.8 3001n 0 3700n 0 3701n 1.8 3800n 1.8 3801n 0 5600n 0 5601n 1.8)
ren   en    0 1k
rrdy  clk_ready 0 1k
.tran 0.1n 7u 0 1n
.control
run
let t_from = 3.5e-6
.endc
.include ../../benches/measure_ready.inc
.end
