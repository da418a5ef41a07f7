model_preset: delay of the preset's stop after C1 passes VREF

* ----------------------------------------------------------------------------
* model_preset.sp    cold-start preset of the filter and its stop delay
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ---------------------------------------------------------------- supplies
vdd      vdd    0      {vdd}

* ---------------------------------------------------------------- enable
* The bias starts from power-down, and PRE rises once IB has settled, as the
* release flop sets it on a falling REFI edge. The stop is timed from C1's
* crossing of VREF's running level, which the model compares with.
vpd      pd     0      pwl(0 {vdd} 20n {vdd} 21n 0)
vpre     pre    0      pwl(0 0 150n 0 151n {vdd})

* ---------------------------------------------------------------- circuit
* VREF from the saw, whose ramp is held as it is before RUN, since the stop
* comparator's kick on VREF moves the stop. The pump's bias input is a
* diode load.
xbias    vdd 0 pd ib_saw ib_cp ib_lpf bias_ok      dubramp_bias
xsaw     vdd 0 vctrl ib_saw pd rstg vref cmpb pb   dubramp_saw
xsawc    vdd 0 vdd pd cmpb pb rstg osc             dubramp_sawctl
xlpf     vdd 0 vctrl vref ib_lpf pre busy          dubramp_lpf
xncp     ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ctrl  vctrl  0      10f
cw_vref  vref   0      5f
cw_busy  busy   0      5f
cw_osc   osc    0      20f

* ---------------------------------------------------------------- discharged filter
.ic v(vctrl)=0 v(xlpf.vc1)=0

.tran 0.05n 1.5u
.save v(vctrl) v(xlpf.vc1) v(xlpf.chgb) v(busy)
.control
run
let half = @VHALF@
* a measure that fails keeps the value set here
let t_cross = 0
let t_stop = 0
meas tran t_cross when v(xlpf.vc1)=@VREF@ rise=1
meas tran t_stop  when v(xlpf.chgb)=$&half rise=1
let preset_stop_ns = 1e9 * (t_stop - t_cross)
meas tran vc1_end find v(xlpf.vc1) at=1.4u
print preset_stop_ns vc1_end t_cross t_stop
.endc
.end
