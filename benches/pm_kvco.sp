pm_kvco: oscillator frequency at one control voltage

* ----------------------------------------------------------------------------
* pm_kvco.sp    oscillator frequency at one control voltage
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ---------------------------------------------------------------- supplies
vdd      vdd    0      {vdd}
vlow     low    0      0
vctl     vctrl  0      @VCTRL@

* ---------------------------------------------------------------- enable
* The bias starts from power-down, as at enable, and the ramp is released
* once BIAS_OK has had time to rise.
vpd      pd     0      pwl(0 {vdd} 20n {vdd} 21n 0)
vhold    hold   0      pwl(0 {vdd} 150n {vdd} 151n 0)

* ---------------------------------------------------------------- circuit
* The bias outputs of the pump and the filter are left open, which does not
* move IB_SAW.
xbias    vdd 0 pd ib_saw ib_cp ib_lpf bias_ok      dubramp_bias
xsaw     vdd 0 vctrl ib_saw pd rstg vref cmpb pb   dubramp_saw
xsawc    vdd 0 hold pd cmpb pb rstg osc          dubramp_sawctl
* divider and clock gate inputs with their wire
cw_osc   osc    0      20f

* ---------------------------------------------------------------- run
* Eight periods, after the bias and the first ramps have settled
.tran 0.1n 1.4u
.save v(osc)
.meas tran t_first  when v(osc)=@VHALF@ rise=4
.meas tran t_last   when v(osc)=@VHALF@ rise=12
.end
