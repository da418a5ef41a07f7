measure_runt: the fifth pulse is 2 ns high and the gap after it 15 ns, two runts
* expect pulses      7      0
* expect runt_pulses 2      0
* expect high_ref    6e-9   1e-11
* expect low_ref     56e-9  1e-11
vdd vdd 0 1.8
vclk clk 0 pwl(0 0 100n 0 101n 1.8 106n 1.8 107n 0 162n 0 163n 1.8 168n 1.8 169n 0 224n 0 225n 1.8 230n 1.8 231n 0 286n 0 287n 1.8 292n 1.8 293n 0 348n 0 349n 1.8 350n 1.8 351n 0 365n 0 366n 1.8 371n 1.8 372n 0 427n 0 428n 1.8 433n 1.8 434n 0)
rclk clk 0 1k
.tran 0.05n 500n 0 0.2n
.control
run
let window_start = 50e-9
.endc
.include ../../benches/measure_runt.inc
.end
