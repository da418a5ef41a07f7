* ----------------------------------------------------------------------------
* bias.spice    cascoded beta-multiplier reference with supply detector
* ----------------------------------------------------------------------------

.subckt dubramp_bias VDD VSS PD IB_SAW IB_CP IB_LPF BIAS_OK

* ---------------------------------------------------------------- core
* K = 4, each branch at 2 IB. Every mirror device of the core and the
* outputs is cascoded, so at the detector's trip point IB is within 1 % of
* its value at full supply.
xp2    p2m    vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=32    l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58  $ wide for a low gate drop, so IB holds down to 1.375 V at slow
xp2c   vnc    vpc    p2m    VDD  sky130_fd_pr__pfet_01v8 w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ cascode, half of xp2
xrn    vnc    vn     VSS         sky130_fd_pr__res_high_po w=1.41 l=75                                          $ R_N, lifts the NMOS cascode gates 0.2 V
xn1c   vn     vnc    n1m    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ cascode, small because vnc sits behind R_N
xn1    n1m    vn     VSS    VSS  sky130_fd_pr__nfet_01v8 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 2 IB

xp1    p1m    vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=32    l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58  $ matches xp2
xp1c   vp     vpc    p1m    VDD  sky130_fd_pr__pfet_01v8 w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matches xp2c
xn2c   vp     vnc    n2m    VSS  sky130_fd_pr__nfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ four xn1c
xn2    n2m    vn     vs2    VSS  sky130_fd_pr__nfet_01v8 w=32    l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58  $ K = 4
xrb    vs2    VSS    VSS         sky130_fd_pr__res_high_po w=1.41 l=31                                          $ R_B, about 7.5 kOhm for 2 IB

* ---------------------------------------------------------------- cascode bias
* vpc sits an IB R_C drop below a long PMOS diode, so every PMOS below a
* cascode keeps about 0.2 V. The drop is made in a branch of its own because
* the core's branch with xp1 has no room for it at 1.5 V, slow.
xpbs   pbs    PD     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ cuts the branch asleep
xpb    pb     pb     pbs    VDD  sky130_fd_pr__pfet_01v8 w=32    l=2    ad=9.28   as=9.28   pd=64.58  ps=64.58  $ long for a threshold above the cascodes', see below
xrc    pb     vpc    VSS         sky130_fd_pr__res_high_po w=1.41 l=150                                         $ R_C, about 36 kOhm
* With the core at zero current xnb carries nothing and vpc rises to pb. The
* long diode's threshold is above the cascodes', so they still conduct and
* the core cannot rest there.
xnb    vpc    vn     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 IB
xnpv   vpc    PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ asleep

* ---------------------------------------------------------------- outputs
* 1 IB each, sourced into the client's NMOS input
xpsaw  saw1   vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ half of xp1
xpsawc IB_SAW vpc    saw1   VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ half of xp1c
xpcp   cp1    vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xpcpc  IB_CP  vpc    cp1    VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58

* The filter's input floats at VDD while its preset is idle, and its first
* draw on xplpf pulled vp by 1 mV, moving every IB by 2 % for 25 ns at slow.
* IB_LPF therefore comes from a mirror of its own, fed from the NMOS side.
xlpn   lpn    vn     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 IB, half of xn1
xlpnc  lpd    vnc    lpn    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ half of xn1c
xlpd   lpd1   lpd    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ local diode, half of xp1
xlpdc  lpd    vpc    lpd1   VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xlppd  lpd    pdb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ asleep
xplpf  lpf1   lpd    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xplpfc IB_LPF vpc    lpf1   VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58

* ---------------------------------------------------------------- supply detector
* A PMOS diode and R_T above a 1 IB sink. cmp rises once the supply carries
* the diode's drop plus an IB R_T drop, which is PTAT and offsets the
* diode's fall with temperature. In DC sweeps of the block alone it trips at
* 1.395, 1.365 and 1.345 V at slow, tt and fast, where IB is within 0.6 to
* 0.7 % of its value at the corner's supply.
xpd    dg     dg     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ small, for a fast trip after enable
xrt    dg     dt     VSS         sky130_fd_pr__res_high_po w=1.41 l=285                                         $ R_T, about 69 kOhm, sets the trip
xnt    dt     vn     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 IB
xpc    cmp    dg     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of the diode current
xnc    cmp    vn     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ IB/2 threshold
xncpd  cmp    PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ asleep
xpdpd  dg     pdb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ asleep
xci    cmp    cmpb   VDD    VSS  dubramp_bias_inv

* ---------------------------------------------------------------- core check
* A quarter-scale replica of the branch with xn2 against 1.25 times a
* quarter of xp1. hq is high only while the PMOS diode can carry what the
* NMOS side asks, so a core still short of supply cannot pass the detector,
* whose own threshold falls with the core current.
xhp    hp1    vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 1.25 of a quarter of xp1
xhpc   hq     vpc    hp1    VDD  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45   as=1.45   pd=10.58  ps=10.58
xhnc   hq     vnc    hn2    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ quarter of xn2c
xhn    hn2    vn     hs     VSS  sky130_fd_pr__nfet_01v8 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ quarter of xn2
xrh    hs     VSS    VSS         sky130_fd_pr__res_high_po w=1.41 l=124                                         $ four R_B
xhqpd  hq     PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ asleep
xhi    hq     hqb    VDD    VSS  dubramp_bias_inv

* ---------------------------------------------------------------- start-up
* xs pulls vp low, and xsc the cascode gates, until a replica of the NMOS
* side has charged kint. The kick ends only once vn is up, because a core
* released on a replica of vp falls back towards zero current. kint starts
* at 0 V at power-up and after every sleep.
xkr    kr     vn     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ IB/2 replica
xkd    kr     kr     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xkm    kint   kr     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xck    kint   VSS    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xnk    kint   PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xki    kint   start  VDD    VSS  dubramp_bias_inv
xs     vp     start  sx     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ strong, IB is up 10 ns after enable at slow
xsc    vpc    start  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the cascodes on
xsen   sx     pdb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---------------------------------------------------------------- power-down
xpdi   PD     pdb    VDD    VSS  dubramp_bias_inv
xppd   vp     pdb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xnpd   vn     PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnpdc  vnc    PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------- ready flag
* A small replica charges okint once the kick is over, the core check
* passes and the detector has tripped, so BIAS_OK rises a fixed charge
* after all three.
xpok   okint  vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58
xcok   okint  VSS    sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xnok   okint  PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnok2  okint  start  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnok3  okint  cmpb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnok4  okint  hqb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xoki1  okint  okb    VDD    VSS  dubramp_bias_inv
xoki2  okb    BIAS_OK VDD   VSS  dubramp_bias_inv

* ---------------------------------------------------------------- wire estimates
cw_vp  vp     VSS    5f
.ends dubramp_bias

* ---------------------------------------------------------------- gates
* PMOS at L = 0.3 to keep sleep leakage in the pA range
.subckt dubramp_bias_inv A Y VDD VSS
xp     Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.3  ad=0.29   as=0.29   pd=2.58   ps=2.58
xn     Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends dubramp_bias_inv
