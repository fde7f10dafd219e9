package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases step_compare]
set script [file join $root scripts step_compare.tcl]

proc compare {set} {
    global script cases
    set status [catch {exec [info nameofexecutable] $script [file join $cases $set step] [file join $cases $set model] 2>@1} output]
    return [list $status $output]
}

test ratios {the model over the step bench at each corner, not the inverse} -body {
    lassign [compare near] status output
    list $status [regexp {tt_model_over_step = 1\.15\y} $output] [regexp {ss_model_over_step = 2\y} $output] \
        [regexp {ff_model_over_step = 0\.5\y} $output]
} -result {0 1 1 1}

test outside_at_tt {25 % above the step bench at tt fails, though ss and ff are printed} -body {
    lassign [compare far] status output
    list $status [regexp {outside 20 %} $output] [regexp {ss: step bench 30\.0 Hz, model 60\.0 Hz} $output]
} -result {1 1 1}

test missing_log {a corner without its log fails} -setup {
    set folder [makeDirectory compare_missing]
    file copy [file join $cases near step] [file join $folder step]
    file copy [file join $cases near model] [file join $folder model]
    file delete [file join $folder model ff command.log]
} -body {
    set status [catch {exec [info nameofexecutable] $script [file join $folder step] [file join $folder model] 2>@1} output]
    list $status [regexp {no such file} $output]
} -cleanup {
    removeDirectory compare_missing
} -result {1 1}

test garbled_figure {a corner that prints no number fails} -setup {
    set folder [makeDirectory compare_garbled]
    file copy [file join $cases near step] [file join $folder step]
    file copy [file join $cases near model] [file join $folder model]
    set channel [open [file join $folder step ss post.log] w]
    puts $channel "f_hp_hz = nan"
    close $channel
} -body {
    set status [catch {exec [info nameofexecutable] $script [file join $folder step] [file join $folder model] 2>@1} output]
    set status
} -cleanup {
    removeDirectory compare_garbled
} -result 1

cleanupTests
