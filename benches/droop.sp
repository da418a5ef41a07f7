dubramp droop: control voltage held for 1 ms asleep

* ----------------------------------------------------------------------------
* droop.sp    control-voltage droop after 1 ms asleep
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd      vdd    0      {vdd}
vlow     low    0      0

* ---------------------------------------------------------------- asleep
* Bias, oscillator and pump are powered down and the preset is idle.
xbias    vdd 0 vdd ib_saw ib_cp ib_lpf bias_ok     dubramp_bias
xsaw     vdd 0 vctrl ib_saw vdd rstg vref cmpb pb  dubramp_saw
xsawc    vdd 0 vdd vdd cmpb pb rstg osc         dubramp_sawctl
xcp      vdd 0 low low vdd ib_cp vctrl             dubramp_cp
xlpf     vdd 0 vctrl vref ib_lpf low busy          dubramp_lpf
cw_ctrl  vctrl  0      10f
cw_vref  vref   0      5f

.ic v(vctrl)=0.7 v(xlpf.vc1)=0.7

* ---------------------------------------------------------------- run
* Nothing switches, so a large step serves. The charge held is C1 + C2 at
* the corner's MIM density, with the drawn 33 units of 30 um and one of
* 19.85 um.
.param c_held = {sw_cap_mim_ca*(33*(30+sw_cap_mim_dw*1e6)**2 + (19.85+sw_cap_mim_dw*1e6)**2)}
.tran 1u 1.001m 0 10u
.save v(vctrl) v(xlpf.vc1)

.meas tran v_start  find v(vctrl) at=1u
.meas tran v_end    find v(vctrl) at=1.001m
.meas tran droop_mv param='abs(v_end-v_start)*1000'
.meas tran leak_na  param='abs(v_end-v_start)*c_held/1m*1e9'
.end
