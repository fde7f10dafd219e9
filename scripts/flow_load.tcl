# sourced by openroad scripts: the routed design with one Liberty corner

foreach name {CHOPCTL_RESULTS CHOPCTL_LIBERTY} {
    if {![info exists ::env($name)]} {
        puts stderr "[file tail [info script]]: $name is not set"
        exit 1
    }
}
set results $::env(CHOPCTL_RESULTS)
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file isfile [file join $results $file]]} {
        puts stderr "[file tail [info script]]: no [file join $results $file]"
        exit 1
    }
}

read_liberty $::env(CHOPCTL_LIBERTY)
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]
