measure_slip: the gate stays open over the slip, so a 55 ns period is delivered, 12 % short of 62.5
* expect slip_fall_ns      10.0    0.001
* expect slip_period_pct   12.0    0.001
* expect slip_periods      1       0
vdd   vdd       0 1.8
vrdy  clk_ready 0 pwl(0 1.8 1010n 1.8 1011n 0 3000n 0 3001n 1.8)
vrun  run       0 pwl(0 1.8 1012n 1.8 1013n 0 2500n 0 2501n 1.8)
vgate gate      0 pwl(0 1.8 1100n 1.8 1101n 0)
vctl  vctrl     0 0.8
vc1   c1        0 pulse(0 1.8 100n 0.2n 0.2n 6n 62.5n 15)
vc2   c2        0 pulse(0 1.8 1030n 0.2n 0.2n 6n 62.5n 1)
bclk  clk       0 v = v(c1) + v(c2)
.tran 0.05n 3.5u 0 0.2n
.control
run
let slip_vctrl  = v(vctrl)
let slip_run    = v(run)
let slip_gate   = v(gate)
let slip_edge   = 1000.5e-9
let slip_back   = 2250.5e-9
let slip_end    = 3400e-9
let mean_period = 62.5e-9
.endc
.include ../../benches/measure_slip.inc
.end
