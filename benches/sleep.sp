dubramp sleep: supply current asleep with the reference running
* ----------------------------------------------------------------------------
* sleep.sp    supply current asleep, reference running
* ----------------------------------------------------------------------------

.include ../circuits/dubramp.spice
.include lockdet_cosim.spice

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vload vload 0 {vdd}

* ---------------------------------------------------------------- reference, enable held low
vref  refsrc 0 pulse(0 {vdd} 50n 1n 1n 124n 250n)
rref  refsrc ref 50
ven   ensrc  0 0
ren   ensrc  en 50

* ---------------------------------------------------------------- macro
xdut vdd 0 ref en clk clk_ready dubramp

* ---------------------------------------------------------------- output load
xload1 clk 0 0 vload vload tree1 sky130_fd_sc_hd__clkbuf_4
xload2 clk 0 0 vload vload tree2 sky130_fd_sc_hd__clkbuf_4
xload3 clk 0 0 vload vload tree3 sky130_fd_sc_hd__clkbuf_4
xload4 clk 0 0 vload vload tree4 sky130_fd_sc_hd__clkbuf_4
cwire  clk 0 20f

* Held control voltage near the lock point
.ic v(xdut.vctrl)=0.8 v(xdut.xlpf.vc1)=0.8

.save v(clk) i(vdd) v(xdut.pd)
.tran 0.1n 4u 0 2n

.control
run

* Four reference cycles after the start-up transient has died out
meas tran i_supply avg i(vdd) from=3u to=4u
meas tran pd_level min v(xdut.pd) from=3u to=4u
meas tran clk_max  max v(clk)     from=3u to=4u
let idd_ua = -1e6*i_supply
print idd_ua
.endc
.end
