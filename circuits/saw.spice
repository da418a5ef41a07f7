* ----------------------------------------------------------------------------
* saw.spice    sawtooth core: V-to-I stage, ramp and comparator
* ----------------------------------------------------------------------------

.subckt dubramp_saw VDD VSS VCTRL IB PD RSTG VREF CMPB PB

* ----------------------------------------------------------------------- bias
* IB input, W/L = 8 keeps the node near 0.6 V for the bias headroom
xnb    IB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
xnbpd  IB     PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
* PMOS bias, about 0.5 IB (L = 0.5 devices carry half the current of
* the L = 1 input at equal W/L)
xnpb   PB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xppb   PB     PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xppbpd PB     pdb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58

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
xpvr   VREF   PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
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
* C_R = 0.92 pF, sets 16 MHz at VCTRL = VREF at tt with the drawn wiring.
* The drawn RAMP wiring adds about 47 fF and the comparator's wiring adds
* delay, so C_R is below the 1.03 pF that R_TH alone would give.
xcr    RAMP   VDD    sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
* Reset switch, W = 30 so the ramp is back at VDD within the pulse at slow
xprst  RAMP   RSTG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=30    l=0.2  ad=8.7    as=8.7    pd=60.58  ps=60.58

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
xpcm   CMPB   o1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xncm   CMPB   o1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xpci   cmp    CMPB   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xnci   cmp    CMPB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------ sleep
xppd   pdb    PD     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xnpd   pdb    PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends dubramp_saw
