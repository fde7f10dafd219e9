source [file join [file dirname [info script]] measure.tcl]

measure::command "channel.tcl FILE FROM TO CIN CF FREQ..." 6 64 {
    lassign $argv path from to cin cf
    set from [measure::number $from FROM]
    set to [measure::number $to TO]
    set cin [measure::positive $cin CIN]
    set cf [measure::positive $cf CF]
    set freqs [lmap freq [lrange $argv 5 end] {measure::positive $freq FREQ}]
    lassign [measure::columns $path 5] times source out sum_p sum_n

    # every tone of the run is fitted together, and the first one named is reported
    set input [lindex [measure::tones_fit $times $source $freqs $from $to 2] 0]
    set output [lindex [measure::tones_fit $times $out $freqs $from $to 2] 0]
    if {[dict get $input amplitude] == 0.0} {
        error "$path: no signal at [lindex $freqs 0] Hz in the source column"
    }
    set gain [expr {[dict get $output amplitude]/[dict get $input amplitude]}]
    if {$gain == 0.0} {
        error "$path: no signal at [lindex $freqs 0] Hz in the output column"
    }

    return [list \
        gain_db [expr {20.0*log10($gain)}] \
        c_eq_ff [expr {($cin/$gain - $cf)*1e15}] \
        out_dc [measure::mean $times $out $from $to] \
        sum_p_dc [measure::mean $times $sum_p $from $to] \
        sum_n_dc [measure::mean $times $sum_n $from $to]]
}
