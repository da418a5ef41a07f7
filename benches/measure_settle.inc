* ----------------------------------------------------------------------------
* measure_settle.inc    settling time of a signal against its end value
* ----------------------------------------------------------------------------
* Needs settle_signal on the current plot and settle_tolerance (a fraction),
* set by the deck. settle_final is the last value and settle_time (s) the
* last exit from the band of settle_tolerance times |settle_final| around
* it, interpolated between time points. A signal that ends at zero or never
* leaves the band refers to the undefined settle_failed, so ngspice reports
* an error and nothing built on settle_time is printed.

.control
let settle_last  = length(time) - 1
let settle_final = settle_signal[settle_last]
let settle_band  = settle_tolerance*abs(settle_final)
let settle_dev   = abs(settle_signal - settle_final) - settle_band

* ---------------------------------------------------------------- last exit
let settle_out   = settle_dev gt 0
let settle_index = vector(settle_last + 1)
let settle_k     = vecmax(settle_index*settle_out)

if settle_band le 0
  let settle_time = settle_failed
else
  if vecmax(settle_out) eq 0
    let settle_time = settle_failed
  else
    let settle_d0   = settle_dev[settle_k]
    let settle_d1   = settle_dev[settle_k + 1]
    let settle_t0   = time[settle_k]
    let settle_t1   = time[settle_k + 1]
    let settle_time = settle_t0 + (settle_t1 - settle_t0)*settle_d0/(settle_d0 - settle_d1)
  end
end
.endc
