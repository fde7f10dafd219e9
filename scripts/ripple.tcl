source [file join [file dirname [info script]] measure.tcl]

measure::command "ripple.tcl FILE FROM TO GAIN PERIOD START" 6 6 {
    lassign $argv path from to gain period start
    set from [measure::number $from FROM]
    set to [measure::number $to TO]
    set gain [measure::positive $gain GAIN]
    set period [measure::positive $period PERIOD]
    set start [measure::number $start START]
    lassign [measure::columns $path 3] times out vref
    set error [lmap a $out b $vref {expr {$a - $b}}]

    # drift between the means of the first and last clock periods, which a periodic ripple
    # does not move; one volt per second is one millivolt per millisecond
    set first [measure::mean $times $error $from [expr {$from + $period}]]
    set last [measure::mean $times $error [expr {$to - $period}] $to]
    return [list \
        ripple_uvpp [expr {[measure::ripple $times $out $from $to $period]/$gain*1e6}] \
        drift_mv_per_ms [expr {($last - $first)/($to - $from - $period)}] \
        out_dc_mv [expr {1e3*$last}] \
        out_start_mv [expr {1e3*[measure::mean $times $error [expr {$start - $period}] $start]}]]
}
