measure_period: 64 ns period, 2.34375% below 16 MHz
* expect freq_error_pct    2.34375  0.001
* expect freq_mhz          15.625   0.0001
* expect period_spread_pct 0        0.001
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 10n 0.2n 0.2n 5n 64n)
rclk clk 0 1k
.tran 0.05n 6u 0 0.2n
.control
run
let window_start = 0.5e-6
.endc
.include ../../benches/measure_period.inc
.end
