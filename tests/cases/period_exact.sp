measure_period: 16 MHz exactly
* expect freq_error_pct    0        0.001
* expect period_spread_pct 0        0.001
* expect freq_mhz          16       0.0001
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 10n 0.2n 0.2n 5n 62.5n)
rclk clk 0 1k
.tran 0.05n 6u 0 0.2n
.control
run
let window_start = 0.5e-6
.endc
.include ../../benches/measure_period.inc
.end
