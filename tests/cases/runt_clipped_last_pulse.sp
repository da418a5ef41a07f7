measure_runt: eight pulses of 6 ns every 62 ns, the record ending inside the eighth, so seven are judged
* expect pulses      7     0
* expect runt_pulses 0     0
* expect high_ref    6e-9  1e-11
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 100n 1n 1n 5n 62n 8)
rclk clk 0 1k
.tran 0.05n 537n 0 0.2n
.control
run
let window_start = 50e-9
.endc
.include ../../benches/measure_runt.inc
.end
