measure_slip: CLK_READY never falls after the slip, so ngspice must report the failed measure
* expect failure
* expect absent slip_fall_ns
vdd   vdd       0 1.8
vrdy  clk_ready 0 1.8
vrun  run       0 1.8
vgate gate      0 1.8
vctl  vctrl     0 0.8
vc1   c1        0 pulse(0 1.8 100n 0.2n 0.2n 6n 62.5n 30)
bclk  clk       0 v = v(c1)
.tran 0.05n 2.5u 0 0.2n
.control
run
let slip_vctrl  = v(vctrl)
let slip_run    = v(run)
let slip_gate   = v(gate)
let slip_edge   = 1000.5e-9
let slip_back   = 1250.5e-9
let slip_end    = 2400e-9
let mean_period = 62.5e-9
.endc
.include ../../benches/measure_slip.inc
.end
