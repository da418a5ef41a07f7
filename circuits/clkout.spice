* ----------------------------------------------------------------------------
* clkout.spice    glitch-free output clock gate and driver
* ----------------------------------------------------------------------------

.subckt dubramp_clkout VDD VSS OSC CLK_READY PD CLK CLK_ON

* ---------------------------------------------------------------- synchroniser
* The flops take CLK_READY on the falling OSC edge. The NOR also holds their
* clock low in power-down, so a floating OSC draws no current there.
xck    VDD VSS OSC       PD      clockf  dubramp_clkout_nor2
xpdn   VDD VSS PD        pdbar   dubramp_clkout_inv
xs1    VDD VSS CLK_READY clockf  VDD pdbar sync syncn dubramp_clkout_dff
xs2    VDD VSS sync      clockf  VDD pdbar gate gaten dubramp_clkout_dff
* CLK_ON drives two NORs in ctrl and 5 fF of wire
xon    VDD VSS gaten     CLK_ON  dubramp_clkout_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- gate and driver
* OSC reaches the NAND directly, ahead of the flops' clock path, so the gate
* only opens or closes while OSC is low and no pulse is cut.
xgate  VDD VSS OSC       gate    clkn    dubramp_clkout_nand2 wn=1 wp=1
* 1.5/3 for four clkbuf_4 inputs and 20 fF of wire, about 30 fF
xdrv   VDD VSS clkn      CLK     dubramp_clkout_inv wn=1.5 wp=3

.ends dubramp_clkout

* ---------------------------------------------------------------- gates
* PMOS devices are drawn at L = 0.25 because at L = 0.15 a pfet_01v8 leaks
* about 6 nA/um at 85 C, which would use up the sleep budget.

* minimum NMOS and a PMOS twice as wide by default
.subckt dubramp_clkout_inv VDD VSS A Y wn=0.42 wp=0.84 nlength=0.15 plength=0.25
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={nlength} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={plength} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_clkout_inv

* two NMOS in series, so 0.64 wide; A is the input next to the output
.subckt dubramp_clkout_nand2 VDD VSS A B Y wn=0.64 wp=0.84
xna Y   A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y   A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y   B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_clkout_nand2

* three NMOS in series, so they are wider than an inverter's
.subckt dubramp_clkout_nand3 VDD VSS A B C Y wn=0.84 wp=0.84
xna Y    A mid1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 C VSS  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y    A VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y    B VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y    C VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_clkout_nand3

* two PMOS in series, so 1.26 wide; A is the input next to the output
.subckt dubramp_clkout_nor2 VDD VSS A B Y wn=0.42 wp=1.26
xna Y   A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y   B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y   A mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb mid B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_clkout_nor2

* ---------------------------------------------------------------- flip-flop
* Six-NAND edge-triggered flop on the rising CK edge, asynchronous set (SN)
* and clear (RN), both active low. s4 is the input next to s3's output: with
* D high and s4 low, a rising CK would otherwise share s3's charge with the
* discharged stack and flip the s3-s4 latch, so the edge was lost in the loop.
.subckt dubramp_clkout_dff VDD VSS D CK SN RN Q QN
xs1 VDD VSS SN s4 s2 s1 dubramp_clkout_nand3
xs2 VDD VSS s1 CK RN s2 dubramp_clkout_nand3
xs3 VDD VSS s4 CK s2 s3 dubramp_clkout_nand3
xs4 VDD VSS s3 D  RN s4 dubramp_clkout_nand3
xq  VDD VSS SN s2 QN Q  dubramp_clkout_nand3
xqn VDD VSS Q  s3 RN QN dubramp_clkout_nand3
.ends dubramp_clkout_dff
