* ----------------------------------------------------------------------------
* bias.spice    beta-multiplier current reference with start-up
* ----------------------------------------------------------------------------

.subckt dubramp_bias VDD VSS PD IB_SAW IB_CP IB_LPF BIAS_OK

* ---------------------------------------------------------------- core
* K = 4, L = 1 for matching of the NMOS pair
xn1   vn     vn    VSS   VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
xn2   vp     vn    vs2   VSS  sky130_fd_pr__nfet_01v8 w=16   l=1    ad=4.64  as=4.64  pd=32.58  ps=32.58

* R_B, about 13 kOhm for IB = 5 uA
xrb   vs2    VSS   VSS        sky130_fd_pr__res_high_po w=1.41 l=54

* PMOS diode on the R_B branch keeps xn2 drain above its source at slow.
* Short L keeps the vp node fast enough for the start-up time.
xp1   vp     vp    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
xp2   vn     vp    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---------------------------------------------------------------- outputs
* 1 IB each, sourced into the client's NMOS diode
xpsaw IB_SAW vp    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpcp  IB_CP  vp    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
xplpf IB_LPF vp    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---------------------------------------------------------------- start-up
* xs pulls vp low until a small replica current has charged kint. A core
* stuck near zero current never charges kint, so the kick stays on, and
* once kint is high no static current is left.
xpk   kint   vp    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42   ps=1.42
xck   kint   VSS   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xnk   kint   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xki   kint   start VDD   VSS  dubramp_bias_inv

* Weak kick, so the current overshoots little
xs    vp     start sx    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42   ps=1.42
xsen  sx     pdb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42   ps=1.42

* ---------------------------------------------------------------- power-down
xpdi  PD     pdb   VDD   VSS  dubramp_bias_inv
xppd  vp     pdb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.2  ad=0.29  as=0.29  pd=2.58   ps=2.58
xnpd  vn     PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* ---------------------------------------------------------------- ready flag
* A replica current of about IB/8 charges okint once the kick is over, so
* BIAS_OK rises a fixed charge after the core runs: 45 ns at tt, 75 ns at
* slow, each after IB is within 1%
xpok  okint  vp    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58   ps=1.58
xcok  okint  VSS   sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xnok  okint  PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xnok2 okint  start VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xoki1 okint  okb   VDD   VSS  dubramp_bias_inv
xoki2 okb    BIAS_OK VDD VSS  dubramp_bias_inv

* ---------------------------------------------------------------- wire estimates
cw_vp vp     VSS   5f
.ends dubramp_bias

* ---------------------------------------------------------------- gates
* PMOS at L = 0.3 to keep sleep leakage in the pA range
.subckt dubramp_bias_inv A Y VDD VSS
xp    Y      A     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58   ps=2.58
xn    Y      A     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
.ends dubramp_bias_inv
