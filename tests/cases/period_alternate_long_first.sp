measure_period: periods of 62 and 63 ns alternating, long one first
* expect freq_mhz          16       0.0001
* expect period_spread_pct 1.6      0.001
vdd vdd 0 1.8
va clk mid pulse(0 1.8 10n 0.2n 0.2n 5n 125n)
vb mid 0   pulse(0 1.8 73n 0.2n 0.2n 5n 125n)
rclk clk 0 1k
.tran 0.05n 6u 0 0.2n
.control
run
let window_start = 0.5e-6
.endc
.include ../../benches/measure_period.inc
.end
