source [file join [file dirname [info script]] measure.tcl]

measure::command "thd.tcl FILE FREQ FROM TO" 4 4 {
    lassign $argv path freq from to
    set freq [measure::positive $freq FREQ]
    set from [measure::number $from FROM]
    set to [measure::number $to TO]
    lassign [measure::columns $path 3] times out idle

    # the idle channel carries the same drift and ripple, so the difference is the signal alone
    set signal [lmap a $out b $idle {expr {$a - $b}}]
    return [list thd_db [measure::thd $times $signal $freq $from $to 9]]
}
