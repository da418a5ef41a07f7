dubramp wake_phase: enable from sleep at the phase en_phase, held filter
* ----------------------------------------------------------------------------
* wake_phase.sp    enable from sleep at one phase of the reference
* ----------------------------------------------------------------------------
* The macro starts asleep with REF running and VCTRL held near the lock
* voltage of slow at 85 C, and EN rises en_phase after the reference edge at
* 2.0505 us. Only the release and the first compares are simulated, so the
* sweep over the reference period costs a few minutes a phase. The wake bench
* runs the worst phase after a real lock, sleep entry and 50 us asleep.

.include ../circuits/dubramp.spice
.include lockdet_cosim.spice

.param phase = {en_phase}
.param t_on  = {2.0505u + phase}
.param t_end = {t_on + 3.5u}

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vload vload 0 {vdd}

* ---------------------------------------------------------------- reference and enable
vref  refsrc 0 pulse(0 {vdd} 50n 1n 1n 124n 250n)
rref  refsrc ref 50
ven   ensrc  0 pwl(0 0 {t_on} 0 {t_on+1n} {vdd})
ren   ensrc  en 50

* ---------------------------------------------------------------- macro
xdut vdd 0 ref en clk clk_ready dubramp

* ---------------------------------------------------------------- output load
xload1 clk 0 0 vload vload tree1 sky130_fd_sc_hd__clkbuf_4
xload2 clk 0 0 vload vload tree2 sky130_fd_sc_hd__clkbuf_4
xload3 clk 0 0 vload vload tree3 sky130_fd_sc_hd__clkbuf_4
xload4 clk 0 0 vload vload tree4 sky130_fd_sc_hd__clkbuf_4
cwire  clk 0 20f

* held control voltage, from the tune bench at slow and 85 C
.ic v(xdut.vctrl)=0.95 v(xdut.xlpf.vc1)=0.95

.save v(clk) v(clk_ready) v(vdd) v(en) v(xdut.run)
.tran 0.1n {t_end} 0 2n

.control
run
let half = 0.5*mean(v(vdd))
meas tran t_on    when v(en)=$&half rise=1
meas tran t_run   when v(xdut.run)=$&half rise=1 td=$&t_on
meas tran t_ready when v(clk_ready)=$&half rise=1 td=$&t_on
let run_cycles   = (t_run - t_on)/250e-9
let ready_cycles = (t_ready - t_on)/250e-9
print run_cycles ready_cycles
let window_start = t_on
.endc
.include measure_runt.inc
.end
