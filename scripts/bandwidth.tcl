source [file join [file dirname [info script]] measure.tcl]

measure::command "bandwidth.tcl FILE FROM TO FREQ..." 5 64 {
    set path [lindex $argv 0]
    set from [measure::number [lindex $argv 1] FROM]
    set to [measure::number [lindex $argv 2] TO]
    set freqs [lmap freq [lrange $argv 3 end] {measure::positive $freq FREQ}]
    if {[lsort -real $freqs] ne $freqs} {
        error "tone frequencies must rise, got $freqs"
    }
    lassign [measure::columns $path 3] times source out

    set input [measure::tones_fit $times $source $freqs $from $to 2]
    set output [measure::tones_fit $times $out $freqs $from $to 2]
    set gains {}
    foreach in $input out $output freq $freqs {
        if {[dict get $in amplitude] == 0.0} {
            error "$path: no tone at $freq Hz in the source column"
        }
        if {[dict get $out amplitude] == 0.0} {
            error "$path: no tone at $freq Hz in the output column"
        }
        lappend gains [expr {20.0*log10([dict get $out amplitude]/[dict get $in amplitude])}]
    }

    # the high-pass corner already takes some gain at the lowest tone, so the band edge
    # is read against the passband peak and searched above it
    set peak [measure::worst max $gains]
    set top [lsearch -exact -real $gains $peak]
    set relative [lmap gain [lrange $gains $top end] {expr {$gain - $peak}}]
    return [list \
        gain_peak_db $peak \
        f_peak_hz [lindex $freqs $top] \
        f3db_hz [measure::crossing [lrange $freqs $top end] $relative -3.0]]
}
