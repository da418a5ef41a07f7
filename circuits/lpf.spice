* ----------------------------------------------------------------------------
* lpf.spice    loop filter with cold-start preset
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ logic cells
.subckt dubramp_lpf_inv VDD VSS A Y wn=0.5 wp=1
xp  Y  A  VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn  Y  A  VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends dubramp_lpf_inv

.subckt dubramp_lpf_nand2 VDD VSS A B Y
xpa Y  A  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpb Y  B  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58
xna Y  A  n1  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnb n1 B  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends dubramp_lpf_nand2

.subckt dubramp_lpf_nor2 VDD VSS A B Y
xpa p1 A  VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
xpb Y  B  p1  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
xna Y  A  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb Y  B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dubramp_lpf_nor2

.subckt dubramp_lpf_nor3 VDD VSS A B C Y
xpa p1 A  VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.25 ad=0.87  as=0.87  pd=6.58 ps=6.58
xpb p2 B  p1  VDD sky130_fd_pr__pfet_01v8 w=3   l=0.25 ad=0.87  as=0.87  pd=6.58 ps=6.58
xpc Y  C  p2  VDD sky130_fd_pr__pfet_01v8 w=3   l=0.25 ad=0.87  as=0.87  pd=6.58 ps=6.58
xna Y  A  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb Y  B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnc Y  C  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dubramp_lpf_nor3

.subckt dubramp_lpf VDD VSS VCTRL VREF IB PRE BUSY

* ------------------------------------------------------------ filter
xrf      VCTRL  VC1    VSS         sky130_fd_pr__res_high_po  w=1.41  l=141.9   $ R_F 33 kOhm
xc1      VC1    VSS                sky130_fd_pr__cap_mim_m3_1 w=30    l=30  m=33   $ C1 60 pF
xc2      VCTRL  VSS                sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85   $ C2 0.8 pF

* ------------------------------------------------------------ preset bias
* The NMOS mirror shares one source switch, so the bias runs only while BUSY
* is high. Idle, IB floats up and the bias block's output carries no current.
xn0      IB     IB     s0     VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1 IB
xn1      VBP    IB     s0     VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 2 IB, to slew VBP fast
xnsw     s0     BUSY   VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58
xp0      VBP    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=5    l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 2 IB
xpoff    VBP    BUSY   VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.25 ad=0.145 as=0.145 pd=1.58   ps=1.58

* ------------------------------------------------------------ decision window
* T charges at 2 IB/5 onto about 50 fF, which ends the window some 25 ns
* after the bias is up. The keeper holds T high for as long as PRE stays high.
xpt      T      VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 2 IB/5
xct      T      VSS                sky130_fd_pr__cap_mim_m3_1 w=5     l=5
xnt      T      PREB   VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
xptk1    tk1    PREB   VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58   ps=1.58
xptk2    T      TB     tk1    VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58   ps=1.58
xipre    VDD VSS PRE  PREB  dubramp_lpf_inv
xit      VDD VSS T    TB    dubramp_lpf_inv
xnwin    VDD VSS PRE  TB  WINB  dubramp_lpf_nand2
xiwin    VDD VSS WINB WIN   dubramp_lpf_inv

* ------------------------------------------------------------ cold detector
* Common-gate sense: VG sits 45 kOhm x IB (0.25 V) above a diode, and xnds
* pulls D low against IB/2 only when VCTRL is below about 0.25 V. A held
* VCTRL leaves xnds deep in weak inversion, so it is never disturbed. Idle,
* VG is at VSS and D at VDD, which keeps xnds reverse-biased from VCTRL.
xpdr     dr1    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58   ps=5.58   $ 1 IB
xpdrs    VG     WINB   dr1    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.25 ad=0.29  as=0.29  pd=2.58   ps=2.58
xndr     VG     VG     VR     VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ weak inversion, sharp trip
xrr      VR     VSS    VSS         sky130_fd_pr__res_high_po w=0.35 l=44.2
xnds     D      VG     VCTRL  VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 2 xndr against IB/2
xpdl     dl1    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1.25 l=0.5  ad=0.3625 as=0.3625 pd=3.08  ps=3.08   $ IB/2 load
xpdls    D      WINB   dl1    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.25 ad=0.29  as=0.29  pd=2.58   ps=2.58
xpdp     D      WIN    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.25 ad=0.145 as=0.145 pd=1.58   ps=1.58
xndg     VG     WINB   VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58

* ------------------------------------------------------------ preset latch
* Reset wins over set, so a filter already at VREF is never charged.
xnset    VDD VSS WINB D    SET         dubramp_lpf_nor2
xnq      VDD VSS DONE PREB QB  Q       dubramp_lpf_nor3
xnqb     VDD VSS SET  Q    QB          dubramp_lpf_nor2
xiq      VDD VSS Q    CHGB             dubramp_lpf_inv wn=2 wp=4
xnbusy   VDD VSS WINB CHGB BUSY        dubramp_lpf_nand2

* ------------------------------------------------------------ stop comparator
* The VREF side sinks about half the tail against an IB load, so DO rises as
* VC1 passes VREF. No PMOS diode sits on the pair, which keeps its headroom
* at slow. The tail starves, and the stop comes early, once VREF falls below
* about 0.65 V at tt or 0.6 V at fast. The pair is short to keep its kick on
* VREF near 20 mV. Outside a preset cm is cut, which also leaves the tail
* without current.
xnct     CS     IB     s0     VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 2 IB tail, wide for a low VDS
xnc1     cm     VC1    CS     VSS  sky130_fd_pr__nfet_01v8  w=48   l=0.25 ad=13.92 as=13.92 pd=96.58  ps=96.58  $ 2:1, trips early by the stop delay
xnc2     DO     VREF   CS     VSS  sky130_fd_pr__nfet_01v8  w=24   l=0.25 ad=6.96  as=6.96  pd=48.58  ps=48.58  $ weak inversion keeps CS up at fast
xpcl     DO     VBP    cm     VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58   ps=5.58   $ IB load
xpcs     cm     CHGB   VDD    VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.25 ad=0.58  as=0.58  pd=4.58   ps=4.58
xncp     DO     CHGB   VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
xido     VDD VSS DO   DONEB  dubramp_lpf_inv
xidone   VDD VSS DONEB DONE  dubramp_lpf_inv

* ------------------------------------------------------------ charge leg
* A resistor from a switched VDD sets the charge, so the slope at VREF, and
* the overshoot after the comparator's delay, stay alike at every corner.
* S2 sees VDD on its gate and S3 holds its source at VSS when idle.
xpq1     q1     CHGB   VDD    VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.25 ad=5.8   as=5.8   pd=40.58  ps=40.58  $ S1
xpq2     q2     CHGB   q1     VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.25 ad=5.8   as=5.8   pd=40.58  ps=40.58  $ S2
xnq3     q1     CHGB   VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ S3
xrq      q2     VC1    VSS         sky130_fd_pr__res_high_po w=2.85 l=29.4    $ 3.5 kOhm

.ends dubramp_lpf
