* ----------------------------------------------------------------------------
* wake.inc    lock, sleep inside a CLK pulse, 50 us asleep, wake
* ----------------------------------------------------------------------------
* Reference edges cross half the supply at 50.5 ns + k 250 ns. The filter
* starts near the corner's lock voltage and EN rises at 200 ns. EN
* falls 3 ns after the reference edge that comes settle_cycles after
* CLK_READY rises, inside the CLK pulse that a locked loop puts there, and
* rises again en_phase after the edge 200 cycles (50 us) later. The record
* ends 1 us after CLK_READY rises again.

.include ../circuits/dubramp.spice
.include lockdet_cosim.spice

.param settle_cycles = 8
.param lock_limit    = 10.5u
.param t_end         = {lock_limit + 0.25u*settle_cycles + 54u + en_phase}

.csparam supply        = {vdd}
.csparam en_delay      = {en_phase}
.csparam settle_count  = {settle_cycles}
.csparam lock_deadline = {lock_limit}

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vload vload 0 {vdd}

* ---------------------------------------------------------------- reference and enable
* The control block below adds EN's fall and rise once the loop has locked
vref  refsrc 0 pulse(0 {vdd} 50n 1n 1n 124n 250n)
rref  refsrc ref 50
ven   ensrc  0 pwl(0 0 200n 0 201n {vdd})
ren   ensrc  en 50

* ---------------------------------------------------------------- macro
xdut vdd 0 ref en clk clk_ready dubramp

* ---------------------------------------------------------------- output load
xload1 clk 0 0 vload vload tree1 sky130_fd_sc_hd__clkbuf_4
xload2 clk 0 0 vload vload tree2 sky130_fd_sc_hd__clkbuf_4
xload3 clk 0 0 vload vload tree3 sky130_fd_sc_hd__clkbuf_4
xload4 clk 0 0 vload vload tree4 sky130_fd_sc_hd__clkbuf_4
cwire  clk 0 20f

* ---------------------------------------------------------------- filter near lock
* The filter starts near the corner's lock voltage at 85 C (0.87 V at tt,
* 1.01 V at slow, 0.75 V at fast), the corners told apart by their supply.
* A start above 0.25 V keeps the cold-start preset off.
.param vctrl_start = {vdd < 1.65 ? 1.01 : (vdd > 1.9 ? 0.75 : 0.87)}
.ic v(xdut.vctrl)={vctrl_start} v(xdut.xlpf.vc1)={vctrl_start}

.save v(clk) v(clk_ready) v(vdd) i(vdd) v(en) v(xdut.vctrl) v(xdut.run)

* ---------------------------------------------------------------- flop record
* Saved for the fidelity runs, which look for flop edges with no cause
.save v(xdut.refi) v(xdut.fb) v(xdut.up) v(xdut.dn) v(xdut.slip) v(xdut.xpfd.resetn) v(xdut.xpfd.refsample) v(xdut.xpfd.fbsample) v(xdut.xdiv.clock) v(xdut.xdiv.q1)
.save v(xdut.xctrl.faultq) v(xdut.xctrl.faultset) v(xdut.xctrl.faultclr) v(xdut.xctrl.ackq) v(xdut.xout.gate) v(xdut.xout.keep) v(xdut.xout.open) v(xdut.off)
.tran 0.1n {t_end} 0 2n

.control
* ---------------------------------------------------------------- run to lock
let half_supply = 0.5*supply
stop when time > 0.5u when v(clk_ready) > $&half_supply
stop when time > $&lock_deadline
run
delete all
let t_stop = time[length(time)-1]
if v(clk_ready)[length(time)-1] lt half_supply
  echo "wake: CLK_READY still low at $&t_stop s, no sleep entry"
  quit 1
end

* ---------------------------------------------------------------- sleep and wake times
* EN's fall and rise are written into its source while the record is still
* short of both
let edge_off  = floor((t_stop - 50.5e-9)/250e-9) + 1 + settle_count
let t_off     = 50.5e-9 + 250e-9*edge_off + 3e-9
let t_en_on   = 50.5e-9 + 250e-9*(edge_off + 200) + en_delay
let t_off_1   = t_off + 1e-9
let t_en_on_1 = t_en_on + 1e-9
let t_armed   = t_en_on + 0.5e-6
let t_limit   = t_en_on + 3.5e-6
alter ven pwl = [ 0 0 200e-9 0 201e-9 $&supply $&t_off $&supply $&t_off_1 0 $&t_en_on 0 $&t_en_on_1 $&supply ]

* ---------------------------------------------------------------- wake to ready
* The record ends 1 us (16 released pulses) after CLK_READY rises again, or
* 3.5 us after the wake, where a failed ready measure then voids the run
stop when time > $&t_armed when v(clk_ready) > $&half_supply
stop when time > $&t_limit
resume
delete all
let t_record = time[length(time)-1] + 1e-6
if t_record lt t_limit
  stop when time > $&t_record
  resume
end
if $?fidelity_raw
  write fidelity.raw
end

let half = 0.5*mean(v(vdd))
meas tran t_first when v(en)=$&half rise=1
meas tran t_on when v(en)=$&half rise=2

* ---------------------------------------------------------------- lock before sleep
* A loop that never locked would make every figure below meaningless, so
* CLK_READY must rise before EN falls, or this measure fails and voids the
* run.
meas tran t_ready_first when v(clk_ready)=$&half rise=1 to=$&t_off
meas tran ready_at_sleep find v(clk_ready) at=$&t_off
let first_ready_cycles = (t_ready_first - t_first)/250e-9
let clk_ready_at_sleep_v = ready_at_sleep

* ---------------------------------------------------------------- control voltage across sleep
let t_entry  = t_off - 5e-9
let t_held   = t_off + 1e-6
let t_before = t_on - 10e-9
meas tran v_entry  find v(xdut.vctrl) at=$&t_entry
meas tran v_held   find v(xdut.vctrl) at=$&t_held
meas tran v_before find v(xdut.vctrl) at=$&t_before
meas tran t_run    when v(xdut.run)=$&half rise=1 td=$&t_on
meas tran v_run    find v(xdut.vctrl) at=$&t_run
let vctrl_at_sleep_v = v_entry
let sleep_step_mv    = 1000*(v_held - v_entry)
let sleep_change_mv  = 1000*(v_before - v_held)
let wake_step_mv     = 1000*(v_run - v_before)
meas tran clk_at_en_fall find v(clk) at=$&t_off

* ---------------------------------------------------------------- current asleep
let t_quiet = t_off + 20e-6
let t_wake  = t_on - 1e-6
meas tran i_asleep avg i(vdd) from=$&t_quiet to=$&t_wake
let sleep_idd_ua = -1e6*i_asleep

let sleep_entry_us = 1e6*t_off
print first_ready_cycles clk_ready_at_sleep_v vctrl_at_sleep_v clk_at_en_fall sleep_entry_us
print sleep_step_mv sleep_change_mv wake_step_mv sleep_idd_ua

* ---------------------------------------------------------------- ready after wake
let t_from = t_before
.endc
.include measure_ready.inc

.control
* ---------------------------------------------------------------- pulses
* From 0.5 us before sleep to the end, starting between two locked pulses
let window_start = t_off - 0.5e-6 + 30e-9
.endc
.include measure_runt.inc
