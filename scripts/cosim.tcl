set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "cosim.tcl: $message"
    exit 1
}

proc find_files {folder name} {
    set found [glob -nocomplain -type f -directory $folder $name]
    foreach child [glob -nocomplain -type d -directory $folder *] {
        lappend found {*}[find_files $child $name]
    }
    return $found
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh cosim.tcl FLOW_FOLDER IMAGE"
    exit 1
}
lassign $argv flow image
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

# routed netlist
set netlists [find_files $flow 6_final.v]
if {[llength $netlists] != 1} {
    fail "[llength $netlists] routed netlists (6_final.v) under $flow, one expected"
}

# image for d_cosim
# the functional cell models carry no specify blocks and no supply pins, as the routed
# netlist has none; a unit delay gives each flop 1 ns from clock to output, because the
# clock tree's buffers have none and a flop would race the next one's clock
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
file mkdir [file dirname $image]
if {[catch {
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s chopctl_cosim -o $image \
        [file join $root benches chopctl_cosim.v] [lindex $netlists 0] \
        [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] 2>@1
} output]} {
    fail "iverilog: $output"
}
puts "cosim.tcl: $image from [lindex $netlists 0]"
