measure_period: 1.5 V supply, every fourth edge rising in 4 ns, which moves its half-supply crossing by 1.9 ns
* expect freq_mhz          16       0.0001
* expect period_spread_pct 6.08     0.001
vdd vdd 0 1.5
va clk m1  pulse(0 1.5 10n     0.2n 0.2n 5n 250n)
vb m1  m2  pulse(0 1.5 72.5n   0.2n 0.2n 5n 250n)
vc m2  m3  pulse(0 1.5 135n    0.2n 0.2n 5n 250n)
vd m3  0   pulse(0 1.5 197.5n  4n   0.2n 5n 250n)
rclk clk 0 1k
.tran 0.05n 6u 0 0.2n
.control
run
let window_start = 0.5e-6
.endc
.include ../../benches/measure_period.inc
.end
