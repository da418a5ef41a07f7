* ----------------------------------------------------------------------------
* cp.spice    cascoded charge pump with sleep isolation
* ----------------------------------------------------------------------------

.subckt dubramp_cp VDD VSS UP DN SLP IB VCTRL

* ------------------------------------------------------------ down reference
* IB enters at the cascode gate and drops 50 kOhm x IB (0.25 V) to the mirror
* gate, so the input needs no start-up and sits near VGS + 0.25 V. The diode
* runs behind replicas of S1n and S2n at the down source's drain voltage.
xrin     IB     VBN    VSS         sky130_fd_pr__res_high_po w=0.35 l=49.4
xn0c     VBN    IB     nb2    VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ replica of S2n
xn0s     nb2    VDD    nb1    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ replica of S1n
xn0      nb1    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1 IB, L=2 for matching

* ------------------------------------------------------------ up reference
* The sink's cascode runs out of headroom at slow, where VBP sits near 0.27 V,
* but that leaves xn1 close to the drain voltage of xn0 anyway.
xn1      nb3    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1 IB into the PMOS diode
xn1s     nb4    VDD    nb3    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ replica of S1n
xn1c     VBP    IB     nb4    VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ replica of S2n
xp0      pb1    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=10   l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ wide, keeps VBP off VSS at slow
xp0s     pb2    VSS    pb1    VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.25 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ replica of S1p
xp0c     VBP    VBPC   pb2    VDD  sky130_fd_pr__pfet_01v8  w=10   l=0.5  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ replica of S2p

* ------------------------------------------------------------ cascode bias
* VBPC sits 150 kOhm x IB/2 (0.37 V) below a diode of S2p's current density.
* At slow it runs into VSS, which still leaves S2p saturated because the PMOS
* threshold is high there.
xpb      pc1    pc1    VDD    VDD  sky130_fd_pr__pfet_01v8  w=5    l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ IB/2 at S2p density
xr1      pc1    VBPC   VSS         sky130_fd_pr__res_high_po w=0.35 l=149.4
xnb1     VBPC   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8  w=2    l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ IB/2 sink

* ------------------------------------------------------------ up leg
xpsrca   pu1    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=10   l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 2 IB, two units of xp0
xpsrcb   pu1    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=10   l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
xps1     pu2    UPB    pu1    VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.25 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ S1, small drop at 1.3 V drive
xps2     VCTRL  VBPC   pu2    VDD  sky130_fd_pr__pfet_01v8  w=20   l=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ S2, wide for a low VSG at slow
xps3     pu2    SLP    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ S3

* ------------------------------------------------------------ down leg
xnsrca   nd1    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2 IB, two units of xn0
xnsrcb   nd1    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xns1     nd2    DNG    nd1    VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ S1
xns2     VCTRL  IB     nd2    VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ S2
xns3     nd2    SLPB   VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.25 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ S3

* ------------------------------------------------------------ switch drive
* UP takes an inverter sized for the gate of S1p, and DN an always-on
* transmission gate, which keeps the two switches within 0.1 ns.
xpiu     UPB    UP     VDD    VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.25 ad=0.87  as=0.87  pd=6.58   ps=6.58 
xniu     UPB    UP     VSS    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58 
xptd     DNG    VSS    DN     VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.25 ad=0.29  as=0.29  pd=2.58   ps=2.58
xntd     DNG    VDD    DN     VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58

* ------------------------------------------------------------ sleep
xpis     SLPB   SLP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.25 ad=0.29  as=0.29  pd=2.58   ps=2.58
xnis     SLPB   SLP    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58

* mirror and S2 gates to their off rails
xnoff1   IB     SLP    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
xnoff2   VBN    SLP    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
xpoff1   VBP    SLPB   VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.25 ad=0.145 as=0.145 pd=1.58   ps=1.58
xpoff2   VBPC   SLPB   VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.25 ad=0.145 as=0.145 pd=1.58   ps=1.58

.ends dubramp_cp
