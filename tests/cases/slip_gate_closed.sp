measure_slip: the gate closes 20 ns after the slip and opens again at 3050 ns, later periods 63 ns against 62.5
* expect slip_fall_ns      10.0    0.001
* expect slip_ready_cycles 3.0     0.00001
* expect slip_step_mv      1.2     0.001
* expect slip_period_pct   0.8     0.001
* expect slip_periods      9       0
vdd   vdd       0 1.8
vrdy  clk_ready 0 pwl(0 1.8 1010n 1.8 1011n 0 3000n 0 3001n 1.8)
vrun  run       0 pwl(0 1.8 1012n 1.8 1013n 0 2500n 0 2501n 1.8)
vgate gate      0 pwl(0 1.8 1020n 1.8 1021n 0 3050n 0 3051n 1.8)
vctl  vctrl     0 pwl(0 0.8 2000n 0.8 2001n 0.8012)
* locked pulses to 975 ns, one pulse while the gate is closed, then 63 ns periods
vc1   c1        0 pulse(0 1.8 100n 0.2n 0.2n 6n 62.5n 15)
vc2   c2        0 pulse(0 1.8 1035n 0.2n 0.2n 6n 62.5n 1)
vc3   c3        0 pulse(0 1.8 3100n 0.2n 0.2n 6n 63n 10)
bclk  clk       0 v = v(c1) + v(c2) + v(c3)
.tran 0.05n 4u 0 0.2n
.control
run
let slip_vctrl  = v(vctrl)
let slip_run    = v(run)
let slip_gate   = v(gate)
let slip_edge   = 1000.5e-9
let slip_back   = 2250.5e-9
let slip_end    = 4000e-9
let mean_period = 62.5e-9
.endc
.include ../../benches/measure_slip.inc
.end
