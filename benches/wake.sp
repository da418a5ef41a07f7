dubramp wake: lock, sleep inside a CLK pulse, 50 us asleep, wake
* ----------------------------------------------------------------------------
* wake.sp    sleep entry, 50 us asleep and wake-up
* ----------------------------------------------------------------------------

* EN rises again at the worst phase of the enable-phase sweep
.param en_phase = 62n

.include wake.inc
.end
