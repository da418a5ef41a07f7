pm_lpf: loop filter impedance

* ----------------------------------------------------------------------------
* pm_lpf.sp    loop filter impedance seen from VCTRL
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ---------------------------------------------------------------- supplies
vdd      vdd    0      {vdd}
vlow     low    0      0

* ---------------------------------------------------------------- circuit
* A 1 A test current into VCTRL reads the impedance directly. The 1 TOhm
* only sets the operating point at the lock voltage.
xlpf     vdd 0 vctrl vref low low busy             dubramp_lpf
vref     vref   0      @VCTRL@
vset     vset   0      @VCTRL@
rset     vset   vctrl  1e12
iac      0      vctrl  dc 0 ac 1
cw_ctrl  vctrl  0      10f

* ---------------------------------------------------------------- run
.control
ac dec 40 1k 100meg
wrdata @DATA@ v(vctrl)
.endc
.end
