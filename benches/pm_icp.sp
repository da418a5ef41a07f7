pm_icp: pump current up and down at the lock voltage

* ----------------------------------------------------------------------------
* pm_icp.sp    pump current up and down at the lock voltage
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ---------------------------------------------------------------- supplies
vdd      vdd    0      {vdd}
vlow     low    0      0
vctl     vctrl  0      @VCTRL@

* ---------------------------------------------------------------- stimulus
* The bias starts from power-down, as at enable.
vpd      pd     0      pwl(0 {vdd} 20n {vdd} 21n 0)
* UP alone, then DN alone, each long enough to read the settled current
vup      up     0      pwl(0 0 400n 0 401n {vdd} 800n {vdd} 801n 0)
vdn      dn     0      pwl(0 0 1000n 0 1001n {vdd} 1400n {vdd} 1401n 0)

* ---------------------------------------------------------------- circuit
xbias    vdd 0 pd ib_saw ib_cp ib_lpf bias_ok      dubramp_bias
xcp      vdd 0 up dn low ib_cp vctrl               dubramp_cp
cw_up    up     0      5f
cw_dn    dn     0      5f

* ---------------------------------------------------------------- run
.tran 0.1n 1.5u
.save i(vctl)
.meas tran i_up     avg i(vctl) from=600n to=800n
.meas tran i_down   avg i(vctl) from=1200n to=1400n
.end
