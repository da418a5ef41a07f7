* ----------------------------------------------------------------------------
* jitter_noise.inc    period jitter from the held saw's noise spectra
* ----------------------------------------------------------------------------
* Needs the variables period, tramp (T_R), iramp (I_R), slope (of the ramp at
* the trip, V/s) and gain0 (RAMP to the comparator's folded output), and in
* the current plot, on one frequency grid in Hz (frequency_hz):
*
*   current_psd        ramp current, A^2/Hz
*   threshold_psd      VTH, V^2/Hz
*   comparator_shape   |gain(f) / gain0|^2 of the comparator
*   decision_psd       comparator's folded output, V^2/Hz
*   combined_psd       folded output plus the ramp charge in its volts
*
* The ramp integrates its current over T_R, and the threshold and the
* comparator are sampled once a period, so for each noise density
*
*   current     sigma_T^2 = int S_I(f) (sin(pi f T_R) / (pi f))^2 df / I_R^2
*   voltage     sigma_T^2 = int S_V(f) df / (dV/dt)^2
*
* and the combined output gives the sum with the bias noise's correlation.
* Consecutive periods differ by the weight 4 sin^2(pi f T), which gives
* sqrt(2) sigma_T for white noise and suppresses flicker noise. Above 4 / T
* the log grid cannot follow the sines, so they are replaced by their mean
* values there, and the current and voltage parts are taken as uncorrelated.
* The period jitter counts noise from the grid's first frequency up.

.control
* ---------------------------------------------------------------- inputs
if $?period = 0
  echo "jitter_noise: period is not set"
  quit 1
end
if $?tramp = 0
  echo "jitter_noise: tramp is not set"
  quit 1
end
if $?iramp = 0
  echo "jitter_noise: iramp is not set"
  quit 1
end
if $?slope = 0
  echo "jitter_noise: slope is not set"
  quit 1
end
if $?gain0 = 0
  echo "jitter_noise: gain0 is not set"
  quit 1
end

* ---------------------------------------------------------------- weights
let f = frequency_hz
let n = length(f)
let above = f gt 4 / $period
let below = 1 - above
let window = (sin(pi * f * $tramp) / (pi * f))^2 * below + 0.5 / (pi * f)^2 * above
let wcc = 4 * sin(pi * f * $period)^2 * below + 2 * above

* Trapezoid weights, so an integral is the sum of density times weight
let weight = 0 * f
let step = f[1,n-1] - f[0,n-2]
let weight[0] = step[0] / 2
let weight[n-1] = step[n-2] / 2
let index = 1
while index < n - 1
  let weight[index] = (step[index - 1] + step[index]) / 2
  let index = index + 1
end

* ---------------------------------------------------------------- densities
* In s^2/Hz of period error
let current = current_psd * window / $iramp^2
let threshold = threshold_psd * comparator_shape / $slope^2
let decision = decision_psd / ($gain0 * $slope)^2
let combined = combined_psd / ($gain0 * $slope)^2 * below + (decision + current) * above

* ---------------------------------------------------------------- integrals
let current_period = mean(current * weight) * n
let threshold_period = mean(threshold * weight) * n
let decision_period = mean(decision * weight) * n
let combined_period = mean(combined * weight) * n
let current_cc = mean(current * wcc * weight) * n
let threshold_cc = mean(threshold * wcc * weight) * n
let decision_cc = mean(decision * wcc * weight) * n
let combined_cc = mean(combined * wcc * weight) * n

* The comparator's own share is what the folded output holds beyond VTH
let comparator_cc = decision_cc - threshold_cc
if comparator_cc < 0
  let comparator_cc = 0
end
let correlation_cc = combined_cc - decision_cc - current_cc

* ---------------------------------------------------------------- figures
let period_jitter_ps = sqrt(combined_period) * 1e12
let cc_jitter_ps = sqrt(combined_cc) * 1e12
let current_cc_ps = sqrt(current_cc) * 1e12
let threshold_cc_ps = sqrt(threshold_cc) * 1e12
let comparator_cc_ps = sqrt(comparator_cc) * 1e12
let current_share_pct = 100 * current_cc / combined_cc
let threshold_share_pct = 100 * threshold_cc / combined_cc
let comparator_share_pct = 100 * comparator_cc / combined_cc
let correlation_share_pct = 100 * correlation_cc / combined_cc
print period_jitter_ps
print current_cc_ps
print threshold_cc_ps
print comparator_cc_ps
print current_share_pct
print threshold_share_pct
print comparator_share_pct
print correlation_share_pct
print cc_jitter_ps
.endc
