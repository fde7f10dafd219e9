source [file join [file dirname [info script]] measure.tcl]

# a held figure counts only at a DC solution, so a run that reached its operating point
# through ngspice's transient fallback fails here
measure::command "held.tcl LOGFILE" 1 1 {
    set path [lindex $argv 0]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {Doing analysis at TEMP} $text]} {
        error "$path: no analysis ran"
    }
    if {[regexp {Transient op started} $text]} {
        error "$path: the operating point was reached only by the transient fallback"
    }
    return [list held_dc_solution 1]
}
