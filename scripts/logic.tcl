source [file join [file dirname [info script]] report.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

measure::command "logic.tcl FOLDER" 1 1 {
    lassign $argv folder
    file mkdir $folder
    set design [file join $::root rtl chopctl.sv]

    set figures {}
    foreach {bench figure} {chopctl_tb failures chopctl_reset_tb unknown_outputs} {
        set source [file join $::root tests logic $bench.sv]
        set image [file join $folder $bench.vvp]
        if {[catch {exec iverilog -g2012 -o $image $design $source 2>@1} output]} {
            error "iverilog, $bench: $output"
        }
        if {[catch {exec vvp -n $image 2>@1} output]} {
            error "vvp, $bench: $output"
        }
        set channel [open [file join $folder $bench.log] w]
        puts $channel $output
        close $channel

        foreach line [split $output \n] {
            if {[string match FAIL* $line]} {
                puts stderr "$bench: $line"
            }
        }
        set value [dict get [report::values $output [list $figure]] $figure]
        lappend figures $figure [report::count $value $figure]
    }
    return $figures
}
