measure_period: 32 MHz, twice the frequency
* expect freq_mhz          32       0.0001
* expect freq_error_pct    100      0.001
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 10n 0.2n 0.2n 5n 31.25n)
rclk clk 0 1k
.tran 0.05n 4u 0 0.2n
.control
run
let window_start = 0.5e-6
.endc
.include ../../benches/measure_period.inc
.end
