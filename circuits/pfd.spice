* ----------------------------------------------------------------------------
* pfd.spice    tri-state phase detector with lock window
* ----------------------------------------------------------------------------

.include gates.spice

.subckt dubramp_pfd VDD VSS REFI FB RUN UP DN SLIP

* ---------------------------------------------------------------- detector
* D is tied high. Both flops clear on the delayed AND of UP and DN, or while
* RUN is low.
xfup   VDD VSS VDD REFI VDD RESETN upq upqn dubramp_dff
xfdn   VDD VSS VDD FB   VDD RESETN dnq dnqn dubramp_dff
* 0.84/1.68 for the pump's switch inverters and 5 fF of wire
xoup   VDD VSS upqn UP dubramp_inv wn=0.84 wp=1.68
xodn   VDD VSS dnqn DN dubramp_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- reset delay
* The L = 0.5 pair sets the reset pulse, both outputs high for 0.7 to 1.9 ns
* over the corners, so both pump legs always turn on.
xboth  VDD VSS UP     DN     both    dubramp_nand2
xrd1   VDD VSS both   delay1         dubramp_inv wn=0.42 wp=0.42 nlength=0.5 plength=0.5
xrd2   VDD VSS delay1 delay2         dubramp_inv wn=0.42 wp=0.42 nlength=0.5 plength=0.5
xrgate VDD VSS delay2 RUN    resetp  dubramp_nand2
* drives four flop clear inputs
xrinv  VDD VSS resetp RESETN         dubramp_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- lock window
* REFI and FB are delayed by W through a poly-MIM RC (75 kOhm, 100 fF), so W
* follows the passive corners more than the transistors. The RC node rises
* into a sensing inverter with a wide NMOS, whose low switching point keeps
* W from growing too far at the slow corner.
xwri1  VDD VSS REFI     refbar    dubramp_inv
xwri2  VDD VSS refbar   refdrive  dubramp_inv
xwrr   refdrive refrc VSS         sky130_fd_pr__res_high_po   w=0.35 l=80
xwrc   refrc VSS                  sky130_fd_pr__cap_mim_m3_1  w=7    l=7
xwro1  VDD VSS refrc    refsense  dubramp_inv wn=1.26 wp=0.42
xwro2  VDD VSS refsense refsample dubramp_inv

xwfi1  VDD VSS FB       fbbar     dubramp_inv
xwfi2  VDD VSS fbbar    fbdrive   dubramp_inv
xwfr   fbdrive fbrc VSS           sky130_fd_pr__res_high_po   w=0.35 l=80
xwfc   fbrc VSS                   sky130_fd_pr__cap_mim_m3_1  w=7    l=7
xwfo1  VDD VSS fbrc     fbsense   dubramp_inv wn=1.26 wp=0.42
xwfo2  VDD VSS fbsense  fbsample  dubramp_inv

* window flops start in the slipped state while RUN is low
xwup   VDD VSS UP refsample RUN VDD slipup slipupn dubramp_dff
xwdn   VDD VSS DN fbsample  RUN VDD slipdn slipdnn dubramp_dff
* SLIP drives the lock detector and 5 fF of wire
xslip  VDD VSS slipupn slipdnn SLIP dubramp_nand2 wn=0.84 wp=0.84

* ---------------------------------------------------------------- wire estimates
cw_reset  RESETN VSS 2f
cw_refs   refsample VSS 1f
cw_fbs    fbsample  VSS 1f
.ends dubramp_pfd
