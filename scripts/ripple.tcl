source [file join [file dirname [info script]] measure.tcl]

measure::command "ripple.tcl FILE FROM TO GAIN PERIOD" 5 5 {
    lassign $argv path from to gain period
    set from [measure::number $from FROM]
    set to [measure::number $to TO]
    set gain [measure::positive $gain GAIN]
    set period [measure::positive $period PERIOD]
    lassign [measure::columns $path 2] times out
    set line [measure::detrend $times $out $from $to]

    # one volt per second is one millivolt per millisecond
    return [list \
        ripple_uvpp [expr {[measure::ripple $times $out $from $to $period]/$gain*1e6}] \
        drift_mv_per_ms [dict get $line slope] \
        drift_abs_mv_per_ms [expr {abs([dict get $line slope])}]]
}
