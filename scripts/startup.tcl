source [file join [file dirname [info script]] measure.tcl]

measure::command "startup.tcl FILE THRESH TOL" 3 3 {
    lassign $argv path fraction tolerance
    set fraction [measure::positive $fraction THRESH]
    if {$fraction >= 1.0} {
        error "THRESH is the fraction of the final supply, below 1, got $fraction"
    }
    set tolerance [measure::positive $tolerance TOL]

    set table [measure::read_table $path]
    set names [dict keys $table]
    if {[llength $names] < 3 || [llength $names] % 2 == 0} {
        error "$path: expected time and then pairs of supply and current, found columns $names"
    }
    set times [dict get $table [lindex $names 0]]

    set starts {}
    foreach {supply current} [lrange $names 1 end] {
        set vdd [dict get $table $supply]
        set idd [dict get $table $current]
        set final_vdd [lindex $vdd end]
        if {$final_vdd <= 0.0} {
            error "$path: supply $supply ends at $final_vdd V"
        }
        if {[catch {measure::rise_time $times $vdd [expr {$fraction*$final_vdd}]} t90]} {
            error "$path: supply $supply: $t90"
        }
        if {[catch {measure::settle_time $times $idd [lindex $idd end] $tolerance $t90} settled]} {
            error "$path: current $current: $settled"
        }
        if {$settled >= [lindex $times end-1]} {
            error "$path: current $current is still moving at the end of the run"
        }
        lappend starts [expr {$settled - $t90}]
    }

    set first_current [dict get $table [lindex $names 2]]
    return [list \
        start_us [expr {[measure::worst max $starts]*1e6}] \
        iref_ua [expr {abs([lindex $first_current end])*1e6}]]
}
