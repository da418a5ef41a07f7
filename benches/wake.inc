* ----------------------------------------------------------------------------
* wake.inc    lock, sleep inside a CLK pulse, 50 us asleep, wake
* ----------------------------------------------------------------------------
* Reference edges cross half the supply at 50.5 ns + k 250 ns. The loop
* locks from a discharged filter after EN rises at 200 ns. EN falls 3 ns
* after edge 42, inside the CLK pulse that a locked loop puts there, and
* rises again en_phase after edge 242, 50 us later.

.include ../circuits/dubramp.spice
.include lockdet_cosim.spice

.param t_off = 10.5535u
.param t_on  = {60.5505u + en_phase}
.param t_end = {t_on + 3.5u}

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vload vload 0 {vdd}

* ---------------------------------------------------------------- reference and enable
vref  refsrc 0 pulse(0 {vdd} 50n 1n 1n 124n 250n)
rref  refsrc ref 50
ven   ensrc  0 pwl(0 0 200n 0 201n {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
ren   ensrc  en 50

* ---------------------------------------------------------------- macro
xdut vdd 0 ref en clk clk_ready dubramp

* ---------------------------------------------------------------- output load
xload1 clk 0 0 vload vload tree1 sky130_fd_sc_hd__clkbuf_4
xload2 clk 0 0 vload vload tree2 sky130_fd_sc_hd__clkbuf_4
xload3 clk 0 0 vload vload tree3 sky130_fd_sc_hd__clkbuf_4
xload4 clk 0 0 vload vload tree4 sky130_fd_sc_hd__clkbuf_4
cwire  clk 0 20f

.ic v(xdut.vctrl)=0 v(xdut.xlpf.vc1)=0

.save v(clk) v(clk_ready) v(vdd) i(vdd) v(en) v(xdut.vctrl) v(xdut.run)

* ---------------------------------------------------------------- flop record
* Saved for the fidelity runs, which look for flop edges with no cause
.save v(xdut.refi) v(xdut.fb) v(xdut.up) v(xdut.dn) v(xdut.slip) v(xdut.xpfd.resetn) v(xdut.xpfd.refsample) v(xdut.xpfd.fbsample) v(xdut.xdiv.clock) v(xdut.xdiv.q1)
.tran 0.1n {t_end} 0 2n

.control
run
if $?fidelity_raw
  write fidelity.raw
end
let half  = 0.5*mean(v(vdd))
let t_off = 10.5535e-6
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

print first_ready_cycles clk_ready_at_sleep_v vctrl_at_sleep_v clk_at_en_fall
print sleep_step_mv sleep_change_mv wake_step_mv sleep_idd_ua

* ---------------------------------------------------------------- ready after wake
let t_from = t_before
.endc
.include measure_ready.inc

.control
* ---------------------------------------------------------------- pulses
* From 0.5 us before sleep to the end, starting between two locked pulses
let window_start = 10.5535e-6 - 0.5e-6 + 30e-9
.endc
.include measure_runt.inc
