* ----------------------------------------------------------------------------
* saw.spice    sawtooth oscillator with V-to-I stage
* ----------------------------------------------------------------------------

.subckt dubramp_saw VDD VSS VCTRL IB HOLD PD OSC VREF

* ----------------------------------------------------------------------- bias
* IB input, W/L = 8 keeps the node near 0.6 V for the bias headroom
xnb    IB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
xnbpd  IB     PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
* PMOS bias, about 0.5 IB (L = 0.5 devices carry half the current of
* the L = 1 input at equal W/L)
xnpb   pb     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xppb   pb     pb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xppbpd pb     pdb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58

* --------------------------------------------------------------------- V-to-I
* Pair, wide for a low input floor. The VCTRL side sinks I_R from the ramp.
xnva   RAMP   VCTRL  sa     VSS  sky130_fd_pr__nfet_01v8 w=30    l=0.5  ad=8.7    as=8.7    pd=60.58  ps=60.58
xnvb   VDD    VREF   sb     VSS  sky130_fd_pr__nfet_01v8 w=30    l=0.5  ad=8.7    as=8.7    pd=60.58  ps=60.58
* 2 IB tails, W/L = 32 for a low saturation voltage
xnta   sa     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58
xntb   sb     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58
* R_S = 34 kOhm, same unit segment as R_TH
xrs1   sa     rs1    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrs2   rs1    rs2    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrs3   rs2    rs3    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrs4   rs3    rs4    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrs5   rs4    rs5    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrs6   rs5    rs6    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrs7   rs6    sb     VSS         sky130_fd_pr__res_high_po w=1.41 l=20

* ----------------------------------------------------------------------- VREF
* Replica of the pair gate drop lifted by IB R_V. IB R_V is smallest at
* slow and largest at fast, so VREF runs from 0.77 to 0.93 V and offsets
* the R C spread: 16 MHz falls at 0.77 to 0.89 V over the corners.
xpvr   VREF   pb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xnvr   VREF   VREF   vr     VSS  sky130_fd_pr__nfet_01v8 w=5     l=0.5  ad=1.45   as=1.45   pd=10.58  ps=10.58
* R_V = 39 kOhm
xrv1   vr     rv1    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrv2   rv1    rv2    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrv3   rv2    rv3    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrv4   rv3    rv4    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrv5   rv4    rv5    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrv6   rv5    rv6    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrv7   rv6    rv7    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrv8   rv7    VSS    VSS         sky130_fd_pr__res_high_po w=1.41 l=20

* ----------------------------------------------------------------------- ramp
* C_R = 1.03 pF, sets 16 MHz at VCTRL = VREF at tt
xcr    RAMP   VDD    sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
* Reset switch, W = 30 so the ramp is back at VDD within the pulse at slow
xprst  RAMP   rstg   VDD    VDD  sky130_fd_pr__pfet_01v8 w=30    l=0.2  ad=8.7    as=8.7    pd=60.58  ps=60.58
* wire estimate
cw_ramp RAMP   VSS    4f

* ------------------------------------------------------------------ threshold
* ITH = 2 IB, cascoded by a pair replica so its drain sits where the tails do
xnth   thx    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58
xnthc  vth    VREF   thx    VSS  sky130_fd_pr__nfet_01v8 w=30    l=0.5  ad=8.7    as=8.7    pd=60.58  ps=60.58
* R_TH = 44 kOhm
xrth1  VDD    rth1   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrth2  rth1   rth2   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrth3  rth2   rth3   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrth4  rth3   rth4   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrth5  rth4   rth5   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrth6  rth5   rth6   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrth7  rth6   rth7   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrth8  rth7   rth8   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrth9  rth8   vth    VSS         sky130_fd_pr__res_high_po w=1.41 l=20

* ----------------------------------------------------------------- comparator
* Preamplifier, gain about 2.5
xnqa   p1     RAMP   ps     VSS  sky130_fd_pr__nfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xnqb   p2     vth    ps     VSS  sky130_fd_pr__nfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xnqt   ps     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58
* R_P = 24 kOhm
xrpa1  VDD    rpa1   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrpa2  rpa1   rpa2   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrpa3  rpa2   rpa3   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrpa4  rpa3   rpa4   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrpa5  rpa4   p1     VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrpb1  VDD    rpb1   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrpb2  rpb1   rpb2   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrpb3  rpb2   rpb3   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrpb4  rpb3   rpb4   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrpb5  rpb4   p2     VSS         sky130_fd_pr__res_high_po w=1.41 l=20
* Folded stage, inputs crossed so d1 follows the ramp
xnca   d1     p2     cs     VSS  sky130_fd_pr__nfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xncb   d2     p1     cs     VSS  sky130_fd_pr__nfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xnct   cs     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58
* R_L = 9.8 kOhm
xrla1  VDD    rla1   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrla2  rla1   d1     VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrlb1  VDD    rlb1   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrlb2  rlb1   d2     VSS         sky130_fd_pr__res_high_po w=1.41 l=20
* Folded to ground by PMOS common gates biased from a replica load
xpfa   o1     vbc    d1     VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xpfb   o2     vbc    d2     VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
* Output on the ramp side, so it rises from VSS at the trip and an NMOS
* threshold, not the slow PMOS one, decides the next gate
xnma   o1     o2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xnmb   o2     o2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
* Half-scale replica of one side sets the common-gate bias
xrlr1  VDD    rlr1   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrlr2  rlr1   rlr2   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrlr3  rlr2   rlr3   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrlr4  rlr3   ra     VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xnrc   ra     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xpr    vbc    vbc    ra     VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnrf   vbc    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
* Hysteresis, about 0.1 IB pulled from d2 once tripped
xnhs   d2     cmp    hy     VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnhy   hy     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
* Output held low asleep
xno1   o1     PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* Low-threshold first gate
xpcm   cmpb   o1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xncm   cmpb   o1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xicb   cmpb   cmp    VDD    VSS  dubramp_saw_inv
* wire estimates
cw_vth vth    VSS    2f

