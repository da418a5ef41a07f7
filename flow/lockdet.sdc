# ----------------------------------------------------------------------------
# lockdet.sdc    lock detector constraints, REFI domain
# ----------------------------------------------------------------------------

current_design dubramp_lockdet

# ------------------------------------------------------------------ clock
set refi_period 250.0

create_clock -name refi -period $refi_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks refi]
set_clock_uncertainty -hold  0.05 [get_clocks refi]

# ------------------------------------------------------------------ derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------ drivers and loads
# The inputs come from transistor gates of about the strength of an inv_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [get_ports clk_ready]

# ------------------------------------------------------------------ inputs
# SLIP settles about W after each compare in lock. A compare whose FB edge
# leads REFI can change it at the REFI edge itself, and a lagging FB edge
# is never compared more than half a period late.
set_input_delay -clock refi -max [expr {$refi_period / 2}] [get_ports slip]
set_input_delay -clock refi -min 0.0                       [get_ports slip]

# RUN rises from a flop on the rising REFI edge while SLIP is still held
# high, so the edge that releases the clear finds nothing to count. Removal
# is therefore not checked, and recovery is held to a few nanoseconds.
set_input_delay -clock refi -max 5.0 [get_ports run]
set_input_delay -clock refi -min 0.0 [get_ports run]
set_false_path -hold -from [get_ports run]

# ------------------------------------------------------------------ outputs
# The clock gate's latch takes CLK_READY at its own oscillator edges.
set_output_delay -clock refi -max 0.0 [get_ports clk_ready]
set_output_delay -clock refi -min 0.0 [get_ports clk_ready]
