source [file join [file dirname [info script]] measure.tcl]

measure::command "loop.tcl FILE" 1 1 {
    lassign [measure::columns [lindex $argv 0] 3] freqs re im
    set margin [measure::phase_margin $freqs $re $im]
    return [list pm_deg [dict get $margin pm_deg] ugf_hz [dict get $margin ugf_hz]]
}
