* ----------------------------------------------------------------------------
* lockdet_cosim.spice    lock detector logic through d_cosim
* ----------------------------------------------------------------------------

.subckt dubramp_lockdet REFI RUN SLIP CLK_READY VDD VSS

* ---------------------------------------------------------------- inputs
* in_low equals in_high, so an edge never passes through X, which Icarus
* would see as two posedges. Digital nets need names apart from the ports
* because SPICE node names ignore case.
aadc   [REFI RUN SLIP] [clock_bit run_bit slip_bit] dubramp_lockdet_adc
.model dubramp_lockdet_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* ---------------------------------------------------------------- logic
adut   [clock_bit run_bit slip_bit] [ready_bit] dubramp_lockdet_vlog
.model dubramp_lockdet_vlog d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/dubramp_lockdet.vvp"])

* ---------------------------------------------------------------- output
* the kit buffer on VDD gives CLK_READY a real CMOS driver
adac   [ready_bit] [ready_level] dubramp_lockdet_dac
.model dubramp_lockdet_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
xbuf   ready_level VSS VSS VDD VDD CLK_READY sky130_fd_sc_hd__buf_2

.ends dubramp_lockdet
