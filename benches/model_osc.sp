model_osc: oscillator frequency at stepped control voltages

* ----------------------------------------------------------------------------
* model_osc.sp    tuning curve, VREF and reset pulse of the oscillator
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ---------------------------------------------------------------- supplies
vdd      vdd    0      {vdd}
vctl     vctrl  0      pwl(@PWL@)

* ---------------------------------------------------------------- enable
* As in pm_kvco: the bias starts from power-down and the ramp is released
* once BIAS_OK has had time to rise.
vpd      pd     0      pwl(0 {vdd} 20n {vdd} 21n 0)
vhold    hold   0      pwl(0 {vdd} 150n {vdd} 151n 0)

* ---------------------------------------------------------------- circuit
xbias    vdd 0 pd ib_saw ib_cp ib_lpf bias_ok      dubramp_bias
xsaw     vdd 0 vctrl ib_saw pd rstg vref cmpb pb   dubramp_saw
xsawc    vdd 0 hold pd cmpb pb rstg osc            dubramp_sawctl
cw_osc   osc    0      20f

* ---------------------------------------------------------------- run
* VCTRL steps from the supply down to the stall. In each step the first
* rise after the settling time and the third one give two periods; a third
* rise that falls outside the step marks a stalled or too slow oscillator.
.tran 0.1n @TSTOP@
.save v(osc) v(vref) v(bias_ok)
.control
run
let half = @VHALF@

* BIAS_OK from PD's fall at 20.5 ns
let t_bias_ok = 0
meas tran t_bias_ok when v(bias_ok)=$&half rise=1
let bias_ok_ns = 1e9 * (t_bias_ok - 20.5e-9)
print bias_ok_ns

* a measure that fails keeps the value set here
@MEASURES@
.endc
.end
