* ----------------------------------------------------------------------------
* ctrl.spice    enable, reference gate and release flops
* ----------------------------------------------------------------------------

.subckt dubramp_ctrl VDD VSS REF EN BIAS_OK BUSY CLK_ON REFI PRE RUN HOLD SLP PD OFF

* ---------------------------------------------------------------- enable buffer
* A minimum first stage, because EN may ramp slowly
xen1   VDD VSS EN      enbar   dubramp_ctrl_inv
* 0.84/1.68 drive the reference gate, the release logic and PD
xen2   VDD VSS enbar   enable  dubramp_ctrl_inv wn=0.84 wp=1.68
* SLP drives the pump's T-switch gates and 5 fF of wire
xslp   VDD VSS enable  SLP     dubramp_ctrl_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- reference gate
* REF sits on the NMOS next to the output and enable on the one next to VSS,
* so a running REF switches no internal node while asleep.
xrg    VDD VSS REF     enable  refin   dubramp_ctrl_nand2
* 1/2 for the detector, the lock detector and 10 fF of wire
xrefi  VDD VSS refin   REFI    dubramp_ctrl_inv wn=1 wp=2
xrefn  VDD VSS REFI    refbar  dubramp_ctrl_inv

* ---------------------------------------------------------------- release flops
* PRE is set on the falling REFI edge, and is cleared while EN and BIAS_OK
* are not both high, which also covers power-up with EN high.
xok1   VDD VSS enable  BIAS_OK okbar   dubramp_ctrl_nand2
xok2   VDD VSS okbar   ok      dubramp_ctrl_inv
xfpre  VDD VSS ok      refbar  VDD ok   preq preqn dubramp_ctrl_dff
* PRE drives the filter's preset logic and 5 fF of wire
xpre   VDD VSS preqn   PRE     dubramp_ctrl_inv wn=0.84 wp=1.68

* RUN is set on the next rising REFI edge once no preset is charging
xrund  VDD VSS preqn   BUSY    rund    dubramp_ctrl_nor2
xfrun  VDD VSS rund    REFI    VDD preq runq runqn dubramp_ctrl_dff
* 1/2 for the divider, the detector, the lock detector and 15 fF of wire
xrun   VDD VSS runqn   RUN     dubramp_ctrl_inv wn=1 wp=2

* ---------------------------------------------------------------- hold and power-down
* The oscillator and bias stay up while CLK_ON is high, so the last CLK pulse
* is never cut at sleep entry. Both NORs drive the other blocks' gates and
* up to 15 fF of wire.
xhold  VDD VSS RUN     CLK_ON  HOLD    dubramp_ctrl_nor2 wn=0.84 wp=2.52
xpd    VDD VSS enable  CLK_ON  PD      dubramp_ctrl_nor2 wn=0.84 wp=2.52

* The output gate's flops may power up set with EN high, which would pass
* pulses before CLK_READY, so they are also cleared until BIAS_OK rises.
xoffn  VDD VSS PD      pdbar           dubramp_ctrl_inv
xoff   VDD VSS pdbar   BIAS_OK OFF     dubramp_ctrl_nand2

* ---------------------------------------------------------------- wire estimates
cw_refbar  refbar VSS 1f
cw_enable  enable VSS 2f

.ends dubramp_ctrl

* ---------------------------------------------------------------- gates
* PMOS devices are drawn at L = 0.25 because at L = 0.15 a pfet_01v8 leaks
* about 6 nA/um at 85 C, which would use up the sleep budget.

* minimum NMOS and a PMOS twice as wide by default
.subckt dubramp_ctrl_inv VDD VSS A Y wn=0.42 wp=0.84 nlength=0.15 plength=0.25
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={nlength} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={plength} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_ctrl_inv

* two NMOS in series, so 0.64 wide; A is the input next to the output
.subckt dubramp_ctrl_nand2 VDD VSS A B Y wn=0.64 wp=0.84
xna Y   A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y   A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y   B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_ctrl_nand2

* three NMOS in series, so they are wider than an inverter's
.subckt dubramp_ctrl_nand3 VDD VSS A B C Y wn=0.84 wp=0.84
xna Y    A mid1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 C VSS  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y    A VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y    B VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y    C VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_ctrl_nand3

* two PMOS in series, so 1.26 wide; A is the input next to the output
.subckt dubramp_ctrl_nor2 VDD VSS A B Y wn=0.42 wp=1.26
xna Y   A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y   B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y   A mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb mid B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_ctrl_nor2

* ---------------------------------------------------------------- flip-flop
* Six-NAND edge-triggered flop on the rising CK edge, asynchronous set (SN)
* and clear (RN), both active low. s4 is the input next to s3's output: with
* D high and s4 low, a rising CK would otherwise share s3's charge with the
* discharged stack and flip the s3-s4 latch, so the edge was lost in the loop.
.subckt dubramp_ctrl_dff VDD VSS D CK SN RN Q QN
xs1 VDD VSS SN s4 s2 s1 dubramp_ctrl_nand3
xs2 VDD VSS s1 CK RN s2 dubramp_ctrl_nand3
xs3 VDD VSS s4 CK s2 s3 dubramp_ctrl_nand3
xs4 VDD VSS s3 D  RN s4 dubramp_ctrl_nand3
xq  VDD VSS SN s2 QN Q  dubramp_ctrl_nand3
xqn VDD VSS Q  s3 RN QN dubramp_ctrl_nand3
.ends dubramp_ctrl_dff
