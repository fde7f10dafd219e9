source [file join [file dirname [info script]] measure.tcl]

measure::command "thd.tcl FILE FREQ FROM TO" 4 4 {
    lassign $argv path freq from to
    set freq [measure::positive $freq FREQ]
    set from [measure::number $from FROM]
    set to [measure::number $to TO]
    lassign [measure::columns $path 2] times out
    return [list thd_db [measure::thd_fit $times $out $freq $from $to 9]]
}
