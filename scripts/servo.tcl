source [file join [file dirname [info script]] measure.tcl]

measure::command "servo.tcl FILE ACQUIRE HOLD RECORD" 4 4 {
    lassign $argv path acquire hold record
    set acquire [measure::number $acquire ACQUIRE]
    set hold [measure::number $hold HOLD]
    set record [measure::number $record RECORD]
    if {!($acquire < $hold && $hold < $record)} {
        error "ACQUIRE, HOLD and RECORD must rise, got $acquire $hold $record"
    }
    lassign [measure::columns $path 3] times out vref
    set error [lmap a $out b $vref {expr {$a - $b}}]

    # the fast loop against the release plant, then the loop against the record plant
    # after release opens, each judged by its own overshoot
    return [list \
        acquire_overshoot_pct [measure::overshoot $times $error $acquire $hold] \
        handoff_overshoot_pct [measure::overshoot $times $error $hold $record] \
        handoff_peak_mv [expr {1e3*[measure::worst max [lmap y [lindex [measure::window $times $error $hold $record] 1] {expr {abs($y)}}]]}] \
        record_start_mv [expr {1e3*[measure::mean $times $error [expr {$record - 5e-6}] $record]}]]
}
