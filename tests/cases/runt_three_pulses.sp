measure_runt: only three pulses after window_start, too few to set the locked times, so the measure must fail
* expect failure
* expect absent runt_pulses
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 100n 1n 1n 5n 62n 3)
rclk clk 0 1k
.tran 0.05n 700n 0 0.2n
.control
run
let window_start = 50e-9
.endc
.include ../../benches/measure_runt.inc
.end
