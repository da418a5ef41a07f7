* ----------------------------------------------------------------------------
* ctrl.spice    enable, reference gate and release flops
* ----------------------------------------------------------------------------

.include gates.spice

.subckt dubramp_ctrl VDD VSS REF EN BIAS_OK BUSY CLK_ON REFI PRE RUN HOLD SLP PD OFF

* ---------------------------------------------------------------- enable buffer
* A minimum first stage, because EN may ramp slowly
xen1   VDD VSS EN      enbar   dubramp_inv
* 0.84/1.68 drive the reference gate, the release logic and PD
xen2   VDD VSS enbar   enable  dubramp_inv wn=0.84 wp=1.68
* SLP drives the pump's T-switch gates and 5 fF of wire
xslp   VDD VSS enable  SLP     dubramp_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- reference gate
* REF sits on the NMOS next to the output and enable on the one next to VSS,
* so a running REF switches no internal node while asleep.
xrg    VDD VSS REF     enable  refin   dubramp_nand2
* 1/2 for the detector, the lock detector and 10 fF of wire
xrefi  VDD VSS refin   REFI    dubramp_inv wn=1 wp=2
xrefn  VDD VSS REFI    refbar  dubramp_inv

* ---------------------------------------------------------------- release flops
* PRE is set on the falling REFI edge, and is cleared while EN and BIAS_OK
* are not both high, which also covers power-up with EN high.
xok1   VDD VSS enable  BIAS_OK okbar   dubramp_nand2
xok2   VDD VSS okbar   ok      dubramp_inv
xfpre  VDD VSS ok      refbar  VDD ok   preq preqn dubramp_dff
* PRE drives the filter's preset logic and 5 fF of wire
xpre   VDD VSS preqn   PRE     dubramp_inv wn=0.84 wp=1.68

* RUN is set on the next rising REFI edge once no preset is charging
xrund  VDD VSS preqn   BUSY    rund    dubramp_nor2
xfrun  VDD VSS rund    REFI    VDD preq runq runqn dubramp_dff
* RUN also needs ok, so a RUN flop that powers up set cannot raise RUN
* while the supply ramps. The stacked PMOS are 4 wide to drive the divider,
* the detector, the lock detector and 15 fF of wire.
xrun   VDD VSS runqn   okbar   RUN     dubramp_nor2 wn=1 wp=4

* ---------------------------------------------------------------- hold and power-down
* The oscillator and bias stay up while CLK_ON is high, so the last CLK pulse
* is never cut at sleep entry. Both NORs drive the other blocks' gates and
* up to 15 fF of wire.
xhold  VDD VSS RUN     CLK_ON  HOLD    dubramp_nor2 wn=0.84 wp=2.52
xpd    VDD VSS enable  CLK_ON  PD      dubramp_nor2 wn=0.84 wp=2.52

* The output gate's flops may power up set with EN high, which would pass
* pulses before CLK_READY, so they are also cleared until BIAS_OK rises.
xoffn  VDD VSS PD      pdbar           dubramp_inv
xoff   VDD VSS pdbar   BIAS_OK OFF     dubramp_nand2

* ---------------------------------------------------------------- wire estimates
cw_refbar  refbar VSS 1f
cw_enable  enable VSS 2f

.ends dubramp_ctrl
