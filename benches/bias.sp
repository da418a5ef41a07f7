dubramp bias: reference start-up at enable and at power-up
* ----------------------------------------------------------------------------
* bias.sp    reference start-up at enable and power-up
* ----------------------------------------------------------------------------

.include ../circuits/dubramp.spice

* ---------------------------------------------------------------- rig
* Control, reference, the three clients that mirror IB, and the output gate. The pump's share
* of IB is brought out, so that an ammeter can sit between bias and pump.
.subckt startup_rig vdd ref en run ok ib_out ib_in clk
xctrl vdd 0 ref en ok busy clk_on refi pre run hold slp pd off dubramp_ctrl
xbias vdd 0 pd ib_saw ib_out ib_lpf ok dubramp_bias
xsaw  vdd 0 vctrl ib_saw hold pd osc vref dubramp_saw
xcp   vdd 0 up dn slp ib_in vctrl dubramp_cp
xlpf  vdd 0 vctrl vref ib_lpf pre busy dubramp_lpf
rup    up     0 1k
rdn    dn     0 1k
xout  vdd 0 osc ready off clk clk_on dubramp_clkout
* the lock detector holds CLK_READY low while RUN is low
rready ready  0 1k
cw_clk clk    0 30f
.ends startup_rig

* ---------------------------------------------------------------- reference clock
vref refsrc 0 pulse(0 {vdd} 50n 1n 1n 124n 250n)
rref refsrc ref 50

* ---------------------------------------------------------------- enable step
* Supply steady, EN rises at 100 ns
vdde  vdde  0 {vdd}
vene  ensrc 0 pwl(0 0 100n 0 101n {vdd})
rene  ensrc ene 50
xe    vdde ref ene rune oke ibe ibe_in clke startup_rig
vame  ibe ibe_in 0

* ---------------------------------------------------------------- power-up, EN high
* The supply ramps from 0.9 V, where the release flops hold the state that
* .ic gives them, to vdd in 100 ns. Copy 1 starts with PRE, RUN and the output
* gate's flops set, copy 0 with them clear. The run starts from those states with every other node at
* 0 V (uic), as at a power-up, because an operating point would clear them.
vdd1  vdd1  0 pwl(0 0.9 50n 0.9 150n {vdd})
xp1   vdd1 ref vdd1 run1 ok1 ib1 ib1_in clk1 startup_rig
vam1  ib1 ib1_in 0
vdd0  vdd0  0 pwl(0 0.9 50n 0.9 150n {vdd})
xp0   vdd0 ref vdd0 run0 ok0 ib0 ib0_in clk0 startup_rig
vam0  ib0 ib0_in 0
.ic v(xp1.xctrl.preq)=0.9 v(xp1.xctrl.preqn)=0 v(xp1.xctrl.runq)=0.9 v(xp1.xctrl.runqn)=0
.ic v(xp1.xout.sync)=0.9 v(xp1.xout.syncn)=0 v(xp1.xout.gate)=0.9 v(xp1.xout.gaten)=0
.ic v(xp0.xctrl.preq)=0 v(xp0.xctrl.preqn)=0.9 v(xp0.xctrl.runq)=0 v(xp0.xctrl.runqn)=0.9

.save v(clk1) v(clk0) v(ene) i(vame) i(vam1) i(vam0) v(rune) v(run1) v(run0) v(oke) v(ok1) v(ok0) v(vdde) v(vdd1)
.tran 0.05n 1.6u 0 1n uic

.control
run
let half = 0.5*v(vdde)[0]

* ---------------------------------------------------------------- enable
meas tran t_en when v(ene)=$&half rise=1
meas tran ie_final avg i(vame) from=1.4u to=1.6u
let dev_e = abs(i(vame) - ie_final)/abs(ie_final)
let late_e = time*(dev_e gt 0.01)
let startup_ns = 1e9*(vecmax(late_e) - t_en)
print startup_ns

* ---------------------------------------------------------------- power-up
* Settling counts from the supply reaching 95% of vdd, and RUN must rise only
* after the reference has settled.
let t95 = 50e-9 + 100e-9*(0.95*v(vdde)[0] - 0.9)/(v(vdde)[0] - 0.9)
meas tran i1_final avg i(vam1) from=1.4u to=1.6u
meas tran i0_final avg i(vam0) from=1.4u to=1.6u
let late_1 = time*(abs(i(vam1) - i1_final)/abs(i1_final) gt 0.01)
let late_0 = time*(abs(i(vam0) - i0_final)/abs(i0_final) gt 0.01)
let settle_1 = vecmax(late_1)
let settle_0 = vecmax(late_0)
let startup_ns = 1e9*(settle_1 - t95)
if startup_ns lt 0
  let startup_ns = 0
end
print startup_ns
let startup_ns = 1e9*(settle_0 - t95)
if startup_ns lt 0
  let startup_ns = 0
end
print startup_ns

meas tran t_run1 when v(run1)=$&half rise=1 td=100n
meas tran t_run0 when v(run0)=$&half rise=1 td=100n
meas tran run1_start max v(run1) from=0 to=2n
let release_gap_ns = 1e9*(t_run1 - settle_1)
print release_gap_ns
let release_gap_ns = 1e9*(t_run0 - settle_0)
print release_gap_ns
print run1_start

* CLK must stay low at power-up, because CLK_READY is low throughout
meas tran clk_powerup_v max v(clk1) from=0 to=1.6u
print clk_powerup_v
meas tran clk_powerup_v max v(clk0) from=0 to=1.6u
print clk_powerup_v
.endc
.end
