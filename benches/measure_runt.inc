* ----------------------------------------------------------------------------
* measure_runt.inc    count CLK pulses and gaps shorter than half
* ----------------------------------------------------------------------------
* Needs the vectors v(clk) and v(vdd), and window_start (s) set by the deck,
* at a time when CLK is low between two locked pulses. The first four pulses
* of the window set the locked high and low times. A last pulse that the
* record ends inside is left out.

.control
let half    = 0.5*mean(v(vdd))
let inside  = time gt window_start
let high    = (v(clk) gt half)*inside
let samples = length(high)
let rising  = high[1,samples-1]*(1 - high[0,samples-2])
let pulses  = floor(mean(rising)*(samples - 1) + 0.5)

* A pulse still high when the record ends has no fall to judge it by
if high[samples-1] gt 0
  let pulses = pulses - 1
end

* Fewer than four pulses would set the locked times from a clipped range
if pulses < 4
  echo "measure_runt: $&pulses CLK pulses after window_start, fewer than the four that set the locked times"
  quit 1
end

let widths = vector(pulses)
let gaps   = vector(pulses)
let k = 0
while k < pulses
  let j = k + 1
  meas tran t_rise when v(clk)=$&half rise=$&j td=$&window_start
  meas tran t_fall when v(clk)=$&half fall=$&j td=$&window_start
  let widths[k] = t_fall - t_rise
  if k gt 0
    let gaps[k] = t_rise - t_last_fall
  end
  let t_last_fall = t_fall
  let k = k + 1
end

let high_ref    = mean(widths[0,3])
let low_ref     = mean(gaps[1,3])
let runt_pulses = 0
let k = 0
while k < pulses
  if widths[k] lt 0.5*high_ref
    let runt_pulses = runt_pulses + 1
  end
  if k gt 0
    if gaps[k] lt 0.5*low_ref
      let runt_pulses = runt_pulses + 1
    end
  end
  let k = k + 1
end
print pulses runt_pulses high_ref low_ref
.endc
