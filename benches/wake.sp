dubramp wake: lock, sleep inside a CLK pulse, 50 us asleep, wake
* ----------------------------------------------------------------------------
* wake.sp    sleep entry, 50 us asleep and wake-up
* ----------------------------------------------------------------------------

.include ../circuits/dubramp.spice
.include lockdet_cosim.spice

* ---------------------------------------------------------------- timing
* Reference edges at 50.5 ns + k 250 ns. EN falls 3 ns after edge 50, inside the
* CLK pulse that a locked loop puts there, and rises 0.436 cycles off an edge.
.param t_off = 12.5535u
.param t_on  = 62.66u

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

.save v(clk) v(clk_ready) v(vdd) v(xdut.vctrl)
.tran 0.1n 65.7u 0 2n

.control
run
let half = 0.5*mean(v(vdd))
let t_off = 12.5535e-6
let t_on  = 62.66e-6

* ---------------------------------------------------------------- ready after wake
meas tran t_ready when v(clk_ready)=$&half rise=1 td=$&t_on
let ready_cycles = (t_ready - t_on - 0.5e-9)/250e-9

* ---------------------------------------------------------------- control voltage across sleep
meas tran v_asleep find v(xdut.vctrl) at=$&t_off+1e-6
let t_before = t_on - 10e-9
let t_after  = t_on + 300e-9
meas tran v_before find v(xdut.vctrl) at=$&t_before
meas tran v_after  find v(xdut.vctrl) at=$&t_after
let vctrl_step_mv   = 1000*(v_after - v_before)
let sleep_change_mv = 1000*(v_before - v_asleep)
meas tran clk_at_en_fall find v(clk) at=$&t_off

* ---------------------------------------------------------------- pulses
* From 0.5 us before sleep to the end, starting between two locked pulses
let window_start = t_off - 0.5e-6 + 30e-9

print ready_cycles vctrl_step_mv sleep_change_mv clk_at_en_fall
.endc
.include measure_runt.inc
.end
