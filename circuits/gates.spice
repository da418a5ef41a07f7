* ----------------------------------------------------------------------------
* gates.spice    logic gates and flop shared by the digital blocks
* ----------------------------------------------------------------------------
* PMOS devices are drawn at L = 0.25 because at L = 0.15 a pfet_01v8 leaks
* about 6 nA/um at 85 C, which would use up the sleep budget.

* ---------------------------------------------------------------- inverter
* minimum NMOS and a PMOS twice as wide by default
.subckt dubramp_inv VDD VSS A Y wn=0.42 wp=0.84 nlength=0.15 plength=0.25
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={nlength} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={plength} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_inv

* ---------------------------------------------------------------- nand2
* two NMOS in series, so 0.64 wide; A is the input next to the output
.subckt dubramp_nand2 VDD VSS A B Y wn=0.64 wp=0.84
xna Y   A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y   A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y   B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_nand2

* ---------------------------------------------------------------- nand3
* three NMOS in series, so 0.84 wide; A is the input next to the output
.subckt dubramp_nand3 VDD VSS A B C Y wn=0.84 wp=0.84
xna Y   A m1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1  B m2  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2  C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y   A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y   B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y   C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_nand3

* ---------------------------------------------------------------- nor2
* two PMOS in series, so 1.26 wide; A is the input next to the output
.subckt dubramp_nor2 VDD VSS A B Y wn=0.42 wp=1.26
xna Y   A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y   B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y   A mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb mid B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_nor2

* ---------------------------------------------------------------- transmission gate
* always paired with the opposite phase, so minimum devices
.subckt dubramp_tgate VDD VSS A Y N P
xn A N Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp A P Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dubramp_tgate

* ---------------------------------------------------------------- flip-flop
* Master-slave flop on the rising CK edge, asynchronous set (SN) and clear
* (RN), both active low, 26 devices. Each latch closes through a NAND2, so
* SN and RN act in either clock phase, and every latch node is driven by a
* static gate or through one transmission gate. Q and QN are the slave's own
* nodes. The six-NAND3 flop that this replaces lost edges through charge
* sharing in its three-high stacks; no stack here is more than two high.
.subckt dubramp_dff VDD VSS D CK SN RN Q QN
xckb  VDD VSS CK   ckb  dubramp_inv

* master, open while CK is low
xtm   VDD VSS D    m1   ckb CK  dubramp_tgate
xm2   VDD VSS m1   RN   m2      dubramp_nand2
xmf   VDD VSS m2   SN   mf      dubramp_nand2
xtmf  VDD VSS mf   m1   CK  ckb dubramp_tgate

* slave, open while CK is high
xts   VDD VSS m2   s1   CK  ckb dubramp_tgate
xq    VDD VSS s1   SN   Q       dubramp_nand2
xqn   VDD VSS Q    RN   QN      dubramp_nand2
xtsf  VDD VSS QN   s1   ckb CK  dubramp_tgate
.ends dubramp_dff
