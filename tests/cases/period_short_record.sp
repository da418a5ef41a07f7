measure_period: fewer than 80 periods after the window start, so the measure must fail
* expect failure
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 10n 0.2n 0.2n 5n 62.5n)
rclk clk 0 1k
.tran 0.05n 3u 0 0.2n
.control
run
let window_start = 0.5e-6
.endc
.include ../../benches/measure_period.inc
.end
