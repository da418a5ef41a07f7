* ----------------------------------------------------------------------------
* div4.spice    divide-by-four feedback divider
* ----------------------------------------------------------------------------

.include gates.spice

.subckt dubramp_div4 VDD VSS OSC RUN FB

* ---------------------------------------------------------------- clock gate
* RUN gates the clock, so OSC moves nothing while the divider is held
xcg    VDD VSS OSC    RUN    clockn  dubramp_nand2
* 0.84/1.68 for four flop clock inputs
xck    VDD VSS clockn clock  dubramp_inv wn=0.84 wp=1.68

* ---------------------------------------------------------------- Johnson counter
* Both flops are set while RUN is low. From state 11 FB stays high on the
* first OSC edge, falls on the second and rises again on the fourth.
xf1    VDD VSS fbqn   clock  RUN VDD q1  q1n  dubramp_dff
xf2    VDD VSS q1     clock  RUN VDD fbq fbqn dubramp_dff

* ---------------------------------------------------------------- output
* 0.84/1.68 for the detector's flop, its window driver and 5 fF of wire
xout   VDD VSS fbqn   FB     dubramp_inv wn=0.84 wp=1.68

.ends dubramp_div4
