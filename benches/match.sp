dubramp match: pump current match and detector reset pulse against the lock window
* ----------------------------------------------------------------------------
* match.sp    pump match and lock-window margin under mismatch
* ----------------------------------------------------------------------------

.include ../circuits/bias.spice
.include ../circuits/cp.spice
.include ../circuits/pfd.spice

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}

* ---------------------------------------------------------------- stimulus through kit buffers
* PD falls at 20 ns and RUN rises at 150 ns, once IB has settled. REFI then
* leads FB by 150 ns (UP alone), FB leads REFI by 150 ns (DN alone), and
* both rise together at 700 ns for the reset pulse and the window delay.
vpd    pdsrc  0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
xbpd   pdsrc  0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vrun   runsrc 0 pwl(0 0 150n 0 150.5n {vdd})
xbrun  runsrc 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
vref   refsrc 0 pwl(0 0 200n 0 200.5n {vdd} 250n {vdd} 250.5n 0 600n 0 600.5n {vdd} 650n {vdd} 650.5n 0 700n 0 700.5n {vdd} 750n {vdd} 750.5n 0)
xbref  refsrc 0 0 vdd vdd refi sky130_fd_sc_hd__buf_2
vfb    fbsrc  0 pwl(0 0 350n 0 350.5n {vdd} 400n {vdd} 400.5n 0 450n 0 450.5n {vdd} 500n {vdd} 500.5n 0 700n 0 700.5n {vdd} 750n {vdd} 750.5n 0)
xbfb   fbsrc  0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
* the pump stays awake
vslp   slpsrc 0 0
rslp   slpsrc slp 1k

* ---------------------------------------------------------------- detector, pump and bias
xbias vdd 0 pd ib_saw ib_cp ib_lpf bias_ok dubramp_bias
xpfd  vdd 0 refi fb run up dn slip dubramp_pfd
xcp   vdd 0 up dn slp ib_cp vctrl dubramp_cp

* VCTRL held at the lock voltage, through the ammeter
vctl  vctrl 0 0.85

* Inputs of the oscillator and the filter
xnsaw ib_saw ib_saw 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlpf ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- wire estimates
* As in the top level
cw_refi refi    0 10f
cw_fb   fb      0 5f
cw_run  run     0 15f
cw_pd   pd      0 15f
cw_up   up      0 5f
cw_dn   dn      0 5f
cw_slip slip    0 5f
cw_ok   bias_ok 0 5f

.save v(vdd) i(vctl) v(refi) v(fb) v(up) v(dn) v(xpfd.refsample) v(xpfd.fbsample)
.tran 0.02n 760n 0 0.2n

.control
run
let half = 0.5*mean(v(vdd))

* ---------------------------------------------------------------- pump currents
* Each leg alone, from 50 ns after its switch turns on
meas tran i_up   avg i(vctl) from=250n to=340n
meas tran i_down avg i(vctl) from=500n to=590n
let icp_up_ua       = 1e6*i_up
let icp_down_ua     = -1e6*i_down
let cp_mismatch_pct = 200*abs(i_up + i_down)/(i_up - i_down)

* ---------------------------------------------------------------- reset pulse
meas tran up_on  when v(up)=$&half rise=1 td=650n
meas tran dn_on  when v(dn)=$&half rise=1 td=650n
meas tran up_off when v(up)=$&half fall=1 td=650n
meas tran dn_off when v(dn)=$&half fall=1 td=650n
let both_on  = up_on*(up_on ge dn_on) + dn_on*(dn_on gt up_on)
let both_off = up_off*(up_off le dn_off) + dn_off*(dn_off lt up_off)
let reset_ns = 1e9*(both_off - both_on)

* ---------------------------------------------------------------- window delay
* REFI and FB to the clocks of their window flops, the shorter one
meas tran w_ref trig v(refi) val=$&half rise=1 td=650n targ v(xpfd.refsample) val=$&half rise=1 td=650n
meas tran w_fb  trig v(fb)   val=$&half rise=1 td=650n targ v(xpfd.fbsample)  val=$&half rise=1 td=650n
let window_ns        = 1e9*(w_ref*(w_ref le w_fb) + w_fb*(w_fb lt w_ref))
let window_margin_ns = window_ns - reset_ns

* ---------------------------------------------------------------- sample slack
* From the fall of UP and DN to the clocks that sample them, the shorter one
meas tran ref_sample when v(xpfd.refsample)=$&half rise=1 td=650n
meas tran fb_sample  when v(xpfd.fbsample)=$&half  rise=1 td=650n
let up_slack        = ref_sample - up_off
let dn_slack        = fb_sample - dn_off
let sample_slack_ns = 1e9*(up_slack*(up_slack le dn_slack) + dn_slack*(dn_slack lt up_slack))

print icp_up_ua icp_down_ua cp_mismatch_pct reset_ns window_ns window_margin_ns sample_slack_ns
.endc
.end
