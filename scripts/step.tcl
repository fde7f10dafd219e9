source [file join [file dirname [info script]] measure.tcl]

measure::command "step.tcl FILE FROM TO" 3 3 {
    lassign $argv path from to
    set from [measure::number $from FROM]
    set to [measure::number $to TO]
    lassign [measure::columns $path 3] times out idle

    # the idle copy on the same clock carries the same hand-off and ripple, so the
    # difference is the step response alone
    set response [lmap a $out b $idle {expr {$a - $b}}]
    set fit [measure::decay_fit $times $response $from $to]
    set pi [expr {acos(-1.0)}]
    return [list \
        f_hp_hz [expr {1.0/(2.0*$pi*[dict get $fit tau])}] \
        tau_ms [expr {1e3*[dict get $fit tau]}] \
        step_mv [expr {1e3*[dict get $fit amplitude]}]]
}
