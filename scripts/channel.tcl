source [file join [file dirname [info script]] measure.tcl]

measure::command "channel.tcl FILE FROM TO CIN CF FREQ..." 7 64 {
    lassign $argv path from to cin cf
    set from [measure::number $from FROM]
    set to [measure::number $to TO]
    set cin [measure::positive $cin CIN]
    set cf [measure::positive $cf CF]
    set freqs [lmap freq [lrange $argv 5 end] {measure::positive $freq FREQ}]
    if {[lsort -real -unique $freqs] ne $freqs} {
        error "tone frequencies must rise, got $freqs"
    }
    lassign [measure::columns $path 5] times source out sum_p sum_n

    # every tone is fitted together; the gain is the lowest tone's
    set input [measure::tones_fit $times $source $freqs $from $to 2]
    set output [measure::tones_fit $times $out $freqs $from $to 2]
    set gains {}
    foreach in $input response $output freq $freqs {
        if {[dict get $in amplitude] == 0.0} {
            error "$path: no tone at $freq Hz in the source column"
        }
        if {[dict get $response amplitude] == 0.0} {
            error "$path: no tone at $freq Hz in the output column"
        }
        lappend gains [expr {[dict get $response amplitude]/[dict get $in amplitude]}]
    }
    set gains_db [lmap gain $gains {expr {20.0*log10($gain)}}]
    set gain [lindex $gains 0]

    # the high-pass corner already takes some gain at the lowest tone, so the band edge
    # is read against the passband peak and searched above it
    set peak [measure::worst max $gains_db]
    set top [lsearch -exact -real $gains_db $peak]
    set relative [lmap value [lrange $gains_db $top end] {expr {$value - $peak}}]

    return [list \
        gain_db [lindex $gains_db 0] \
        c_eq_ff [expr {($cin/$gain - $cf)*1e15}] \
        gain_peak_db $peak \
        f_peak_hz [lindex $freqs $top] \
        f3db_hz [measure::crossing [lrange $freqs $top end] $relative -3.0] \
        out_dc [measure::mean $times $out $from $to] \
        sum_p_dc [measure::mean $times $sum_p $from $to] \
        sum_n_dc [measure::mean $times $sum_n $from $to]]
}
