# ==============================================================================
# scivane_ctrl.sdc -- constraints of the control logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# the 50 MHz reference
create_clock -name ref -period 20.0 [get_ports ref]

# fb clocks the Gray counter. The dividers must toggle at 1.2 times the
# highest frequency that the band search can visit, and at least 1.6 GHz
# (architecture section 4); divided by 2M = 8 at least, fb reaches 240 MHz.
create_clock -name fb -period 4.0 [get_ports fb]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Crossings and asynchronous inputs
# ------------------------------------------------------------------------------

# The Gray count crosses from fb to the falling reference edge, one bit moving
# for each fb edge: its bits must arrive within one fb period, so the crossing
# keeps that bound without clock latency, and no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# rst_n is asynchronous to both clocks: it clears the fb counter and the
# reference domain's reset synchroniser directly, and is released through the
# synchroniser in the reference domain. Bound to a quarter of the fb period.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports {ref fb}]]
set_load 0.010 [all_outputs]

# wcomp decides on the falling reference edge, and hi and lo are read on the
# rising one: half a period, less its decision and wire, about 2 ns (estimate)
set_input_delay -clock ref -clock_fall -max 2.0 [get_ports {hi lo}]
set_input_delay -clock ref -clock_fall -min 0.0 [get_ports {hi lo}]

# the register bus is synchronous to the reference: 30% of the period each side
set_input_delay  -clock ref -max 6.0 [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay  -clock ref -min 0.0 [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay -clock ref -max 6.0 [get_ports {reg_rdata*}]
set_output_delay -clock ref -min 0.0 [get_ports {reg_rdata*}]

# codes, hold, gate and lock go to the analog blocks, which take them as
# static levels (the fine drivers shape their own edges; gate_en is
# synchronised by cgate): 30% of the period
set_output_delay -clock ref -max 6.0 [get_ports {band* fine* m* hold gate_en lock}]
set_output_delay -clock ref -min 0.0 [get_ports {band* fine* m* hold gate_en lock}]
