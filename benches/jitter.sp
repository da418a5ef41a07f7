jitter: lock voltage by transient, then .noise of the saw held at its trip
* ----------------------------------------------------------------------------
* jitter.sp    noise estimate of the oscillator's period jitter
* ----------------------------------------------------------------------------
* This is a .noise estimate. ngspice has no periodic noise analysis and its
* devices make no noise in a transient, so a second copy of the saw is held
* at the operating point of the ramp's approach to the threshold and the
* densities found there are turned into timing by the ramp's own arithmetic.
*
* IB feeds both the tails and ITH, and the period goes as VTH / I_R, so most
* of the bias noise cancels. The network on the ramp current below therefore
* integrates it over the ramp (a delay line of T_R and an integrator of
* C_R / gain) and adds it to the comparator's folded output, so one .noise
* output carries threshold, comparator and ramp charge with their correlation.

.include ../circuits/bias.spice
.include ../circuits/saw.spice
.include ../circuits/sawctl.spice

* ---------------------------------------------------------------- supplies
* The held copy has its own supply, so i(vdd) holds the running copy only
vdd    vdd    0  {vdd}
vddn   vddn   0  {vdd}
vddl   vddl   0  {vdd}
* The running copy is asleep at every operating point (the pwl's first
* value), so the .noise runs see it still beside the held copy
vpd    pd     0  pwl(0 {vdd} 5n {vdd} 5.2n 0)
vhold  hold   0  pwl(0 {vdd} 140n {vdd} 140.2n 0)

* ---------------------------------------------------------------- running copy
* Saw and bias as in the tuning bench, for the lock voltage and the slope
xbias  vdd 0 pd ib_saw ib_cp ib_lpf bias_ok dubramp_bias
xsaw   vdd 0 vctrl ib_saw pd rstg vref cmpb pb dubramp_saw
xsawc  vdd 0 hold pd cmpb pb rstg osc dubramp_sawctl
xncp   ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlpf  ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ok  bias_ok 0 5f

vset   vset   0  dc 0.85
xrf    vset   vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=135
xc2    vctrl  0     sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

xff1   osc 0 vddl 0 0 vddl vddl q1 sky130_fd_sc_hd__dfrtp_1
xff2   osc 0 vddl 0 0 vddl vddl q2 sky130_fd_sc_hd__dfrtp_1
cw_osc osc 0 10f

* ---------------------------------------------------------------- held copy
* Running bias, reset switch off, VCTRL from a quiet source at the lock
* voltage. The loop filter's own noise belongs to the loop, not here.
vpdn   pdn    0  dc 0
vrstn  rstgn  0  dc {vdd}
vctln  vctrln 0  dc 0.85
xbiasn vddn 0 pdn ib_sawn ib_cpn ib_lpfn bias_okn dubramp_bias
xsawn  vddn 0 vctrln ib_sawn pdn rstgn vrefn cmpbn pbn dubramp_saw
xncpn  ib_cpn  ib_cpn  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlpfn ib_lpfn ib_lpfn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_okn bias_okn 0 5f
cw_cmp cmpbn  0  5f
cw_pb  pbn    0  5f

* RAMP held near its trip. vramp takes I_R, and hsense turns it into a
* voltage (isense = -I_R) that .noise can read.
vramp  xsawn.ramp 0 dc 1.2 ac 1
hsense isense 0  vramp 1

* ---------------------------------------------------------------- ramp charge
* q = (1 - exp(-s T_R)) / (s C) isense, the charge taken in the last T_R.
* tcharge and ccharge are set to T_R and C_R / gain before the .noise runs.
* The terminations are noiseless because they stand for no device.
echarge chin   0 isense 0 2
rsend   chin   chsend 50  noisy=0
tcharge chsend 0 chrecv 0 z0=50 td=40n
rrecv   chrecv 0 50       noisy=0
gcharge 0 q chsend chrecv 1
ccharge q 0 1p
rleak   q 0 1e12          noisy=0

* Comparator's folded output plus the charge, in the same volts. d2 - d1
* rises with RAMP, and a charge error moves the ramp as q / gain does.
esum   esum q xsawn.d2 xsawn.d1 1

* ---------------------------------------------------------------- poly check
* One R_TH segment fed from a current source, to prove that res_high_po
* is noisy in .noise
ipoly  0      rpoly dc 1u ac 1
xrpoly rpoly  0     0 sky130_fd_pr__res_high_po w=1.41 l=20

.save v(vdd) v(osc) v(vref) i(vdd) v(vddn) i(vramp) v(rpoly)
.save v(xsawn.vth) v(xsawn.o1) v(xsawn.d1) v(xsawn.d2) v(xsaw.ramp) v(xsawn.ramp)

* ---------------------------------------------------------------- lock voltage
* Transients on the configuration's solver (KLU)
.include tune_search.inc

* ---------------------------------------------------------------- held point
.control
set fstart = 1e3
set fstop  = 10e9
set points = 100
set boltzmann = 1.380649e-23

