source [file join [file dirname [info script]] measure.tcl]

# The noise bench needs two things that the core's device names gave while the
# core was a schematic: the switched gate capacitance and the devices whose
# noise the output modulator folds. From an extracted core they come from its
# nets, so this prints them as plain values for the bench's post command.

proc usage {} {
    puts stderr "usage: tclsh core_devices.tcl cg CELLS RUNLOG INSTANCE | folded CELLS INSTANCE"
    exit 1
}

# devices ahead of the output modulator: the input modulator, the pair, the
# tail, the pair cascodes and the folding sources
proc ahead {drain gate source body} {
    set terminals [list $drain $gate $source $body]
    foreach net {sum_p sum_n gp gn dp dn tail} {
        if {$net in $terminals} { return 1 }
    }
    set folding [expr {"fp" in $terminals || "fn" in $terminals}]
    set output [expr {"cp" in $terminals || "cn" in $terminals}]
    return [expr {$folding && !$output}]
}

set status [catch {
    lassign $argv mode
    switch -- $mode {
        cg {
            if {[llength $argv] != 4} usage
            lassign $argv mode cells runlog instance
            set shown [measure::show_values $runlog cgg]
            set total 0.0
            set count 0
            foreach device [measure::subckt_transistors $cells core] {
                lassign $device name drain gate source body
                if {$gate ne "gp"} continue
                set prefix m.$instance.$name.
                set matches {}
                foreach key [dict keys $shown] {
                    if {[string first $prefix $key] == 0} { lappend matches $key }
                }
                if {[llength $matches] != 1} {
                    error "$runlog: [llength $matches] cgg entries for $prefix"
                }
                set total [expr {$total + [dict get $shown [lindex $matches 0]]}]
                incr count
            }
            if {$count == 0} {
                error "$cells: no transistor of core has its gate on gp"
            }
            set total [expr {$total + [measure::subckt_capacitance $cells core gp]}]
            puts [format %.6g $total]
        }
        folded {
            if {[llength $argv] != 3} usage
            lassign $argv mode cells instance
            set names {}
            foreach device [measure::subckt_transistors $cells core] {
                if {[ahead {*}[lrange $device 1 4]]} {
                    lappend names [lindex $device 0]
                }
            }
            if {[llength $names] == 0} {
                error "$cells: no device of core lies ahead of the output modulator"
            }
            puts "\[.\][string map {. {[.]}} $instance]\[.\]([join $names |])\[.\]"
        }
        default usage
    }
} message]
if {$status} {
    puts stderr "core_devices.tcl: $message"
    exit 1
}
