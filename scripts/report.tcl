package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

namespace eval report {}

package provide report 1.0

# the values printed as "name = value", each name exactly once
proc report::values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_]+) = (.*)$} [string trim $line] -> name value] && $name in $names} {
            dict lappend found $name [string trim $value]
        }
    }
    set result [dict create]
    foreach name $names {
        set count [expr {[dict exists $found $name] ? [llength [dict get $found $name]] : 0}]
        if {$count != 1} {
            error "expected one line \"$name = ...\", found $count"
        }
        dict set result $name [lindex [dict get $found $name] 0]
    }
    return $result
}

proc report::count {text what} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$what is not a count: \"$text\""
    }
    scan $text %d value
    return $value
}

# a slack in ns; OpenSTA gives about 1e30 where no path is constrained
proc report::slack {text what} {
    set value [measure::number $text $what]
    if {abs($value) >= 1e20} {
        error "$what has no constrained path: $text"
    }
    return $value
}

# worst of the setup, hold and clock gate checks of one corner
proc report::worst_slack {values} {
    set slacks {}
    foreach name {setup_ns hold_ns gate_setup_ns gate_hold_ns} {
        lappend slacks [slack [dict get $values $name] $name]
    }
    return [measure::worst min $slacks]
}

proc report::violations {values} {
    expr {[count [dict get $values drc_violations] drc_violations]
          + [count [dict get $values antenna_violations] antenna_violations]}
}

# the figures of one corner from the output of flow_check.tcl
proc report::corner {text} {
    set values [values $text {setup_ns hold_ns gate_setup_ns gate_hold_ns drc_violations antenna_violations}]
    return [list [worst_slack $values] [violations $values]]
}
