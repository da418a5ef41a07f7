tune: saw and bias, VCTRL stepped, control voltage at 16 MHz
* ----------------------------------------------------------------------------
* tune.sp    saw tuning curve around 16 MHz
* ----------------------------------------------------------------------------

.include ../circuits/bias.spice
.include ../circuits/saw.spice
.include ../circuits/sawctl.spice

* ---------------------------------------------------------------- supplies
* The output loads run from their own supply, so idd holds saw and bias only
vdd   vdd   0  {vdd}
vddl  vddl  0  {vdd}
vpd   pd    0  pwl(0 {vdd} 5n {vdd} 5.2n 0)
vhold hold  0  pwl(0 {vdd} 140n {vdd} 140.2n 0)

* ---------------------------------------------------------------- device under test
xbias vdd 0 pd ib_saw ib_cp ib_lpf bias_ok dubramp_bias
xsaw  vdd 0 vctrl ib_saw pd rstg vref cmpb pb dubramp_saw
xsawc vdd 0 hold pd cmpb pb rstg osc dubramp_sawctl

* Inputs of the pump and the filter
xncp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlpf ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ok bias_ok 0 5f

* ---------------------------------------------------------------- control voltage
* Stepped source through R_F, with the filter's C2 on VCTRL
vset  vset  0  dc 0.85
xrf   vset  vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=135
xc2   vctrl 0     sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* ---------------------------------------------------------------- output load
* Clock inputs of the divider flops and 10 fF of wire
xff1  osc 0 vddl 0 0 vddl vddl q1 sky130_fd_sc_hd__dfrtp_1
xff2  osc 0 vddl 0 0 vddl vddl q2 sky130_fd_sc_hd__dfrtp_1
cw_osc osc 0 10f

.save v(vdd) v(osc) v(vref) i(vdd)

* ---------------------------------------------------------------- search
.include tune_search.inc
.end
