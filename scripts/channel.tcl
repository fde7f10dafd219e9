source [file join [file dirname [info script]] measure.tcl]

measure::command "channel.tcl FILE FREQ FROM TO CIN CF" 6 6 {
    lassign $argv path freq from to cin cf
    set freq [measure::positive $freq FREQ]
    set from [measure::number $from FROM]
    set to [measure::number $to TO]
    set cin [measure::positive $cin CIN]
    set cf [measure::positive $cf CF]
    lassign [measure::columns $path 6] times source out idle sum_p sum_n

    # the idle channel carries the same drift and ripple, so the difference is the signal alone
    set signal [lmap a $out b $idle {expr {$a - $b}}]
    set input [measure::sine_fit $times $source $freq $from $to 2]
    set output [measure::sine_fit $times $signal $freq $from $to 2]
    if {[dict get $input amplitude] == 0.0} {
        error "$path: no signal at $freq Hz in the source column"
    }
    set gain [expr {[dict get $output amplitude]/[dict get $input amplitude]}]
    if {$gain == 0.0} {
        error "$path: no signal at $freq Hz in the output column"
    }

    return [list \
        gain_db [expr {20.0*log10($gain)}] \
        c_eq_ff [expr {($cin/$gain - $cf)*1e15}] \
        out_dc [measure::mean $times $out $from $to] \
        sum_p_dc [measure::mean $times $sum_p $from $to] \
        sum_n_dc [measure::mean $times $sum_n $from $to]]
}
