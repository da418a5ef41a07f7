dubramp gate_off: output gate closing and sleep with the oscillator stopped low
* ----------------------------------------------------------------------------
* gate_off.sp    gate closing and sleep current, OSC stopped
* ----------------------------------------------------------------------------
* OSC runs 32 pulses from 100 ns, long enough for CLK_READY to rise and the
* gate to open, and then stays low. EN falls 500 ns after the last pulse, so
* the gate must close and PD rise with no OSC edge.

.include ../circuits/dubramp.spice
.include lockdet_cosim.spice

.param t_stop = 2.0445u
.param t_off  = {t_stop + 500n}
.csparam enable_off = {t_off}
.csparam stop_time  = {t_stop}

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vload vload 0 {vdd}

* ---------------------------------------------------------------- reference and enable
* 4 MHz through 50 ohm with 1 ns edges; EN rises at 100 ns
vref  refsrc 0 pulse(0 {vdd} 50n 1n 1n 124n 250n)
rref  refsrc ref 50
ven   ensrc  0 pwl(0 0 100n 0 101n {vdd} {t_off} {vdd} {t_off + 1n} 0)
ren   ensrc  en 50

* ---------------------------------------------------------------- oscillator stand-in
* 7 ns pulses at 16 MHz through a kit buffer, 32 of them, then low
vosc  oscsrc 0 pulse(0 {vdd} 100n 0.2n 0.2n 7n 62.5n 32)
xbosc oscsrc 0 0 vdd vdd osc sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- blocks
* Control, bias, lock detector and output gate are wired as in the top level.
* The saw core, its reset logic and the pump are present because they draw
* most of the running current that PD must cut. VCTRL is held at 0.08 V,
* where the ramp stalls, so the saw's own OSC output (osc_core) stays idle
* and the gate sees only the stand-in. The filter is left out with BUSY low,
* and the divider and detector with SLIP low.
vctrl vctrl   0 0.08
vbusy busy    0 0
vslip slip    0 0
vup   up      0 0
vdn   dn      0 0

xctrl vdd 0 ref en bias_ok busy clk_on slip clk_ready refi pre run hold slp pd off dubramp_ctrl
xbias vdd 0 pd ib_saw ib_cp ib_lpf bias_ok dubramp_bias
xsaw  vdd 0 vctrl ib_saw pd rstg vref cmpb pb dubramp_saw
xsawc vdd 0 hold pd cmpb pb rstg osc_core dubramp_sawctl
xcp   vdd 0 up dn slp ib_cp vctrl dubramp_cp
xlock refi run slip clk_ready vdd 0 dubramp_lockdet
xout  vdd 0 osc clk_ready off clk clk_on dubramp_clkout

* ---------------------------------------------------------------- wire estimates
cw_refi  refi      0 10f
cw_run   run       0 15f
cw_hold  hold      0 5f
cw_pd    pd        0 15f
cw_off   off       0 5f
cw_slp   slp       0 5f
cw_biok  bias_ok   0 5f
cw_osc   osc       0 10f
cw_core  osc_core  0 10f
cw_rstg  rstg      0 5f
cw_cmpb  cmpb      0 3f
cw_pb    pb        0 3f
cw_vref  vref      0 5f
cw_ib    ib_lpf    0 5f
cw_rdy   clk_ready 0 10f
cw_clkon clk_on    0 5f

* ---------------------------------------------------------------- output load
xload1 clk 0 0 vload vload tree1 sky130_fd_sc_hd__clkbuf_4
xload2 clk 0 0 vload vload tree2 sky130_fd_sc_hd__clkbuf_4
xload3 clk 0 0 vload vload tree3 sky130_fd_sc_hd__clkbuf_4
xload4 clk 0 0 vload vload tree4 sky130_fd_sc_hd__clkbuf_4
cwire  clk 0 20f

.save v(en) v(clk) v(clk_on) v(clk_ready) v(pd) v(vdd) i(vdd)
.tran 0.1n {t_off + 2.1u} 0 2n

.control
run
let half = 0.5*mean(v(vdd))

* ---------------------------------------------------------------- gate opened
* The gate must have opened before OSC stopped, or the run says nothing
meas tran t_ready when v(clk_ready)=$&half rise=1
meas tran t_open when v(clk_on)=$&half rise=1
meas tran t_first when v(clk)=$&half rise=1
let ready_us = 1e6*t_ready
let open_us  = 1e6*t_open
let clk_us   = 1e6*t_first
print ready_us open_us clk_us
if t_first gt stop_time
  echo "gate_off: no CLK pulse before OSC stopped"
  quit 1
end

* ---------------------------------------------------------------- closing and sleep
* A CLK_ON that never falls, or a PD that never rises, is given the time to
* the end of the record, so the row fails with a figure.
meas tran t_en when v(en)=$&half fall=1
meas tran clk_on_at_en find v(clk_on) at=$&t_en
if clk_on_at_en lt half
  echo "gate_off: CLK_ON already low when EN fell"
  quit 1
end
let t_end = time[length(time) - 1]

let closed = (time gt t_en)*(v(clk_on) lt half)
if vecmax(closed) gt 0
  meas tran t_closed when v(clk_on)=$&half fall=1 td=$&enable_off
else
  echo "gate_off: CLK_ON still high when the record ends"
  let t_closed = t_end
end
let clk_on_off_ns = 1e9*(t_closed - t_en)

let asleep = (time gt t_en)*(v(pd) gt half)
if vecmax(asleep) gt 0
  meas tran t_pd when v(pd)=$&half rise=1 td=$&enable_off
else
  echo "gate_off: PD still low when the record ends"
  let t_pd = t_end
end
let pd_rise_ns = 1e9*(t_pd - t_en)

let window_start = t_en + 1u
let window_end   = window_start + 1u
meas tran i_supply avg i(vdd) from=$&window_start to=$&window_end
let idd_ua = -1e6*i_supply
print clk_on_off_ns pd_rise_ns idd_ua
.endc
.end
