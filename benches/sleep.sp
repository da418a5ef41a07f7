dubramp sleep: supply current asleep after a locked run and sleep entry
* ----------------------------------------------------------------------------
* sleep.sp    supply current asleep after a run, reference running
* ----------------------------------------------------------------------------
* The filter starts near the lock voltage, so the loop locks within a few
* reference cycles. EN falls 3 ns after reference edge 20, inside a CLK
* pulse, and the current is taken over the last 10 us of 20 us asleep.

.include ../circuits/dubramp.spice
.include lockdet_cosim.spice

.param t_off = 5.0535u

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vload vload 0 {vdd}

* ---------------------------------------------------------------- reference and enable
vref  refsrc 0 pulse(0 {vdd} 50n 1n 1n 124n 250n)
rref  refsrc ref 50
ven   ensrc  0 pwl(0 0 200n 0 201n {vdd} {t_off} {vdd} {t_off+1n} 0)
ren   ensrc  en 50

* ---------------------------------------------------------------- macro
xdut vdd 0 ref en clk clk_ready dubramp

* ---------------------------------------------------------------- output load
xload1 clk 0 0 vload vload tree1 sky130_fd_sc_hd__clkbuf_4
xload2 clk 0 0 vload vload tree2 sky130_fd_sc_hd__clkbuf_4
xload3 clk 0 0 vload vload tree3 sky130_fd_sc_hd__clkbuf_4
xload4 clk 0 0 vload vload tree4 sky130_fd_sc_hd__clkbuf_4
cwire  clk 0 20f

.ic v(xdut.vctrl)=0.85 v(xdut.xlpf.vc1)=0.85

.save v(clk_ready) v(vdd) i(vdd)
.tran 0.1n 25.05u 0 2n

.control
run
let half = 0.5*mean(v(vdd))

* The loop must have released the clock before sleep, or this measure fails
* and voids the run
meas tran t_ready when v(clk_ready)=$&half rise=1 to=5.05u
meas tran t_sleep when v(clk_ready)=$&half fall=1
let ready_us = 1e6*t_ready
let sleep_us = 1e6*t_sleep

meas tran i_supply avg i(vdd) from=15.05u to=25.05u
let idd_ua = -1e6*i_supply
print ready_us sleep_us idd_ua
.endc
.end
