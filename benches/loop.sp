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
* 4 MHz through 50 ohm with 1 ns edges; EN rises at 200 ns
vref  refsrc 0 pulse(0 {vdd} 50n 1n 1n 124n 250n)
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

.save v(clk) v(clk_ready) v(vdd) i(vdd) v(en) v(xdut.vctrl) v(xdut.run)

* ---------------------------------------------------------------- flop record
* Saved for the fidelity runs, which look for flop edges with no cause
.save v(xdut.refi) v(xdut.fb) v(xdut.up) v(xdut.dn) v(xdut.slip) v(xdut.xpfd.resetn) v(xdut.xpfd.refsample) v(xdut.xpfd.fbsample) v(xdut.xdiv.clock) v(xdut.xdiv.q1)
.tran 0.1n 17.1u 0 2n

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
.end
