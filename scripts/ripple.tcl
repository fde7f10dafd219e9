source [file join [file dirname [info script]] measure.tcl]

measure::command "ripple.tcl FILE FROM TO GAIN" 4 4 {
    lassign $argv path from to gain
    set from [measure::number $from FROM]
    set to [measure::number $to TO]
    set gain [measure::positive $gain GAIN]
    lassign [measure::columns $path 2] times out
    set line [measure::detrend $times $out $from $to]

    # one volt per second is one millivolt per millisecond
    return [list \
        ripple_uvpp [expr {[dict get $line peak_to_peak]/$gain*1e6}] \
        drift_mv_per_ms [dict get $line slope]]
}
