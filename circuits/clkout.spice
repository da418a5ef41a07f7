* ----------------------------------------------------------------------------
* clkout.spice    glitch-free output clock gate and driver
* ----------------------------------------------------------------------------

.include gates.spice

.subckt dubramp_clkout VDD VSS OSC CLK_READY PD CLK CLK_ON

* ---------------------------------------------------------------- synchroniser
* The flops take CLK_READY on the falling OSC edge. The NOR also holds their
* clock low in power-down, so a floating OSC draws no current there.
xck    VDD VSS OSC       PD      clockf  dubramp_nor2
xpdn   VDD VSS PD        pdbar   dubramp_inv
xs1    VDD VSS CLK_READY clockf  VDD pdbar sync syncn dubramp_dff
xs2    VDD VSS sync      clockf  VDD pdbar gate gaten dubramp_dff
* CLK_ON drives two NORs in ctrl and 5 fF of wire
xon    VDD VSS gaten     CLK_ON  dubramp_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- gate and driver
* OSC reaches the NAND directly, ahead of the flops' clock path, so the gate
* only opens or closes while OSC is low and no pulse is cut.
xgate  VDD VSS OSC       gate    clkn    dubramp_nand2 wn=1 wp=1
* 1.5/3 for four clkbuf_4 inputs and 20 fF of wire, about 30 fF
xdrv   VDD VSS clkn      CLK     dubramp_inv wn=1.5 wp=3

.ends dubramp_clkout
