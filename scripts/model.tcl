source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] modelsim.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# the top level without its includes, since the run folder's netlist holds the cells
proc top_level {path} {
    set channel [open [file join $::root spice macuvo.spice] r]
    set text [read $channel]
    close $channel
    set lines [lmap line [split $text \n] {
        if {[regexp -nocase {^\s*\.include} $line]} continue
        set line
    }]
    if {![regexp -line {^\.subckt macuvo } [join $lines \n]]} {
        error "spice/macuvo.spice holds no macuvo subcircuit"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# every block run but the servo's, with the running output conductance from one pair of
# 225 us halves; the servo holds its trim in record, where both figures are read
proc record_params {folder header netlist} {
    lassign [blocks::record_runs $folder $header $netlist] params notes
    dict set params g_run [blocks::output_run [file normalize $folder] [file normalize $header] [file normalize $netlist] 225e-6]
    dict set params g_trim 0.0
    dict set params k_transfer 0.0
    dict set params notes $notes
    return $params
}

# the tone deck in hsa mode, as signoff runs its own decks, on this corner's models and cells
proc transistor_gain_db {folder header netlist} {
    set channel [open [file join $::root benches model tone.sp] r]
    set deck [read $channel]
    close $channel
    set deck [string map [list \
        ".include header.spice" ".include \"$header\"" \
        ".include cells.spice" ".include \"$netlist\""] $deck]
    file copy -force [file join $::root benches fixture.spice] [file join $folder fixture.spice]
    top_level [file join $folder top.spice]
    blocks::spice_init $folder
    blocks::simulate $folder tone $deck
    lassign [measure::columns [file join $folder tone.dat] 3] times source out
    set input [measure::sine_fit $times $source 1e3 1.4e-3 2.4e-3 2]
    set output [measure::sine_fit $times $out 1e3 1.4e-3 2.4e-3 2]
    if {[dict get $input amplitude] == 0.0} {
        error "transistor tone: no tone in the source column"
    }
    return [expr {20.0*log10([dict get $output amplitude]/[dict get $input amplitude])}]
}

measure::command "model.tcl fit|agree FOLDER" 2 2 {
    global env
    lassign $argv mode folder
    if {$mode ni {fit agree}} {
        error "mode is fit or agree, got $mode"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file isfile $env($name)]} {
            error "$name names no file"
        }
    }
    file mkdir $folder
    set folder [file normalize $folder]

    # parameters from the block runs at this corner, then the bench's own elements
    if {$mode eq "fit"} {
        set params [record_params [file join $folder blocks] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    } else {
        set params [blocks::measure [file join $folder blocks] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    }
    set params [dict merge $params [modelsim::parameters $params]]
    set channel [open [file join $folder params.txt] w]
    dict for {key value} $params {
        puts $channel "$key $value"
    }
    close $channel

    set c_eq [modelsim::c_eq $params]
    set gain [modelsim::gain_db [file join $folder gain] $params]
    set corner [modelsim::corner_hz [file join $folder corner] $params]
    set figures [list \
        gain_db $gain \
        f_hp_hz $corner \
        c_eq_ff [expr {1e15*$c_eq}] \
        r_sc_mohm [expr {1e-6*[dict get $params r_sc]}] \
        gm_us [expr {1e6*[dict get $params gm]}] \
        g_run_ns [expr {1e9*[dict get $params g_run]}]]
    if {$mode eq "agree"} {
        set transistors [transistor_gain_db $folder [file normalize $env(SIGNOFF_HEADER)] [file normalize $env(SIGNOFF_NETLIST)]]
        lappend figures \
            transfer_na_per_mv [expr {[dict get $params k_transfer]*1e9*1e-3}] \
            transistor_gain_db $transistors \
            gain_error_db [expr {abs($gain - $transistors)}]
    }
    return $figures
}
