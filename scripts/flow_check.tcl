# run by openroad, with one Liberty corner loaded

if {![info exists ::env(CHOPCTL_DRC)]} {
    puts stderr "flow_check.tcl: CHOPCTL_DRC is not set"
    exit 1
}
source [file join [file dirname [info script]] flow_load.tcl]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# timing
report_checks -path_delay min_max -format full_clock_expanded
puts "setup_ns = [worst_slack -max]"
puts "hold_ns = [worst_slack -min]"

# clock gate
# OpenSTA infers no gating check on the gate that drives clk_gated, so its two margins are
# taken from arrivals. The enable must move after clk has risen at the gate, and it must
# settle before clk falls there.
set enable [get_pins -of_objects [get_nets gate_open] -filter "direction == input"]
if {[llength $enable] != 1} {
    puts stderr "flow_check.tcl: gate_open drives [llength $enable] pins, expected the gate alone"
    exit 1
}
set gate [get_cells -of_objects $enable]
set clock {}
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {[get_full_name $pin] ne [get_full_name $enable]} {
        lappend clock $pin
    }
}
if {[llength $clock] != 1} {
    puts stderr "flow_check.tcl: the gate [get_full_name $gate] has [llength $clock] other inputs"
    exit 1
}
set enable_early [expr {min([get_property $enable arrival_min_rise], [get_property $enable arrival_min_fall])}]
set enable_late [expr {max([get_property $enable arrival_max_rise], [get_property $enable arrival_max_fall])}]
set clock_rise [get_property $clock arrival_max_rise]
set clock_fall [get_property $clock arrival_min_fall]
puts "gate [get_full_name $gate], enable [get_full_name $enable] $enable_early to $enable_late ns"
puts "gate clock [get_full_name $clock] rises at $clock_rise ns, falls at $clock_fall ns"
puts "gate_hold_ns = [expr {$enable_early - $clock_rise}]"
puts "gate_setup_ns = [expr {$clock_fall - $enable_late}]"

# routing
drt::check_drc -output_file $::env(CHOPCTL_DRC)
set drc {}
foreach category [[ord::get_db_block] getMarkerCategories] {
    if {[$category getName] eq "DRC"} {
        lappend drc [$category getMarkerCount]
    }
}
if {[llength $drc] != 1} {
    puts stderr "flow_check.tcl: check_drc left [llength $drc] DRC marker categories"
    exit 1
}
puts "drc_violations = [lindex $drc 0]"
puts "antenna_violations = [check_antennas]"