* ---------------------------------------------------------------- reset timer
* RC discharge of nt from VDD, so the pulse follows R C as the ramp does
* rather than IB, which moves more over the corners
xptp   nt     ten    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xnts   nt     ten    ntd    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
* R_D = 59 kOhm, C_T = 0.1 pF
xrd1   ntd    rd1    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd2   rd1    rd2    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd3   rd2    rd3    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd4   rd3    rd4    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd5   rd4    rd5    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd6   rd5    rd6    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd7   rd6    rd7    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd8   rd7    rd8    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd9   rd8    rd9    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd10  rd9    rd10   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd11  rd10   rd11   VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xrd12  rd11   VSS    VSS         sky130_fd_pr__res_high_po w=1.41 l=20
xct    nt     VSS    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* NMOS detector: an inverter would trip near 0.4 V at slow, where the
* PMOS needs 1.1 V of drive
xndt   ndet   nt     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.7   l=0.5  ad=0.203  as=0.203  pd=1.98   ps=1.98
* Load current only while the ramp is held
xpds   ndl    rstb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpdl   ndet   pb     ndl    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpdn   doneb  ndet   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xndn   doneb  ndet   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xidn2  doneb  done   VDD    VSS  dubramp_saw_inv

* -------------------------------------------------------------------- control
* Sleep and hold
xipd   PD     pdb    VDD    VSS  dubramp_saw_inv
xhld   HOLD   PD     holdb  VDD  VSS  dubramp_saw_nor2
xihld  holdb  halt   VDD    VSS  dubramp_saw_inv
* Pulse latch, reset wins
xsq    cmpb   halt   done   sq   VDD  VSS  dubramp_saw_nor3
xrq    holdb  doneb  rq     VDD  VSS  dubramp_saw_nand2
xq1    rq     qb     q      VDD  VSS  dubramp_saw_nor2
xq2    sq     q      qb     VDD  VSS  dubramp_saw_nor2
* Hold latch, released one timer period after HOLD falls
xrh    doneb  halt   rh     VDD  VSS  dubramp_saw_nor2
xh1    rh     hb     h      VDD  VSS  dubramp_saw_nor2
xh2    halt   h      hb     VDD  VSS  dubramp_saw_nor2
xrst   q      h      rstb   VDD  VSS  dubramp_saw_nor2
xten   rstb   halt   ten    VDD  VSS  dubramp_saw_nor2
* Reset switch driver
xirs1  rstb   rst    VDD    VSS  dubramp_saw_inv
xprs   rstg   rst    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnrs   rstg   rst    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* --------------------------------------------------------------------- output
* Driver for two flop clocks and 10 fF of wire
xio1   q      oscb   VDD    VSS  dubramp_saw_inv
xpo    OSC    oscb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xno    OSC    oscb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends dubramp_saw

* ---------------------------------------------------------------------- gates
* PMOS at L = 0.2 to keep sleep leakage in the pA range
.subckt dubramp_saw_inv A Y VDD VSS
xp     Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xn     Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends dubramp_saw_inv

.subckt dubramp_saw_nor2 A B Y VDD VSS
xpa    m      A      VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpb    Y      B      m      VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xna    Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xnb    Y      B      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends dubramp_saw_nor2

.subckt dubramp_saw_nor3 A B C Y VDD VSS
xpa    m1     A      VDD    VDD  sky130_fd_pr__pfet_01v8 w=3     l=0.2  ad=0.87   as=0.87   pd=6.58   ps=6.58
xpb    m2     B      m1     VDD  sky130_fd_pr__pfet_01v8 w=3     l=0.2  ad=0.87   as=0.87   pd=6.58   ps=6.58
xpc    Y      C      m2     VDD  sky130_fd_pr__pfet_01v8 w=3     l=0.2  ad=0.87   as=0.87   pd=6.58   ps=6.58
xna    Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xnb    Y      B      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xnc    Y      C      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends dubramp_saw_nor3

.subckt dubramp_saw_nand2 A B Y VDD VSS
xpa    Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xpb    Y      B      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xna    Y      A      m      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnb    m      B      VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends dubramp_saw_nand2
