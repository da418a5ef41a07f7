* ----------------------------------------------------------------------------
* pfd.spice    tri-state phase detector with lock window
* ----------------------------------------------------------------------------

.subckt dubramp_pfd VDD VSS REFI FB RUN UP DN SLIP

* ---------------------------------------------------------------- detector
* D is tied high. Both flops clear on the delayed AND of UP and DN, or while
* RUN is low.
xfup   VDD VSS VDD REFI VDD RESETN upq upqn dubramp_pfd_dff
xfdn   VDD VSS VDD FB   VDD RESETN dnq dnqn dubramp_pfd_dff
* 0.84/1.68 for the pump's switch inverters and 5 fF of wire
xoup   VDD VSS upqn UP dubramp_pfd_inv wn=0.84 wp=1.68
xodn   VDD VSS dnqn DN dubramp_pfd_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- reset delay
* The L = 0.5 pair sets the reset pulse, both outputs high for 0.7 to 1.9 ns
* over the corners, so both pump legs always turn on.
xboth  VDD VSS UP     DN     both    dubramp_pfd_nand2
xrd1   VDD VSS both   delay1         dubramp_pfd_inv wn=0.42 wp=0.42 nlength=0.5 plength=0.5
xrd2   VDD VSS delay1 delay2         dubramp_pfd_inv wn=0.42 wp=0.42 nlength=0.5 plength=0.5
xrgate VDD VSS delay2 RUN    resetp  dubramp_pfd_nand2
* drives four flop clear inputs
xrinv  VDD VSS resetp RESETN         dubramp_pfd_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- lock window
* REFI and FB are delayed by W through a poly-MIM RC (75 kOhm, 100 fF), so W
* follows the passive corners more than the transistors. The RC node rises
* into a sensing inverter with a wide NMOS, whose low switching point keeps
* W from growing too far at the slow corner.
xwri1  VDD VSS REFI     refbar    dubramp_pfd_inv
xwri2  VDD VSS refbar   refdrive  dubramp_pfd_inv
xwrr   refdrive refrc VSS         sky130_fd_pr__res_high_po   w=0.35 l=80
xwrc   refrc VSS                  sky130_fd_pr__cap_mim_m3_1  w=7    l=7
xwro1  VDD VSS refrc    refsense  dubramp_pfd_inv wn=1.26 wp=0.42
xwro2  VDD VSS refsense refsample dubramp_pfd_inv

xwfi1  VDD VSS FB       fbbar     dubramp_pfd_inv
xwfi2  VDD VSS fbbar    fbdrive   dubramp_pfd_inv
xwfr   fbdrive fbrc VSS           sky130_fd_pr__res_high_po   w=0.35 l=80
xwfc   fbrc VSS                   sky130_fd_pr__cap_mim_m3_1  w=7    l=7
xwfo1  VDD VSS fbrc     fbsense   dubramp_pfd_inv wn=1.26 wp=0.42
xwfo2  VDD VSS fbsense  fbsample  dubramp_pfd_inv

* window flops start in the slipped state while RUN is low
xwup   VDD VSS UP refsample RUN VDD slipup slipupn dubramp_pfd_dff
xwdn   VDD VSS DN fbsample  RUN VDD slipdn slipdnn dubramp_pfd_dff
* SLIP drives the lock detector and 5 fF of wire
xslip  VDD VSS slipupn slipdnn SLIP dubramp_pfd_nand2 wn=0.84 wp=0.84

* ---------------------------------------------------------------- wire estimates
cw_reset  RESETN VSS 2f
cw_refs   refsample VSS 1f
cw_fbs    fbsample  VSS 1f
.ends dubramp_pfd

* ---------------------------------------------------------------- gates
* PMOS devices are drawn at L = 0.25 because at L = 0.15 a pfet_01v8 leaks
* about 6 nA/um at 85 C, which would use up the sleep budget.

* minimum NMOS and a PMOS twice as wide by default
.subckt dubramp_pfd_inv VDD VSS A Y wn=0.42 wp=0.84 nlength=0.15 plength=0.25
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={nlength} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={plength} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_pfd_inv

* two NMOS in series, so 0.64 wide; A is the input next to the output
.subckt dubramp_pfd_nand2 VDD VSS A B Y wn=0.64 wp=0.84
xna Y   A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y   A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y   B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_pfd_nand2

* three NMOS in series, so they are wider than an inverter's
.subckt dubramp_pfd_nand3 VDD VSS A B C Y wn=0.84 wp=0.84
xna Y    A mid1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 C VSS  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y    A VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y    B VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y    C VDD  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dubramp_pfd_nand3

* ---------------------------------------------------------------- flip-flop
* Six-NAND edge-triggered flop on the rising CK edge, asynchronous set (SN)
* and clear (RN), both active low. s4 is the input next to s3's output: with
* D high and s4 low, a rising CK would otherwise share s3's charge with the
* discharged stack and flip the s3-s4 latch, so the edge was lost in the loop.
.subckt dubramp_pfd_dff VDD VSS D CK SN RN Q QN
xs1 VDD VSS SN s4 s2 s1 dubramp_pfd_nand3
xs2 VDD VSS s1 CK RN s2 dubramp_pfd_nand3
xs3 VDD VSS s4 CK s2 s3 dubramp_pfd_nand3
xs4 VDD VSS s3 D  RN s4 dubramp_pfd_nand3
xq  VDD VSS SN s2 QN Q  dubramp_pfd_nand3
xqn VDD VSS Q  s3 RN QN dubramp_pfd_nand3
.ends dubramp_pfd_dff
