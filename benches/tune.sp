tune: saw and bias, VCTRL stepped, control voltage at 16 MHz
* ----------------------------------------------------------------------------
* tune.sp    saw tuning curve around 16 MHz
* ----------------------------------------------------------------------------

.include ../circuits/bias.spice
.include ../circuits/saw.spice

* ---------------------------------------------------------------- supplies
* The output loads run from their own supply, so idd holds saw and bias only
vdd   vdd   0  {vdd}
vddl  vddl  0  {vdd}
vpd   pd    0  pwl(0 {vdd} 5n {vdd} 5.2n 0)
vhold hold  0  pwl(0 {vdd} 100n {vdd} 100.2n 0)

* ---------------------------------------------------------------- device under test
xbias vdd 0 pd ib_saw ib_cp ib_lpf bias_ok dubramp_bias
xsaw  vdd 0 vctrl ib_saw hold pd osc vref dubramp_saw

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
* Five runs: a fixed start, VCTRL = VREF, two secant steps towards 16 MHz,
* and a last run 30 mV above for the gain. A run whose measures fail stops
* the deck with an error, so no figure is printed from a stale value.
.control
set ftarget = 16e6
set vnow = 0.85
set tstop = 800n
let run = 0
while run < 5
  alter vset dc = $vnow
  tran 0.2n $tstop
  let vh = v(vdd)[0] / 2
  meas tran ta when v(osc)=$&vh rise=2
  meas tran tb when v(osc)=$&vh rise=5
  meas tran th trig v(osc) val=$&vh rise=3 targ v(osc) val=$&vh fall=3
  meas tran vrefavg avg v(vref) from=$&ta to=$&tb
  meas tran iddavg avg i(vdd) from=$&ta to=$&tb
  let f = 3 / (tb - ta)
  let tnext = 120e-9 + 8 / f
  set tstop = "$&tnext"
  echo "step $&run: vctrl $vnow f $&f vref $&vrefavg"
  if run = 0
    set v0 = $vnow
    set f0 = "$&f"
    set vnow = "$&vrefavg"
  end
  if run = 1
    set v1 = $vnow
    set f1 = "$&f"
    set fvref = "$&f"
    set vref = "$&vrefavg"
    let dv = $v1 - $v0
    let slope = 30e6
    if abs(dv) > 0.02
      let slope = ($f1 - $f0) / dv
    end
    let vn = $v1 + ($ftarget - $f1) / slope
    if vn > $v1 + 0.2
      let vn = $v1 + 0.2
    end
    if vn < $v1 - 0.2
      let vn = $v1 - 0.2
    end
    set vnow = "$&vn"
  end
  if run = 2
    set v2 = $vnow
    set f2 = "$&f"
    let slope = ($f2 - $f1) / ($v2 - $v1)
    let vn = $v2 + ($ftarget - $f2) / slope
    if vn > $v2 + 0.1
      let vn = $v2 + 0.1
    end
    if vn < $v2 - 0.1
      let vn = $v2 - 0.1
    end
    set vnow = "$&vn"
  end
  if run = 3
    set v3 = $vnow
    set f3 = "$&f"
    set reset = "$&th"
    set idd3 = "$&iddavg"
    let vn = $v3 + 0.03
    set vnow = "$&vn"
  end
  if run = 4
    set v4 = $vnow
    set f4 = "$&f"
  end
  let run = run + 1
end

let kvco = ($f4 - $f3) / ($v4 - $v3)
let vctrl_16m_v = $v3 + ($ftarget - $f3) / kvco
let kvco_mhz_per_v = kvco / 1e6
let f_vref_mhz = $fvref / 1e6
let vref_v = $vref
let reset_ns = $reset * 1e9
let idd_ua = -$idd3 * 1e6
print vctrl_16m_v
print f_vref_mhz
print kvco_mhz_per_v
print vref_v
print reset_ns
print idd_ua
.endc
.end
