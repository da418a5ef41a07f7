measure_period: CLK never toggles, so the measure must fail
* expect failure
vdd vdd 0 1.8
vclk clk 0 0
rclk clk 0 1k
.tran 0.05n 2u 0 0.2n
.control
run
let window_start = 0.5e-6
.endc
.include ../../benches/measure_period.inc
.end
