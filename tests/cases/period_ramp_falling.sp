measure_period: periods of 63.25, 62.75, 62.25 and 61.75 ns repeating, steps of -0.5 ns and one of +1.5 ns
* expect freq_mhz          16       0.0001
* expect freq_error_pct    0        0.001
* expect period_spread_pct 2.4      0.001
vdd vdd 0 1.8
va clk m1  pulse(0 1.8 10n     0.2n 0.2n 5n 250n)
vb m1  m2  pulse(0 1.8 73.25n  0.2n 0.2n 5n 250n)
vc m2  m3  pulse(0 1.8 136n    0.2n 0.2n 5n 250n)
vd m3  0   pulse(0 1.8 198.25n 0.2n 0.2n 5n 250n)
rclk clk 0 1k
.tran 0.05n 6u 0 0.2n
.control
run
let window_start = 0.5e-6
.endc
.include ../../benches/measure_period.inc
.end
