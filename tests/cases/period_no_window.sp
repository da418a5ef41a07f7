measure_period: window_start is never set, so the measure must fail
* expect failure
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 10n 0.2n 0.2n 5n 62.5n)
rclk clk 0 1k
.tran 0.05n 6u 0 0.2n
.control
run
.endc
.include ../../benches/measure_period.inc
.end
