* ----------------------------------------------------------------------------
* sawctl.spice    ramp reset timer, pulse latch and OSC driver
* ----------------------------------------------------------------------------

.subckt dubramp_sawctl VDD VSS HOLD PD CMPB PB RSTG OSC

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
* Load current only while the timer runs, so ndet stays driven while done
* is held past the ramp's release
xpds   ndl    tenb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpdl   ndet   PB     ndl    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpdn   doneb  ndet   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xndn   doneb  ndet   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xidn2  doneb  done   VDD    VSS  dubramp_sawctl_inv

* -------------------------------------------------------------------- control
* Sleep and hold
xhld   HOLD   PD     holdb  VDD  VSS  dubramp_sawctl_nor2
xihld  holdb  halt   VDD    VSS  dubramp_sawctl_inv
* Pulse latch, reset wins
xsq    CMPB   halt   done   sq   VDD  VSS  dubramp_sawctl_nor3
xrq    holdb  doneb  rq     VDD  VSS  dubramp_sawctl_nand2
xq1    rq     qb     q      VDD  VSS  dubramp_sawctl_nor2
xq2    sq     q      qb     VDD  VSS  dubramp_sawctl_nor2
* Hold latch, released one timer period after HOLD falls
xrh    doneb  halt   rh     VDD  VSS  dubramp_sawctl_nor2
xh1    rh     hb     h      VDD  VSS  dubramp_sawctl_nor2
xh2    halt   h      hb     VDD  VSS  dubramp_sawctl_nor2
xrst   q      h      rstb   VDD  VSS  dubramp_sawctl_nor2
* The timer runs on until CMPB is back high, because done then keeps the
* pulse latch from setting again on a comparator that recovers late
xten   rstb   CMPB   halt   ten    VDD  VSS  dubramp_sawctl_aoi21
xiten  ten    tenb   VDD    VSS  dubramp_sawctl_inv
* Reset switch driver
xirs1  rstb   rst    VDD    VSS  dubramp_sawctl_inv
xprs   RSTG   rst    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnrs   RSTG   rst    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* --------------------------------------------------------------------- output
* Driver for two flop clocks and 10 fF of wire
xio1   q      oscb   VDD    VSS  dubramp_sawctl_inv
xpo    OSC    oscb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xno    OSC    oscb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends dubramp_sawctl

* ---------------------------------------------------------------------- gates
* PMOS at L = 0.2 to keep sleep leakage in the pA range
.subckt dubramp_sawctl_inv A Y VDD VSS
xp     Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xn     Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends dubramp_sawctl_inv

.subckt dubramp_sawctl_nor2 A B Y VDD VSS
xpa    m      A      VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpb    Y      B      m      VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xna    Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xnb    Y      B      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends dubramp_sawctl_nor2

.subckt dubramp_sawctl_nor3 A B C Y VDD VSS
xpa    m1     A      VDD    VDD  sky130_fd_pr__pfet_01v8 w=3     l=0.2  ad=0.87   as=0.87   pd=6.58   ps=6.58
xpb    m2     B      m1     VDD  sky130_fd_pr__pfet_01v8 w=3     l=0.2  ad=0.87   as=0.87   pd=6.58   ps=6.58
xpc    Y      C      m2     VDD  sky130_fd_pr__pfet_01v8 w=3     l=0.2  ad=0.87   as=0.87   pd=6.58   ps=6.58
xna    Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xnb    Y      B      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xnc    Y      C      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends dubramp_sawctl_nor3

.subckt dubramp_sawctl_aoi21 A B C Y VDD VSS
xpa    m      A      VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
* B only holds Y high once A has risen, so its devices are small to spare
* the comparator's slow rising edge
xpb    m      B      VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpc    Y      C      m      VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xna    Y      A      n      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnb    n      B      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xnc    Y      C      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends dubramp_sawctl_aoi21

.subckt dubramp_sawctl_nand2 A B Y VDD VSS
xpa    Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xpb    Y      B      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xna    Y      A      m      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnb    m      B      VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends dubramp_sawctl_nand2
