source [file join [file dirname [info script]] report.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# an openroad script on the routed design with one Liberty corner; its log's text
proc routed_run {script log results liberty args} {
    if {[catch {
        exec env CHOPCTL_RESULTS=$results CHOPCTL_LIBERTY=$liberty {*}$args \
            openroad -no_init -exit [file join $::root scripts $script] > $log 2>@1
    }]} {
        error "openroad failed on $script with [file tail $liberty], see $log"
    }
    return [join [measure::read_lines $log] \n]
}

measure::command "flow.tcl FOLDER" 1 1 {
    lassign $argv folder
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder [file normalize $folder]
    set config [file join $::root flow chopctl config.mk]
    set results [file join $folder results sky130hd chopctl base]
    set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

    # the stock flow from scratch, so that no result of an earlier run is timed
    foreach part {results logs reports objects} {
        file delete -force [file join $folder $part]
    }
    file mkdir $folder
    set start [clock seconds]
    if {[catch {exec env TMPDIR=/tmp NUM_CORES=2 make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=$config WORK_HOME=$folder > [file join $folder flow.log] 2>@1}]} {
        error "the flow failed, see [file join $folder flow.log]"
    }
    puts stderr "flow.tcl: the flow took [expr {[clock seconds] - $start}] s"

    # each Liberty corner on its own, with the derate
    set figures {}
    set violations {}
    foreach corner {slow fast} liberty {sky130_fd_sc_hd__ss_100C_1v60.lib sky130_fd_sc_hd__ff_n40C_1v95.lib} {
        set log [file join $folder check_$corner.log]
        set text [routed_run flow_check.tcl $log $results [file join $libraries $liberty] \
            CHOPCTL_DRC=[file join $folder drc_$corner.rpt]]
        if {[catch {report::corner $text} corner_figures]} {
            error "$log: $corner_figures"
        }
        lassign $corner_figures slack count
        lappend figures slack_${corner}_ns $slack
        lappend violations $count
    }
    lappend figures violations [measure::worst max $violations]

    # power at the typical corner, for the datasheet
    set log [file join $folder power_typical.log]
    set text [routed_run flow_power.tcl $log $results [file join $libraries sky130_fd_sc_hd__tt_025C_1v80.lib]]
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total] || ![string is double -strict $total]} {
        error "$log: no total power"
    }
    lappend figures power_tt_uw [expr {$total*1e6}]
    return $figures
}
