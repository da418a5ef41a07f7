* ----------------------------------------------------------------------------
* clkout.spice    glitch-free output clock gate and driver
* ----------------------------------------------------------------------------

.include gates.spice

* ---------------------------------------------------------------- gate latch
* Transparent while EN is high, cleared while RN is low. Storage, clear and
* feedback follow the master of dubramp_dff, at its minimum sizes.
.subckt dubramp_clkout_latch VDD VSS D EN ENB RN Q QN
xtd    VDD VSS D         m1      EN  ENB dubramp_tgate
xqn    VDD VSS m1        RN      QN      dubramp_nand2
xq     VDD VSS QN        Q       dubramp_inv
xtf    VDD VSS Q         m1      ENB EN  dubramp_tgate
.ends dubramp_clkout_latch

.subckt dubramp_clkout VDD VSS OSC CLK_READY PD CLK CLK_ON

* ---------------------------------------------------------------- synchroniser
* The flops take CLK_READY on the falling OSC edge, and the NOR holds their
* clock low in power-down. Minimum gates, because only the flops load them.
xck    VDD VSS OSC       PD      clockf  dubramp_nor2
xpdn   VDD VSS PD        pdbar   dubramp_inv
xs1    VDD VSS CLK_READY clockf  VDD pdbar sync  syncn  dubramp_dff
xs2    VDD VSS sync      clockf  VDD pdbar armed armedn dubramp_dff

* ---------------------------------------------------------------- gate latch
* The gate opens only once the synchroniser has passed CLK_READY, and closes
* as soon as CLK_READY falls, with no OSC edge needed. The latch is open only
* while both OSC and CLK are low, so a pulse in progress is never cut.
* Minimum gates, because only the latch's input loads them
xrdy   VDD VSS armed     CLK_READY keepn dubramp_nand2
xkeep  VDD VSS keepn     keep    dubramp_inv
* 0.84 pulls the enable down quickly, so the latch shuts well ahead of osclate
xen    VDD VSS OSC       CLK     open    dubramp_nor2 wn=0.84
* minimum, for the two transmission gates
xenb   VDD VSS open      openb   dubramp_inv
xlatch VDD VSS keep      open    openb   pdbar gate gaten dubramp_clkout_latch
* CLK_ON drives two NORs in ctrl and 5 fF of wire
xon    VDD VSS gaten     CLK_ON  dubramp_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- gate and driver
* OSC reaches the NAND four gate delays late, after the latch has shut, so
* a keep that changes just before OSC rises passes or blocks a whole pulse.
* The last stage holds osclate low in power-down, so CLK stays low at
* power-up even while the latch is still being cleared. Minimum gates,
* because the delay is wanted.
xdly1  VDD VSS clockf    delay1  dubramp_inv
xdly2  VDD VSS delay1    delay2  dubramp_inv
xdly3  VDD VSS delay2    PD      osclate dubramp_nor2
xgate  VDD VSS osclate   gate    clkn    dubramp_nand2 wn=1 wp=1
* 1.5/3 for four clkbuf_4 inputs and 20 fF of wire, about 30 fF
xdrv   VDD VSS clkn      CLK     dubramp_inv wn=1.5 wp=3

.ends dubramp_clkout
