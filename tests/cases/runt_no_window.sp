measure_runt: window_start is never set, so the measure must fail
* expect failure
* expect absent runt_pulses
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 100n 1n 1n 5n 62n 8)
rclk clk 0 1k
.tran 0.05n 700n 0 0.2n
.control
run
.endc
.include ../../benches/measure_runt.inc
.end
