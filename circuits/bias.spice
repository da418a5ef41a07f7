* ----------------------------------------------------------------------------
* bias.spice    cascoded beta-multiplier reference with supply detector
* ----------------------------------------------------------------------------

.subckt dubramp_bias VDD VSS PD IB_SAW IB_CP IB_LPF BIAS_OK

* ---------------------------------------------------------------- core
* K = 4, each branch at 2 IB. Every mirror device of the core and the
* outputs is cascoded, so at the detector's trip point IB is within 0.5 % of
* its value at full supply.
xp2    p2m    vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ wide for a low gate drop at 1.5 V, slow
xp2c   vnc    vpc    p2m    VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ cascode, small to keep vpc fast
xrn    vnc    vn     VSS         sky130_fd_pr__res_high_po w=1.41 l=75                                        $ R_N, lifts the NMOS cascode gates 0.2 V
xn1c   vn     vnc    n1m    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ cascode, small because vnc sits behind R_N
xn1    n1m    vn     VSS    VSS  sky130_fd_pr__nfet_01v8 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 2 IB

xp1    p1m    vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matches xp2
xp1c   vp     vpc    p1m    VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ matches xp2c
xn2c   vp     vnc    n2m    VSS  sky130_fd_pr__nfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ four xn1c
xn2    n2m    vn     vs2    VSS  sky130_fd_pr__nfet_01v8 w=32    l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58  $ K = 4
xrb    vs2    VSS    VSS         sky130_fd_pr__res_high_po w=1.41 l=31                                        $ R_B, about 7.5 kOhm for 2 IB

* ---------------------------------------------------------------- cascode bias
* vpc sits an IB R_C drop below a PMOS diode, so every PMOS below a cascode
* keeps 0.18 V or more. The drop is made in a branch of its own because the
* core's branch with xp1 has no room for it at 1.5 V, slow.
xpbs   pbs    PD     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ cuts the branch asleep
xpb    pb     pb     pbs    VDD  sky130_fd_pr__pfet_01v8 w=32    l=0.5  ad=9.28   as=9.28   pd=64.58  ps=64.58  $ lowest gate drop, for headroom at 1.5 V, slow
xrc    pb     vpc    VSS         sky130_fd_pr__res_high_po w=1.41 l=300                                       $ R_C, about 72 kOhm
xnb    vpc    vn     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 IB
xnpv   vpc    PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ asleep

* ---------------------------------------------------------------- outputs
* 1 IB each, sourced into the client's NMOS input
xpsaw  saw1   vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ half of xp1
xpsawc IB_SAW vpc    saw1   VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ half of xp1c
xpcp   cp1    vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
xpcpc  IB_CP  vpc    cp1    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xplpf  lpf1   vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
xplpfc IB_LPF vpc    lpf1   VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ---------------------------------------------------------------- supply detector
* A PMOS diode and R_T above a 1 IB sink. cmp rises once the supply carries
* the diode's drop plus an IB R_T drop, which is PTAT and offsets the
* diode's fall with temperature, so the trip stays between 1.43 and 1.46 V
* at every corner.
xpd    dg     dg     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ small, for a fast trip after enable
xrt    dg     dt     VSS         sky130_fd_pr__res_high_po w=1.41 l=380                                       $ R_T, about 92 kOhm, sets the trip
xnt    dt     vn     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 IB
xpc    cmp    dg     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of the diode current
xnc    cmp    vn     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ IB/2 threshold
xncpd  cmp    PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ asleep
xpdpd  dg     pdb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.25 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ asleep
xci    cmp    cmpb   VDD    VSS  dubramp_bias_inv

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
xs     vp     start  sx     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ strong, IB is up 10 ns after enable at slow
xsc    vpc    start  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ holds the cascodes on
xsen   sx     pdb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ---------------------------------------------------------------- power-down
xpdi   PD     pdb    VDD    VSS  dubramp_bias_inv
xppd   vp     pdb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.2  ad=0.29   as=0.29   pd=2.58   ps=2.58
xnpd   vn     PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnpdc  vnc    PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------- ready flag
* A small replica charges okint once the kick is over and the detector has
* tripped, so BIAS_OK rises a fixed charge after both.
xpok   okint  vp     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58
xcok   okint  VSS    sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xnok   okint  PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnok2  okint  start  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnok3  okint  cmpb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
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
