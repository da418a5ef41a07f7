* ----------------------------------------------------------------------------
* tune_search.inc    secant search of VCTRL for 16 MHz
* ----------------------------------------------------------------------------
* Needs the source vset that sets VCTRL, the supply source vdd, and the
* vectors v(vdd), v(osc) and v(vref).
*
* Five runs: a fixed start, VCTRL = VREF, two secant steps towards 16 MHz,
* and a last run 30 mV above for the gain. Each run makes a new plot, so a
* measure that fails leaves its name undefined rather than stale. A run with
* no oscillation quits with an error, and so does a lock voltage that lies
* further from the last secant step than the 30 mV of the gain chord.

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
  if f > 0
    echo "step $&run: vctrl $vnow f $&f vref $&vrefavg"
  else
    echo "tune_search: OSC does not run at VCTRL = $vnow V"
    quit 1
  end
  let tnext = 120e-9 + 8 / f
  set tstop = "$&tnext"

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

* ---------------------------------------------------------------- gain and lock voltage
let kvco = ($f4 - $f3) / ($v4 - $v3)
if kvco <= 0
  echo "tune_search: OSC does not rise in frequency from $v3 to $v4 V"
  quit 1
end
let vctrl_16m_v = $v3 + ($ftarget - $f3) / kvco
if abs(vctrl_16m_v - $v3) > 0.03
  echo "tune_search: 16 MHz is out of reach, extrapolated to $&vctrl_16m_v V"
  quit 1
end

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
