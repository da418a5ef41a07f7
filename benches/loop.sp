dubramp loop: cold start from a discharged filter, 70 reference cycles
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

.save v(clk) v(clk_ready) v(vdd) i(vdd) v(xdut.vctrl)
.tran 0.1n 18u 0 1n

.control
run

* ---------------------------------------------------------------- enable to ready
let half = 0.5*mean(v(vdd))
meas tran t_ready when v(clk_ready)=$&half rise=1
let ready_cycles = (t_ready - 200.5e-9)/250e-9

* ---------------------------------------------------------------- locked window
* The last 20 reference cycles
let window_start = 12.9e-6
meas tran i_supply avg i(vdd) from=12.9u to=17.9u
meas tran v_lock avg v(xdut.vctrl) from=12.9u to=17.9u
let idd_ua = -1e6*i_supply

print ready_cycles idd_ua v_lock
.endc
.include measure_period.inc
.end
