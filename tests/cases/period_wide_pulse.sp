measure_period: 62.5 ns periods with every fourth pulse 20 ns wide, so only falling edges would show a spread
* expect freq_mhz          16       0.0001
* expect period_spread_pct 0        0.001
vdd vdd 0 1.8
va clk m1  pulse(0 1.8 10n     0.2n 0.2n 5n  250n)
vb m1  m2  pulse(0 1.8 72.5n   0.2n 0.2n 5n  250n)
vc m2  m3  pulse(0 1.8 135n    0.2n 0.2n 5n  250n)
vd m3  0   pulse(0 1.8 197.5n  0.2n 0.2n 20n 250n)
rclk clk 0 1k
.tran 0.05n 6u 0 0.2n
.control
run
let window_start = 0.5e-6
.endc
.include ../../benches/measure_period.inc
.end
