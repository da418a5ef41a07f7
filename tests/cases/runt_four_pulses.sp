measure_runt: exactly four whole pulses, the fewest that set the locked times
* expect pulses      4      0
* expect runt_pulses 0      0
* expect low_ref     56e-9  1e-11
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 100n 1n 1n 5n 62n 4)
rclk clk 0 1k
.tran 0.05n 700n 0 0.2n
.control
run
let window_start = 50e-9
.endc
.include ../../benches/measure_runt.inc
.end
