measure_ready: 1.5 V supply, EN crosses half at 200.5 ns and CLK_READY, rising in 10 ns, at 2005 ns, so 7.218 cycles
* expect ready_cycles 7.218      0.00001
* expect t_ready      2005e-9    1e-12
vdd   vdd   0 1.5
ven   en    0 pwl(0 0 200n 0 201n 1.5)
vrdy  clk_ready 0 pwl(0 0 2000n 0 2010n 1.5)
ren   en    0 1k
rrdy  clk_ready 0 1k
.tran 0.1n 3u 0 1n
.control
run
let t_from = 0
.endc
.include ../../benches/measure_ready.inc
.end
