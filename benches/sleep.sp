dubramp sleep: supply current asleep after a run and sleep entry
* ----------------------------------------------------------------------------
* sleep.sp    supply current asleep after a run, reference running
* ----------------------------------------------------------------------------
* The filter starts near the lock voltage, which keeps the cold-start preset
* off, so RUN rises at the second reference edge after EN. EN falls 3 ns
* after edge 4, once the saw, the divider and the pump have run for two
* reference cycles, and the current is taken over the last 10 us of 20 us
* asleep.

.include ../circuits/dubramp.spice
.include lockdet_cosim.spice

.param t_off = 1.0535u
.csparam sleep_entry = {t_off}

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

.save v(vdd) i(vdd) v(en) v(xdut.run) v(xdut.pd)
.tran 0.1n {t_off + 20u} 0 2n

.control
run
let half    = 0.5*mean(v(vdd))
let t_quiet = sleep_entry + 10e-6
let t_end   = sleep_entry + 20e-6

* ---------------------------------------------------------------- awake before sleep
* RUN must rise before EN falls and PD must rise after it, or these measures
* fail and void the run
meas tran t_run  when v(xdut.run)=$&half rise=1 to=$&sleep_entry
meas tran t_down when v(xdut.pd)=$&half rise=1 td=$&sleep_entry
let run_us       = 1e6*t_run
let powerdown_us = 1e6*t_down

meas tran i_supply avg i(vdd) from=$&t_quiet to=$&t_end
let idd_ua = -1e6*i_supply
print run_us powerdown_us idd_ua
.endc
.end
