* ----------------------------------------------------------------------------
* div4.spice    divide-by-four feedback divider
* ----------------------------------------------------------------------------

.subckt dubramp_div4 VDD VSS OSC RUN FB

* ---------------------------------------------------------------- clock gate
* RUN gates the clock, so OSC moves nothing while the divider is held
xcg    VDD VSS OSC    RUN    clockn  dubramp_div4_nand2
* 0.84/1.68 for four flop clock inputs
xck    VDD VSS clockn clock  dubramp_div4_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- Johnson counter
* Both flops are set while RUN is low. From state 11 FB stays high on the
* first OSC edge, falls on the second and rises again on the fourth.
xf1    VDD VSS fbqn   clock  RUN VDD q1  q1n  dubramp_div4_dff
xf2    VDD VSS q1     clock  RUN VDD fbq fbqn dubramp_div4_dff

* ---------------------------------------------------------------- output
* 0.84/1.68 for the detector's flop, its window driver and 5 fF of wire
xout   VDD VSS fbqn   FB     dubramp_div4_inv wn=0.84 wp=1.68

.ends dubramp_div4

* ---------------------------------------------------------------- gates
* PMOS devices are drawn at L = 0.25 because at L = 0.15 a pfet_01v8 leaks
* about 6 nA/um at 85 C, which would use up the sleep budget.

* minimum NMOS and a PMOS twice as wide by default
.subckt dubramp_div4_inv VDD VSS A Y wn=0.42 wp=0.84 nlength=0.15 plength=0.25
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={nlength} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={plength} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_div4_inv

* two NMOS in series, so 0.64 wide; A is the input next to the output
.subckt dubramp_div4_nand2 VDD VSS A B Y wn=0.64 wp=0.84
xna Y   A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y   A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y   B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_div4_nand2

* three NMOS in series, so they are wider than an inverter's
.subckt dubramp_div4_nand3 VDD VSS A B C Y wn=0.84 wp=0.84
xna Y    A mid1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 C VSS  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y    A VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y    B VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y    C VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_div4_nand3

* ---------------------------------------------------------------- flip-flop
* Six-NAND edge-triggered flop on the rising CK edge, asynchronous set (SN)
* and clear (RN), both active low. s4 is the input next to s3's output: with
* D high and s4 low, a rising CK would otherwise share s3's charge with the
* discharged stack and flip the s3-s4 latch, so the edge was lost in the loop.
.subckt dubramp_div4_dff VDD VSS D CK SN RN Q QN
xs1 VDD VSS SN s4 s2 s1 dubramp_div4_nand3
xs2 VDD VSS s1 CK RN s2 dubramp_div4_nand3
xs3 VDD VSS s4 CK s2 s3 dubramp_div4_nand3
xs4 VDD VSS s3 D  RN s4 dubramp_div4_nand3
xq  VDD VSS SN s2 QN Q  dubramp_div4_nand3
xqn VDD VSS Q  s3 RN QN dubramp_div4_nand3
.ends dubramp_div4_dff
