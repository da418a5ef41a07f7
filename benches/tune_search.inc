* ----------------------------------------------------------------------------
* tune_search.inc    secant search of VCTRL for 16 MHz
* ----------------------------------------------------------------------------
* Needs the source vset that sets VCTRL, the supply source vdd, and the
* vectors v(vdd), v(osc) and v(vref).
*
* Runs at a fixed start of 0.9 V and at VCTRL = VREF, then at most two
* secant steps towards 16 MHz, the second only if the first lands more than
* 0.5 % away, and a last run 30 mV above the last step for the gain. From
* within 0.5 % the gain chord's curvature error is below 0.15 mV. Each run
* makes a new plot, so a measure that fails leaves its name undefined rather
* than stale. A run with no oscillation quits with an error, and so does a
* lock voltage that lies further from the last secant step than the 30 mV of
* the gain chord.

.control
set ftarget = 16e6
set vnow = 0.9
set tstop = 800n
let run = 0
let steps = 0
let gain_next = 0
let searching = 1
while searching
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

  * Rise 5 comes about 140 ns + 5/f after the start. A step aimed at 16 MHz
  * lands within a few percent of it, so the runs after VREF's end at
  * 160 ns + 6/f, with f at most 16 MHz. VREF's run keeps 120 ns + 8/f of
  * the start's f, because VREF may lie far from the start.
  let f_low = f
  if f_low > $ftarget
    let f_low = $ftarget
  end
  let tnext = 160e-9 + 6 / f_low
  let miss = abs(f - $ftarget) / $ftarget

  if run = 0
    set v0 = $vnow
    set f0 = "$&f"
    set vnow = "$&vrefavg"
    let tnext = 120e-9 + 8 / f
  end

  if run = 1
    set vp = $vnow
    set fp = "$&f"
    set fvref = "$&f"
    set vref = "$&vrefavg"
    let dv = $vp - $v0
    let slope = 30e6
    if abs(dv) > 0.02
      let slope = ($fp - $f0) / dv
    end
    let vn = $vp + ($ftarget - $fp) / slope
    if vn > $vp + 0.2
      let vn = $vp + 0.2
    end
    if vn < $vp - 0.2
      let vn = $vp - 0.2
    end
    set vnow = "$&vn"
  end

  if run > 1
    if gain_next
      set vg = $vnow
      set fg = "$&f"
      let searching = 0
    else
      set vs = $vnow
      set fs = "$&f"
      set reset = "$&th"
      set idds = "$&iddavg"
      let steps = steps + 1

      * The gain run follows a step within 0.5 % of 16 MHz, or the second
      if (miss < 0.005) | (steps > 1)
        let gain_next = 1
        let vn = $vs + 0.03
      else
        let slope = ($fs - $fp) / ($vs - $vp)
        let vn = $vs + ($ftarget - $fs) / slope
        if vn > $vs + 0.1
          let vn = $vs + 0.1
        end
        if vn < $vs - 0.1
          let vn = $vs - 0.1
        end
      end
      set vp = $vs
      set fp = "$&f"
      set vnow = "$&vn"
    end
  end
  set tstop = "$&tnext"
  let run = run + 1
end

* ---------------------------------------------------------------- gain and lock voltage
let kvco = ($fg - $fs) / ($vg - $vs)
if kvco <= 0
  echo "tune_search: OSC does not rise in frequency from $vs to $vg V"
  quit 1
end
let vctrl_16m_v = $vs + ($ftarget - $fs) / kvco
if abs(vctrl_16m_v - $vs) > 0.03
  echo "tune_search: 16 MHz is out of reach, extrapolated to $&vctrl_16m_v V"
  quit 1
end

let kvco_mhz_per_v = kvco / 1e6
let f_vref_mhz = $fvref / 1e6
let vref_v = $vref
let reset_ns = $reset * 1e9
let idd_ua = -$idds * 1e6
print vctrl_16m_v
print f_vref_mhz
print kvco_mhz_per_v
print vref_v
print reset_ns
print idd_ua
.endc
