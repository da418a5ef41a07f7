* ----------------------------------------------------------------------------
* dubramp.spice    top level of the 16 MHz clock macro
* ----------------------------------------------------------------------------

.subckt dubramp VDD VSS REF EN CLK CLK_READY

* ---------------------------------------------------------------- control
xctrl VDD VSS REF EN BIAS_OK BUSY CLK_ON SLIP CLK_READY REFI PRE RUN HOLD SLP PD OFF dubramp_ctrl

* ---------------------------------------------------------------- reference
xbias VDD VSS PD IB_SAW IB_CP IB_LPF BIAS_OK dubramp_bias

* ---------------------------------------------------------------- oscillator
xsaw  VDD VSS VCTRL IB_SAW PD RSTG VREF CMPB PB dubramp_saw
xsawc VDD VSS HOLD PD CMPB PB RSTG OSC dubramp_sawctl
xdiv VDD VSS OSC RUN FB dubramp_div4

* ---------------------------------------------------------------- loop
xpfd VDD VSS REFI FB RUN UP DN SLIP dubramp_pfd
xcp  VDD VSS UP DN SLP IB_CP VCTRL dubramp_cp
xlpf VDD VSS VCTRL VREF IB_LPF PRE BUSY dubramp_lpf

* ---------------------------------------------------------------- lock and output
xlock REFI RUN SLIP CLK_READY VDD VSS dubramp_lockdet
xout VDD VSS OSC CLK_READY OFF CLK CLK_ON dubramp_clkout

* ---------------------------------------------------------------- wire estimates
* Routing between blocks, about 100 um of metal 1 to 2 each
cw_refi  REFI    VSS 10f
cw_run   RUN     VSS 15f
cw_hold  HOLD    VSS 5f
cw_pd    PD      VSS 15f
cw_off   OFF     VSS 5f
cw_slp   SLP     VSS 5f
cw_pre   PRE     VSS 5f
cw_busy  BUSY    VSS 5f
cw_biok  BIAS_OK VSS 5f
cw_osc   OSC     VSS 10f
cw_rstg  RSTG    VSS 5f
cw_cmpb  CMPB    VSS 3f
cw_pb    PB      VSS 3f
cw_fb    FB      VSS 5f
cw_up    UP      VSS 5f
cw_dn    DN      VSS 5f
cw_slip  SLIP    VSS 5f
cw_ctrl  VCTRL   VSS 10f
cw_vref  VREF    VSS 5f
cw_rdy   CLK_READY VSS 10f
cw_clkon CLK_ON  VSS 5f
.ends dubramp
