measure_match: UP rises and never falls, so the reset pulse and the slack have no end and the measure must fail
* expect failure
* expect absent reset_ns
* expect absent sample_slack_ns
vdd   vdd 0       1.8
icp   0 vctrl     pwl(0 0 11.9n 0 12.1n 30u 67.9n 30u 68.1n 0 76.9n 0 77.1n -25u 122.9n -25u 123.1n 0)
vctl  vctrl 0     0
* the pulses before 150 ns stand for the pump phase and are not measured
vref  refi 0      pwl(0 0 9.9n 0 10.1n 1.8 29.9n 1.8 30.1n 0 160n 0 160.2n 1.8 189.9n 1.8 190.1n 0)
vfb   fb 0        pwl(0 0 74.9n 0 75.1n 1.8 94.9n 1.8 95.1n 0 160.5n 0 160.7n 1.8 189.9n 1.8 190.1n 0)
vup   up 0        pwl(0 0 10.4n 0 10.6n 1.8 69.9n 1.8 70.1n 0 161n 0 161.2n 1.8)
vdn   dn 0        pwl(0 0 75.4n 0 75.6n 1.8 124.9n 1.8 125.1n 0 162n 0 162.2n 1.8 164n 1.8 164.2n 0)
vrefd refd 0      pwl(0 0 14.9n 0 15.1n 1.8 34.9n 1.8 35.1n 0 166n 0 166.2n 1.8 194.9n 1.8 195.1n 0)
vfbd  fbd 0       pwl(0 0 79.9n 0 80.1n 1.8 99.9n 1.8 100.1n 0 165.5n 0 165.7n 1.8 194.9n 1.8 195.1n 0)
.tran 0.02n 200n 0 0.1n
.control
run
let match_supply      = v(vdd)
let match_current     = i(vctl)
let match_up          = v(up)
let match_down        = v(dn)
let match_ref         = v(refi)
let match_fb          = v(fb)
let match_ref_delayed = v(refd)
let match_fb_delayed  = v(fbd)
let match_up_from     = 20e-9
let match_up_to       = 60e-9
let match_down_from   = 85e-9
let match_down_to     = 120e-9
let match_edges_from  = 150e-9
.endc
.include ../../benches/measure_match.inc
.end
