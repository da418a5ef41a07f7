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

* The last edge measured, a window flop's clock, comes within 15 ns of 700 ns
.tran 0.02n 730n 0 0.2n

.control
run

* ---------------------------------------------------------------- vectors and windows
let match_supply      = v(vdd)
let match_current     = i(vctl)
let match_up          = v(up)
let match_down        = v(dn)
let match_ref         = v(refi)
let match_fb          = v(fb)
let match_ref_delayed = v(xpfd.refsample)
let match_fb_delayed  = v(xpfd.fbsample)

* Each leg alone from 50 ns after its switch turns on, then the edges at 700 ns
let match_up_from    = 250e-9
let match_up_to      = 340e-9
let match_down_from  = 500e-9
let match_down_to    = 590e-9
let match_edges_from = 650e-9
.endc
.include measure_match.inc
.end
