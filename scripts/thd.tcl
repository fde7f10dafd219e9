source [file join [file dirname [info script]] measure.tcl]

measure::command "thd.tcl FILE FREQ START TOLERANCE" 4 4 {
    lassign $argv path freq start tolerance
    set freq [measure::positive $freq FREQ]
    set start [measure::number $start START]
    set tolerance [measure::positive $tolerance TOLERANCE]
    lassign [measure::columns $path 2] times out
    set period [expr {1.0/$freq}]
    set length 1e-3

    # the tone lifts the output's mid-line, which settles as one exponential; the
    # first period after the tone starts is left out of that fit
    set before [measure::mean $times $out [expr {$start - $period}] $start]
    lassign [measure::period_means $times $out [expr {$start + $period}] $period] centres means
    if {[measure::worst max $means] - [measure::worst min $means] <= $tolerance} {
        set fit [dict create final [lindex $means end] amplitude 0.0 tau 0.0 t0 [lindex $centres 0]]
    } else {
        set fit [measure::settling_fit $centres $means]
    }
    set final [dict get $fit final]
    set tau [dict get $fit tau]
    set amplitude [expr {abs([dict get $fit amplitude])}]

    # the window opens on the first whole tone period at which the fitted mid-line lies
    # within the tolerance of its final level
    set settled [expr {$amplitude > $tolerance ? [dict get $fit t0] + $tau*log($amplitude/$tolerance) : $start + $period}]
    set from [expr {$start + $period*ceil(($settled - $start)/$period - 1e-9)}]
    set to [expr {$from + $length}]
    if {$to > [lindex $times end]} {
        error "the mid-line settles within $tolerance V only at [format %.3g $settled] s, so a $length s window ends after the data"
    }
    foreach centre $centres mean $means {
        if {$centre > $from && $centre < $to && abs($mean - $final) > $tolerance} {
            error "the mid-line lies [format %.3g [expr {$mean - $final}]] V from its fitted final level at $centre s, inside the window"
        }
    }

    return [list \
        thd_db [measure::thd_fit $times $out $freq $from $to 9] \
        midline_shift_mv [expr {1e3*($final - $before)}] \
        midline_tau_ms [expr {1e3*$tau}] \
        window_from_ms [expr {1e3*$from}]]
}
