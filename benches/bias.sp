dubramp bias: reference start-up at enable, or at power-up from 0 V
* ----------------------------------------------------------------------------
* bias.sp    reference start-up at enable and at power-up
* ----------------------------------------------------------------------------

.include ../circuits/dubramp.spice
.include lockdet_cosim.spice

* ---------------------------------------------------------------- case
* With ramp = 0 the supply is steady and EN steps at 100 ns. Otherwise the
* supply ramps from 0 V over ramp with EN tied to it, and state sets the
* release flops and the output gate's flops (1) or clears them (0). A row
* chooses both with at; each case is its own run, because the lock
* detector's co-simulation cannot be reloaded within one.
.param ramp     = 0
.param state    = 0
.param sup_rise = {max(ramp, 1n)}
.param en_delay = {ramp > 0 ? 1p : 100n}
.param en_rise  = {ramp > 0 ? ramp : 1n}
.csparam supply = {vdd}
.csparam ramp_s = {ramp}

* ---------------------------------------------------------------- supplies
vdd   vdd    0 pwl(0 0 {sup_rise} {vdd})
vload vload  0 pwl(0 0 {sup_rise} {vdd})

* ---------------------------------------------------------------- reference and enable
* 4 MHz through 50 ohm with 1 ns edges
vref  refsrc 0 pulse(0 {vdd} 50n 1n 1n 124n 250n)
rref  refsrc ref 50
ven   ensrc  0 pwl(0 0 {en_delay} 0 {en_delay + en_rise} {vdd})
ren   ensrc  en 50

* ---------------------------------------------------------------- macro
xdut vdd 0 ref en clk clk_ready dubramp

* ---------------------------------------------------------------- output load
* Four clock buffers of the clock tree, on the same supply, and 20 fF of wire
xload1 clk 0 0 vload vload tree1 sky130_fd_sc_hd__clkbuf_4
xload2 clk 0 0 vload vload tree2 sky130_fd_sc_hd__clkbuf_4
xload3 clk 0 0 vload vload tree3 sky130_fd_sc_hd__clkbuf_4
xload4 clk 0 0 vload vload tree4 sky130_fd_sc_hd__clkbuf_4
cwire  clk 0 20f

* ---------------------------------------------------------------- flop states
* Every other node starts at 0 V (uic), as at a power-up, because an
* operating point would clear the flops.
.ic v(xdut.xctrl.xfpre.m1)={0.9*state} v(xdut.xctrl.xfpre.m2)={0.9*(1-state)} v(xdut.xctrl.xfpre.mf)={0.9*state}
.ic v(xdut.xctrl.xfpre.s1)={0.9*(1-state)} v(xdut.xctrl.preq)={0.9*state} v(xdut.xctrl.preqn)={0.9*(1-state)}
.ic v(xdut.xctrl.xfrun.m1)={0.9*state} v(xdut.xctrl.xfrun.m2)={0.9*(1-state)} v(xdut.xctrl.xfrun.mf)={0.9*state}
.ic v(xdut.xctrl.xfrun.s1)={0.9*(1-state)} v(xdut.xctrl.runq)={0.9*state} v(xdut.xctrl.runqn)={0.9*(1-state)}
.ic v(xdut.xctrl.faultq)={0.9*state} v(xdut.xctrl.faultqn)={0.9*(1-state)}
.ic v(xdut.xctrl.xfack.m1)={0.9*state} v(xdut.xctrl.xfack.m2)={0.9*(1-state)} v(xdut.xctrl.xfack.mf)={0.9*state}
.ic v(xdut.xctrl.xfack.s1)={0.9*(1-state)} v(xdut.xctrl.ackq)={0.9*state} v(xdut.xctrl.ackqn)={0.9*(1-state)}
.ic v(xdut.xout.xs1.m1)={0.9*state} v(xdut.xout.xs1.m2)={0.9*(1-state)} v(xdut.xout.xs1.mf)={0.9*state}
.ic v(xdut.xout.xs1.s1)={0.9*(1-state)} v(xdut.xout.sync)={0.9*state} v(xdut.xout.syncn)={0.9*(1-state)}
.ic v(xdut.xout.xs2.m1)={0.9*state} v(xdut.xout.xs2.m2)={0.9*(1-state)} v(xdut.xout.xs2.mf)={0.9*state}
.ic v(xdut.xout.xs2.s1)={0.9*(1-state)} v(xdut.xout.armed)={0.9*state} v(xdut.xout.armedn)={0.9*(1-state)}
.ic v(xdut.xout.xlatch.m1)={0.9*state} v(xdut.xout.gate)={0.9*state} v(xdut.xout.gaten)={0.9*(1-state)}

* ---------------------------------------------------------------- analysis
* IB is the drain current of the bias block's output device for the saw.
* The step limit grows on the 100 us ramp, where REF's edges set the steps.
.save v(en) v(clk) v(clk_ready) v(xdut.run) @m.xdut.xbias.xpsaw.msky130_fd_pr__pfet_01v8[id]
.tran 0.1n {sup_rise + 1.5u} 0 {max(5n, ramp/5000)} uic

* ---------------------------------------------------------------- record
* The record ends once RUN has risen and at least 300 ns have passed since
* EN or the end of the ramp, so IB's last value is its settled one.
.control
let half = 0.5*supply
if ramp_s eq 0
  let t_quiet = 400n
else
  let t_quiet = ramp_s + 300n
end
stop when v(xdut.run) > $&half when time > $&t_quiet
run
let settle_signal    = @m.xdut.xbias.xpsaw.msky130_fd_pr__pfet_01v8[id]
let settle_tolerance = 0.01
.endc
.include measure_settle.inc

* ---------------------------------------------------------------- figures
* The release is RUN's first rise, so a RUN pulse that the release logic
* clears again still counts. At power-up the start-up time counts from the
* end of the ramp, and an IB that has settled before the supply arrives
* counts as zero. CLK is judged at power-up only, and only while CLK_READY
* is low: on a slow ramp the loop can lock before the record ends.
.control
meas tran t_run when v(xdut.run)=$&half rise=1
let release_gap_ns = 1e9*(t_run - settle_time)
print release_gap_ns

let ib_ua = 1e6*settle_final
print ib_ua

if ramp_s eq 0
  meas tran t_on when v(en)=$&half rise=1
else
  let t_on = ramp_s
  let clk_before_ready = v(clk)*(v(clk_ready) lt $&half)
  meas tran clk_powerup_v max clk_before_ready
  print clk_powerup_v
end
let startup_ns = 1e9*(settle_time - t_on)
if startup_ns lt 0
  let startup_ns = 0
end
print startup_ns
.endc
.end
