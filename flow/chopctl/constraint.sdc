current_design chopctl

# 200 kHz
set period 5000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# inputs
# en meets only the synchroniser. rst_n clears every register, and its removal is safe at
# any edge because each register loads its reset value until en has passed both stages.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_false_path -from [get_ports en]
set_false_path -from [get_ports rst_n]

# outputs
# the controls are launched at the rising edge and must be settled before phase 2, which
# clkgen starts no earlier than the falling edge of clk_gated. OpenSTA infers no check on
# the gate in front of clk_gated, and scripts/flow_check.tcl takes its margins from arrivals.
set controls [get_ports {settle release_on acquire transfer record record_transfer}]
set_output_delay 0.0 -clock clk -clock_fall $controls
set_load 0.05 [all_outputs]
