dubramp gate: CLK_READY switching across the OSC edges
* ----------------------------------------------------------------------------
* gate.sp    output gate with CLK_READY near OSC edges
* ----------------------------------------------------------------------------
* CLK_READY changes 0.3, 0.1 and 0 ns before and after OSC's rising edges
* (OSC rises at 100 ns + k 62.5 ns) and its falling edges 6 ns later, six
* periods apart, and also where EN falling would drop it asynchronously.

.include ../circuits/dubramp.spice

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vload vload 0 {vdd}

* ---------------------------------------------------------------- stimulus through kit buffers
vosc   oscsrc 0 pulse(0 {vdd} 100n 0.2n 0.2n 6n 62.5n)
xbosc  oscsrc 0 0 vdd vdd osc sky130_fd_sc_hd__buf_2
vrdy   rdysrc 0 pwl(0 {vdd} 724.65n {vdd} 724.75n 0 1099.85n 0 1099.95n {vdd} 1474.95n {vdd} 1475.05n 0 1850.05n 0 1850.15n {vdd} 2225.25n {vdd} 2225.35n 0 2605.65n 0 2605.75n {vdd} 2980.85n {vdd} 2980.95n 0 3355.95n 0 3356.05n {vdd} 3731.05n {vdd} 3731.15n 0 4106.25n 0 4106.35n {vdd} 4474.75n {vdd} 4474.85n 0 4850.15n 0 4850.25n {vdd})
xbrdy  rdysrc 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
voff   offsrc 0 0
roff   offsrc off 1k

* ---------------------------------------------------------------- gate and its load
xdut  vdd 0 osc ready off clk clk_on dubramp_clkout
xload1 clk 0 0 vload vload tree1 sky130_fd_sc_hd__clkbuf_4
xload2 clk 0 0 vload vload tree2 sky130_fd_sc_hd__clkbuf_4
xload3 clk 0 0 vload vload tree3 sky130_fd_sc_hd__clkbuf_4
xload4 clk 0 0 vload vload tree4 sky130_fd_sc_hd__clkbuf_4
cwire  clk 0 20f
cwosc  osc 0 10f

.save v(clk) v(vdd) v(clk_on)
.tran 0.02n 5.3u 0 0.5n

.control
run
* The gate opens from the flops' start-up state during the first pulses, so
* the window starts once it has run steadily, between two pulses
let window_start = 320e-9
.endc
.include measure_runt.inc
.end
