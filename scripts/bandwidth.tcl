source [file join [file dirname [info script]] measure.tcl]

measure::command "bandwidth.tcl FILE FROM TO FREQ..." 5 64 {
    set path [lindex $argv 0]
    set from [measure::number [lindex $argv 1] FROM]
    set to [measure::number [lindex $argv 2] TO]
    set freqs {}
    foreach freq [lrange $argv 3 end] {
        lappend freqs [measure::positive $freq FREQ]
    }
    if {[lsort -real $freqs] ne $freqs} {
        error "tone frequencies must rise, got $freqs"
    }
    lassign [measure::columns $path 4] times source out idle

    # the idle channel carries the same drift and ripple, and every tone is read against the first
    set signal [lmap a $out b $idle {expr {$a - $b}}]
    set input [measure::tones_fit $times $source $freqs $from $to 2]
    set output [measure::tones_fit $times $signal $freqs $from $to 2]
    set gains {}
    foreach in $input out $output freq $freqs {
        if {[dict get $in amplitude] == 0.0} {
            error "$path: no tone at $freq Hz in the source column"
        }
        lappend gains [expr {20.0*log10([dict get $out amplitude]/[dict get $in amplitude])}]
    }
    set reference [lindex $gains 0]
    set relative [lmap gain $gains {expr {$gain - $reference}}]
    return [list gain_ref_db $reference f3db_hz [measure::crossing $freqs $relative -3.0]]
}
