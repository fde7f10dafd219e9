set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr skipped $skip
        incr failed $fail
    } else {
        # a file that dies before its summary counts as one failure
        puts "[file tail $file]: no summary, counted as failed"
        incr failed
    }
}

if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
