# run by openroad, with the typical Liberty corner loaded

source [file join [file dirname [info script]] flow_load.tcl]

# a vectorless estimate: every net toggles once in ten clock periods, about the period
# counter's average over its bits, while en and rst_n hold still
set_power_activity -global -activity 0.1
set_power_activity -input_ports [get_ports {en rst_n}] -activity 0.0
report_power
