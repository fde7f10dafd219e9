source [file join [file dirname [info script]] report.tcl]

# the model's high-pass corner against the step bench's, corner by corner; the model
# carries the long records only while it lies within 20 % of the step bench at tt
measure::command "step_compare.tcl STEP_RUNS MODEL_RUNS" 2 2 {
    lassign $argv step_runs model_runs
    set figures {}
    foreach corner {tt ss ff} {
        set logs [list [file join $step_runs $corner post.log] [file join $model_runs $corner command.log]]
        set values {}
        foreach path $logs {
            if {![file isfile $path]} {
                error "$path: no such file"
            }
            set channel [open $path r]
            set text [read $channel]
            close $channel
            lappend values [measure::positive [dict get [report::values $text f_hp_hz] f_hp_hz] "f_hp_hz in $path"]
        }
        lassign $values step model
        set ratio [expr {$model/$step}]
        puts "$corner: step bench $step Hz, model $model Hz, model/step [format %.3f $ratio]"
        lappend figures ${corner}_model_over_step $ratio
    }
    set ratio [dict get $figures tt_model_over_step]
    if {abs($ratio - 1.0) > 0.2} {
        error "at tt the model's corner lies [format %.0f [expr {100.0*($ratio - 1.0)}]] % from the step bench's, outside 20 %"
    }
    return $figures
}
