dubramp loop: cold start from a discharged filter to 20 cycles after lock
* ----------------------------------------------------------------------------
* loop.sp    whole loop locking from a discharged filter
* ----------------------------------------------------------------------------

.include ../circuits/dubramp.spice
.include lockdet_cosim.spice

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vload vload 0 {vdd}

* ---------------------------------------------------------------- reference and enable
* 4 MHz through 50 ohm with 1 ns edges; EN rises at 200 ns. The gate and the
* extra pulse are changed by the record's control once the loop has locked.
vrefp refp    0 pulse(0 {vdd} 50n 1n 1n 124n 250n)
vrefg refgate 0 dc 1
vrefx refx    0 pwl(0 0 1 0)
bref  refsrc  0 v = v(refp)*v(refgate) + v(refx)
rref  refsrc ref 50
ven   ensrc  0 pwl(0 0 200n 0 201n {vdd})
ren   ensrc  en 50

* ---------------------------------------------------------------- macro
xdut vdd 0 ref en clk clk_ready dubramp

* ---------------------------------------------------------------- output load
* Four clock buffers of the clock tree, on their own supply, and 20 fF of wire
xload1 clk 0 0 vload vload tree1 sky130_fd_sc_hd__clkbuf_4
xload2 clk 0 0 vload vload tree2 sky130_fd_sc_hd__clkbuf_4
xload3 clk 0 0 vload vload tree3 sky130_fd_sc_hd__clkbuf_4
xload4 clk 0 0 vload vload tree4 sky130_fd_sc_hd__clkbuf_4
cwire  clk 0 20f

* ---------------------------------------------------------------- discharged filter
.ic v(xdut.vctrl)=0 v(xdut.xlpf.vc1)=0

.save v(clk) v(clk_ready) v(vdd) i(vdd) v(en) v(xdut.vctrl) v(xdut.run) v(xdut.clk_on)
.csparam supply = {vdd}

* ---------------------------------------------------------------- flop record
* Saved for the fidelity runs, which look for flop edges with no cause
.save v(xdut.refi) v(xdut.fb) v(xdut.up) v(xdut.dn) v(xdut.slip) v(xdut.xpfd.resetn) v(xdut.xpfd.refsample) v(xdut.xpfd.fbsample) v(xdut.xdiv.clock) v(xdut.xdiv.q1)
.save v(xdut.xctrl.faultq) v(xdut.xctrl.faultset) v(xdut.xctrl.faultclr) v(xdut.xctrl.ackq) v(xdut.xout.gate) v(xdut.xout.keep) v(xdut.xout.open) v(xdut.off)
* The stop time only bounds the record, which the control below ends. A
* transient that reaches it cannot be resumed, so it lies past the longest
* record: lock at 8 us, the locked window and both disturbances.
.tran 0.1n 40u 0 2n

.control
* ---------------------------------------------------------------- run to lock
* The record ends 7.15 us after CLK_READY rises, which holds the 20 locked
* reference cycles that are measured. A loop that never locks runs to the
* stop time, and its failed measures void the run. A macro whose supply
* detector never passes keeps RUN low, and its record ends at 4 us.
stop when time > 0.5u when v(clk_ready) > 0.6
stop when time > 4u when v(xdut.run) < 0.3
run
delete all
if v(xdut.run)[length(time)-1] gt 0.3
  let t_hold = time[length(time)-1] + 7.15e-6
  stop when time > $&t_hold
  resume
end
if $?fidelity_raw
  write fidelity.raw
end

* ---------------------------------------------------------------- enable to ready
let t_from = 0
.endc
.include measure_ready.inc

.control
* ---------------------------------------------------------------- locked window
* 20 reference cycles from 2 us after CLK_READY. The loop is still settling
* in the first cycles after the release, when the spread at tt was 1.51 %.
let window_start = t_ready + 2e-6
let window_end   = window_start + 5e-6
meas tran i_supply avg i(vdd) from=$&window_start to=$&window_end
meas tran v_lock avg v(xdut.vctrl) from=$&window_start to=$&window_end
let idd_ua = -1e6*i_supply

print idd_ua v_lock
.endc
.include measure_period.inc

.control
* ---------------------------------------------------------------- reference disturbances
* The locked record goes on: REF stops low for 2 us and starts again, and
* once CLK_READY is back, one extra 20 ns REF pulse comes 155 ns after a
* rising edge, in the low half. REF's rising edges cross half the supply at
* 50.5 ns + k 250 ns, and the gate and the extra pulse change while REF is
* low. The 1.4 V point judges the lock alone and ends here.
let slip_cases = supply gt 1.45
if slip_cases
  let t_now     = time[length(time)-1]
  let t_miss    = 50.5e-9 + 250e-9*(floor((t_now + 60e-9 - 50.5e-9)/250e-9) + 1)
  let t_cut     = t_miss - 50e-9
  let t_back    = t_miss + 2e-6
  let t_restore = t_back - 50e-9

  delete all
  stop when time > $&t_cut
  resume
  alter vrefg dc = 0
  delete all
  stop when time > $&t_restore
  resume
  alter vrefg dc = 1

  * back to CLK_READY, at most 24 reference cycles after REF returns
  let t_limit = t_back + 6e-6
  delete all
  stop when time > $&t_back when v(clk_ready) > 0.6
  stop when time > $&t_limit
  resume

  let t_extra_cycle = 50e-9 + 250e-9*(floor((time[length(time)-1] + 1e-6 - 50e-9)/250e-9) + 1)
  let t_extra   = t_extra_cycle + 155e-9
  let t_extra_1 = t_extra + 1e-9
  let t_extra_2 = t_extra + 20e-9
  let t_extra_3 = t_extra + 21e-9
  let t_armed   = t_extra + 300e-9
  let t_limit   = t_extra + 6.5e-6
  alter vrefx pwl = [ 0 0 $&t_extra 0 $&t_extra_1 $&supply $&t_extra_2 $&supply $&t_extra_3 0 ]
  delete all
  stop when time > $&t_armed when v(clk_ready) > 0.6
  stop when time > $&t_limit
  resume
  let t_end = time[length(time)-1] + 0.5e-6
  delete all
  stop when time > $&t_end
  resume
  * The last saved point may lie a step short of the stop; a record that
  * restarted from zero lies microseconds short
  if time[length(time)-1] lt t_end - 10e-9
    echo "loop: the record ended before its last stop"
    quit 1
  end
  if $?fidelity_raw
    write fidelity.raw
  end

  let slip_vctrl = v(xdut.vctrl)
  let slip_run   = v(xdut.run)
  let slip_gate  = v(xdut.clk_on)
end
.endc

.control
* ---------------------------------------------------------------- reference lost
if slip_cases
  let slip_edge = t_miss
  let slip_back = t_back
  let slip_end  = t_extra
.endc
.include measure_slip.inc
.control
* ---------------------------------------------------------------- extra reference pulse
  let slip_edge = t_extra + 0.5e-9
  let slip_back = t_extra_cycle + 250.5e-9
  let slip_end  = time[length(time)-1]
.endc
.include measure_slip.inc
.control
* ---------------------------------------------------------------- pulses across both
  let window_start = t_miss - 0.5e-6 + 33e-9
.endc
.include measure_runt.inc
.control
end
.endc
.end
