measure_runt: CLK never toggles, so there is no locked pulse to compare with and the measure must fail
* expect failure
vdd vdd 0 1.8
vclk clk 0 0
rclk clk 0 1k
.tran 0.05n 500n 0 0.2n
.control
run
let window_start = 50e-9
.endc
.include ../../benches/measure_runt.inc
.end
