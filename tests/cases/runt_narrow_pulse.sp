measure_runt: the fifth of six pulses is 2 ns high, a runt
* expect pulses      6     0
* expect runt_pulses 1     0
vdd vdd 0 1.8
vclk clk 0 pwl(0 0 100n 0 101n 1.8 106n 1.8 107n 0 162n 0 163n 1.8 168n 1.8 169n 0 224n 0 225n 1.8 230n 1.8 231n 0 286n 0 287n 1.8 292n 1.8 293n 0 348n 0 349n 1.8 350n 1.8 351n 0 410n 0 411n 1.8 416n 1.8 417n 0)
rclk clk 0 1k
.tran 0.05n 500n 0 0.2n
.control
run
let window_start = 50e-9
.endc
.include ../../benches/measure_runt.inc
.end
