* ----------------------------------------------------------------------------
* ctrl.spice    enable, reference gate and release flops
* ----------------------------------------------------------------------------

.include gates.spice

.subckt dubramp_ctrl VDD VSS REF EN BIAS_OK BUSY CLK_ON SLIP CLK_READY REFI PRE RUN HOLD SLP PD OFF

* ---------------------------------------------------------------- enable buffer
* A minimum first stage, because EN may ramp slowly
xen1   VDD VSS EN      enbar   dubramp_inv
* 0.84/1.68 drive the reference gate, the release logic and PD
xen2   VDD VSS enbar   enable  dubramp_inv wn=0.84 wp=1.68
* SLP isolates the pump asleep and while a slip fault is held. It drives
* the pump's T-switch gates and 5 fF of wire.
xslp   VDD VSS enable  faultqn SLP   dubramp_nand2 wn=1.2 wp=1.68

* ---------------------------------------------------------------- reference gate
* REF sits on the NMOS next to the output and enable on the one next to VSS,
* so a running REF switches no internal node while asleep.
xrg    VDD VSS REF     enable  refin   dubramp_nand2
* 1/2 for the detector, the lock detector and 10 fF of wire
xrefi  VDD VSS refin   REFI    dubramp_inv wn=1 wp=2
xrefn  VDD VSS REFI    refbar  dubramp_inv

* ---------------------------------------------------------------- slip fault
* A compare outside the lock window while CLK_READY is high sets the fault
* latch within that compare. The fault isolates the pump and drops RUN,
* which clears CLK_READY and closes the output gate. The next rising REFI
* edge clears it, so the release flops re-arm as at a wake, and with REF
* absent the loop waits with VCTRL held. Cleared while EN is low.
*
* The set pulse ends as soon as CLK_READY falls, about 2 ns, so the fault is
* held by a static NAND latch, not by a flop's master: a flop set during
* REFI high was seen to let go again 13 ns later with no edge (fast corner).
* The acknowledge flop takes the fault on REFI's rising edge and clears the
* latch, which then clears the flop.
xfset  VDD VSS SLIP    CLK_READY faultset dubramp_nand2
xfq    VDD VSS faultset faultqn  faultq   dubramp_nand2
xfqn   VDD VSS faultq  faultclr  faultqn  dubramp_nand2
xfack  VDD VSS faultq  REFI    VDD faultq ackq ackqn dubramp_dff
xfclr  VDD VSS enbar   ackq    faultclr dubramp_nor2

* ---------------------------------------------------------------- release flops
* PRE is set on the falling REFI edge, and is cleared while EN and BIAS_OK
* are not both high or a slip fault is held, which also covers power-up
* with EN high.
xok1   VDD VSS enable  BIAS_OK faultqn okbar dubramp_nand3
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