set vlock = "$&vctrl_16m_v"
let period = 1 / $ftarget
set period = "$&period"
alter vctln dc = $vlock
op
let vsupply = v(vddn)
let vthreshold = v(xsawn.vth)
if vsupply - vthreshold < 0.2
  echo "jitter: threshold too close to the supply"
  quit 1
end
set vsupply = "$&vsupply"

* ---------------------------------------------------------------- trip
* The preamplifier is symmetric, so the static trip from above lies within
* a millivolt of VTH (a DC sweep at tt found 0.3 mV). RAMP is held 10 mV
* above it, outside the hysteresis band. The sweep itself is not run: the
* sleeping running copy beside the held one sent every point into gmin and
* source stepping, and at fast a transient operating point crashed ngspice.
let vtrip = vthreshold
let vhold = vthreshold + 0.01
let vhalf = vsupply / 2
set vtrip = "$&vtrip"
set vhold = "$&vhold"
set vhalf = "$&vhalf"

* ---------------------------------------------------------------- ramp slope
* From the running copy at the lock voltage
alter vset dc = $vlock
tran 0.2n 400n
let vupper = $vtrip + 0.03
let vlower = $vtrip + 0.01
meas tran tupper when v(xsaw.ramp)=$&vupper fall=3
meas tran tlower when v(xsaw.ramp)=$&vlower fall=3
let slope = 0.02 / (tlower - tupper)
let tramp = ($vsupply - $vtrip) / slope
if tramp > $period
  echo "jitter: ramp longer than the period"
  quit 1
end
set slope = "$&slope"
set tramp = "$&tramp"

* ---------------------------------------------------------------- small signal
* KLU stops .noise, so the solver is switched here, after the transients
option sparse
save all
alter vramp dc = $vhold
op
if v(xsawn.o1) > $vhalf
  echo "jitter: comparator tripped at the held point"
  quit 1
end
let iramp = abs(i(vramp))
if iramp < 1e-6
  echo "jitter: no ramp current at the held point"
  quit 1
end
set iramp = "$&iramp"
let vtrip_v = $vtrip
let iramp_ua = iramp * 1e6
let slope_mv_per_ns = $slope * 1e-6
let ramp_ns = $tramp * 1e9
let ramp_pf = iramp / $slope * 1e12
print vtrip_v
print iramp_ua
print slope_mv_per_ns
print ramp_ns
print ramp_pf

* ---------------------------------------------------------------- poly check
let rvalue = v(rpoly) / 1e-6
set rvalue = "$&rvalue"
noise v(rpoly) ipoly dec 10 1e3 1e6
setplot previous
let density = onoise_spectrum[length(onoise_spectrum) - 1]^2
let rvalue = $rvalue
* 4 k T R from -40 C to 85 C
let lowest = 4 * $boltzmann * 233 * rvalue
let highest = 4 * $boltzmann * 358 * rvalue
if density < 0.9 * lowest
  echo "jitter: res_high_po is silent in .noise"
  quit 1
end
if density > 1.1 * highest
  echo "jitter: res_high_po noise is above 4kTR"
  quit 1
end
let poly_noise_kelvin = density / (4 * $boltzmann * rvalue)
print poly_noise_kelvin

* ---------------------------------------------------------------- comparator gain
ac dec $points $fstart $fstop
let gain = v(xsawn.d2) - v(xsawn.d1)
let gain0 = abs(gain[0])
if real(gain[0]) < 0
  echo "jitter: d2 - d1 falls with RAMP, so the charge would add with the wrong sign"
  quit 1
end
if gain0 < 1
  echo "jitter: comparator gain below one at the held point"
  quit 1
end
let shape = (abs(gain) / gain0)^2
set gain0 = "$&gain0"
set acplot = "$curplot"
let comparator_gain = gain0
print comparator_gain

* ---------------------------------------------------------------- spectra
let cshunt = $iramp / ($slope * $gain0)
alter tcharge td = $tramp
alter ccharge = $&cshunt

noise v(isense) vramp dec $points $fstart $fstop
setplot previous
set currentplot = "$curplot"
noise v(xsawn.vth) vramp dec $points $fstart $fstop
setplot previous
set thresholdplot = "$curplot"
noise v(xsawn.d1, xsawn.d2) vramp dec $points $fstart $fstop
setplot previous
set decisionplot = "$curplot"
noise v(esum) vramp dec $points $fstart $fstop
setplot previous
set combinedplot = "$curplot"

setplot new
let frequency_hz = real({$currentplot}.frequency)
let current_psd = {$currentplot}.onoise_spectrum^2
let threshold_psd = {$thresholdplot}.onoise_spectrum^2
let decision_psd = {$decisionplot}.onoise_spectrum^2
let combined_psd = {$combinedplot}.onoise_spectrum^2
let comparator_shape = {$acplot}.shape
.endc

* ---------------------------------------------------------------- jitter
.include jitter_noise.inc
.end
