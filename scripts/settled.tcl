source [file join [file dirname [info script]] measure.tcl]

measure::command "settled.tcl FILE RECORD STEP PERIOD" 4 4 {
    lassign $argv path record step period
    set record [measure::number $record RECORD]
    set step [measure::positive $step STEP]
    set period [measure::positive $period PERIOD]
    lassign [measure::columns $path 3] times out vref
    set error [lmap a $out b $vref {expr {$a - $b}}]

    # out - vref over the clock period that ends at each step into record
    set figures {}
    set end [lindex $times end]
    for {set k 1} {$record + $k*$step <= $end + 1e-12} {incr k} {
        set t [expr {$record + $k*$step}]
        set name [format "out_%dus_mv" [expr {round(1e6*$k*$step)}]]
        lappend figures $name [expr {1e3*[measure::mean $times $error [expr {$t - $period}] $t]}]
    }
    if {[llength $figures] == 0} {
        error "the data end at $end s, before the first step into record"
    }
    return $figures
}
