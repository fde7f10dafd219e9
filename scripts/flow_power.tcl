# run by openroad, with the typical Liberty corner loaded

foreach name {CHOPCTL_RESULTS CHOPCTL_LIBERTY} {
    if {![info exists ::env($name)]} {
        puts stderr "flow_power.tcl: $name is not set"
        exit 1
    }
}
set results $::env(CHOPCTL_RESULTS)
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file isfile [file join $results $file]]} {
        puts stderr "flow_power.tcl: no [file join $results $file]"
        exit 1
    }
}

read_liberty $::env(CHOPCTL_LIBERTY)
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# a vectorless estimate: every net toggles once in ten clock periods, about the period
# counter's average over its bits, while en and rst_n hold still
set_power_activity -global -activity 0.1
set_power_activity -input_ports [get_ports {en rst_n}] -activity 0.0
report_power
