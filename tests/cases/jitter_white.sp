jitter_noise: white noise of known density, 10 ps from the ramp current, 20 ps from VTH and 10 ps from the comparator
* expect period_jitter_ps      24.4949  0.05
* expect cc_jitter_ps          34.6410  0.07
* expect current_cc_ps         14.1421  0.04
* expect threshold_cc_ps       28.2843  0.05
* expect comparator_cc_ps      14.1421  0.04
* expect current_share_pct     16.667   0.1
* expect threshold_share_pct   66.667   0.1
* expect comparator_share_pct  16.667   0.1
* expect correlation_share_pct 0        0.001
iin    0 a dc 0 ac 1
rload  a 0 1k
.control
noise v(a) iin dec 100 1e3 10e9
setplot previous
set gridplot = "$curplot"

* I_R = 10 uA on 1 pF over 45 ns in a 62.5 ns period, comparator gain 2
* with one pole at 20 MHz. White S gives T_R S / (2 I_R^2) for the current
* and S pi fc / 2 / slope^2 for a voltage.
set period = 62.5e-9
set tramp = 45e-9
set iramp = 10e-6
set slope = 1e7
set gain0 = 2

setplot new
let frequency_hz = real({$gridplot}.frequency)
let fc = 20e6
let current_white = 2 * (10e-6 * 10e-12)^2 / 45e-9
let threshold_white = (1e7 * 20e-12)^2 / (pi * fc / 2)
let comparator_white = (1e7 * 10e-12)^2 / (pi * fc / 2)
let comparator_shape = 1 / (1 + (frequency_hz / fc)^2)
let window = (sin(pi * frequency_hz * 45e-9) / (pi * frequency_hz))^2
let current_psd = current_white + 0 * frequency_hz
let threshold_psd = threshold_white + 0 * frequency_hz
let decision_psd = 2^2 * (threshold_white + comparator_white) * comparator_shape
let combined_psd = decision_psd + (2 / 1e-12)^2 * current_psd * window
.endc
.include ../../benches/jitter_noise.inc
.end
