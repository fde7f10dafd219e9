package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts plots.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet-test-[pid]]
file mkdir $tmp

# helpers

# a project with one configuration, chip, and a run of it whose values.csv is CSV
# (none when empty); returns the project's folder
proc project {name csv} {
    set folder [file join $::tmp $name]
    file delete -force $folder
    file mkdir [file join $folder signoff] [file join $folder runs chip spec]
    file copy [file join $::cases datasheet_limits.toml] [file join $folder signoff chip.limits.toml]
    file copy [file join $::cases datasheet_config.toml] [file join $folder signoff chip.toml]
    if {$csv ne ""} {
        file copy [file join $::cases $csv] [file join $folder runs chip spec values.csv]
    }
    return $folder
}

proc run_datasheet {folder} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root scripts datasheet.tcl] \
            [file join $folder runs] [file join $folder table.rst] [file join $folder signoff] \
            2> [file join $folder stderr.txt]
    } output options]
    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] kind pid value
        set status [expr {$kind eq "CHILDSTATUS" ? $value : -1}]
    }
    return [list $status [read_file [file join $folder stderr.txt]]]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the cells of one row of the generated table, as a list
proc table_row {folder name} {
    set lines [split [read_file [file join $folder table.rst]] \n]
    set start [lsearch -exact $lines "   * - $name"]
    if {$start < 0} {
        return "no row $name"
    }
    set cells [list $name]
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^     -(?: (.*))?$} $line -> text]} {
            break
        }
        lappend cells $text
    }
    return $cells
}

# exit status 1, a message on stderr and no table written
proc fails {folder pattern} {
    lassign [run_datasheet $folder] status message
    if {$status == 1 && [string match $pattern $message] && ![file exists [file join $folder table.rst]]} {
        return failed
    }
    return "status $status, stderr \"[string trim $message]\""
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +/- $tolerance"
}

proc write_columns {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    close $channel
}

# toml reader

test toml-1 {sections, strings, numbers, arrays over several lines and inline tables} -body {
    set sections [datasheet::read_toml [file join $cases datasheet_config.toml]]
    set bench [dict get [lindex $sections 2] keys]
    list [dict get [lindex $sections 0] keys include] \
        [dict get [lindex $sections 1] header] [dict get [lindex $sections 1] keys note] \
        [dict get $bench at] [dict get [lindex $sections 3] array] [dict get [lindex $sections 3] keys min]
} -result {signoff/chip.limits.toml models {a literal string with "quotes" and # no comment} {temp {0 70} vdd 1.8} 1 -0.35}

test toml-2 {an array with comments and a trailing comma, a boolean, an integer} -body {
    set sections [datasheet::read_toml [file join $cases datasheet_limits.toml]]
    set ripple [dict get [lindex $sections 5] keys]
    set nef [dict get [lindex $sections 6] keys]
    list [dict get $ripple corners] [dict get $ripple samples] [dict get $nef stretch]
} -result {{tt ss} 16 1}

test toml-3 {a garbled line fails with its line number} -body {
    datasheet::read_toml [file join $cases datasheet_garbled.toml]
} -returnCodes error -match glob -result {*datasheet_garbled.toml line 4: unexpected text after a value}

test toml-4 {a configuration takes its includes' rows first and every corner} -body {
    set folder [project toml-4 datasheet_values.csv]
    set part [datasheet::configuration $folder [file join $folder signoff chip.toml]]
    list [lmap row [dict get $part rows] {dict get $row name}] [dict get $part corners]
} -result {{gain ripple nef drift power} {tt ss ff}}

test toml-5 {an included file is no configuration of its own} -body {
    set folder [project toml-5 datasheet_values.csv]
    datasheet::configurations [file join $folder signoff]
} -result chip

# formatting

test figure-1 {four significant digits, no exponent in the usual range} -body {
    lmap value {46.0725 12707.3 0.0182709 -0.507846 9.99996 0.0 33.28687 1.5e-5 2.5e7} {datasheet::figure $value}
} -result {46.07 12707 0.01827 -0.5078 10.00 0 33.29 1.500e-05 2.500e+07}

test limit-1 {both bounds, a floor and a ceiling} -body {
    list [datasheet::limit {min -0.35 max 0.35 unit mV/ms}] \
        [datasheet::limit {min 7500 max {} unit Hz}] \
        [datasheet::limit {min {} max 0 unit {}}]
} -result {{-0.35 to 0.35 mV/ms} {at least 7500 Hz} {at most 0}}

test escape-1 {bars, stars and trailing underscores are quoted for rst} -body {
    datasheet::escape {|mean| + 3*sigma of R_sc and ota_}
} -result {\|mean\| + 3\*sigma of R_sc and ota\_}

# datasheet.tcl on a run

test table-1 {the first line names the script and the folder and forbids hand edits} -body {
    set folder [project table-1 datasheet_values.csv]
    lassign [run_datasheet $folder] status
    list $status [lindex [split [read_file [file join $folder table.rst]] \n] 0]
} -match glob -result {0 {.. Made by scripts/datasheet.tcl from */table-1/runs. Do not edit this file by hand*}}

test table-2 {a row met at tt and ff but not at ss is unmet} -body {
    set folder [project table-2 datasheet_values.csv]
    run_datasheet $folder
    table_row $folder gain
} -result {gain {Gain at 1 kHz, clock running} {45 to 47 dB} {46.07 dB} {44.50 dB} {46.30 dB} schematic chip unmet}

test table-3 {the same row unmet at tt and met at ss, its lines in the other order} -body {
    set folder [project table-3 datasheet_reversed.csv]
    run_datasheet $folder
    table_row $folder gain
} -result {gain {Gain at 1 kHz, clock running} {45 to 47 dB} {47.25 dB} {45.50 dB} {46.30 dB} schematic chip unmet}

test table-4 {values on both limits are met; clauses past 14 words are left out} -body {
    set folder [project table-4 datasheet_values.csv]
    run_datasheet $folder
    table_row $folder drift
} -result {drift {Output drift in record, with nominal devices, at reltol 1e-4} {-0.35 to 0.35 mV/ms} {0.2000 mV/ms} {-0.3500 mV/ms} {0.3500 mV/ms} schematic chip met}

test table-5 {a floor missed at ss with the lines reversed} -body {
    set folder [project table-5 datasheet_reversed.csv]
    run_datasheet $folder
    lindex [table_row $folder drift] end
} -result unmet

test table-6 {a statistic's two ends are shown as a range and both are judged; an unnamed corner is blank} -body {
    set folder [project table-6 datasheet_values.csv]
    run_datasheet $folder
    table_row $folder ripple
} -result {ripple {Ripple at the output (16 mismatch samples, mean +/- 3 sigma)} {at most 20 uVpp} {-13.08 to 18.50 uVpp} {-7.998 to 20.40 uVpp} {} schematic chip unmet}

test table-7 {a row with no figure is not run, marked stretch, with a warning and exit 0} -body {
    set folder [project table-7 datasheet_values.csv]
    lassign [run_datasheet $folder] status message
    list $status [table_row $folder nef] [regexp {warning: chip row nef has no figure in \S+ at tt, ss, ff} $message]
} -result {0 {nef {Noise efficiency factor} {at most 3.5} {not run} {not run} {not run} {} chip {not run (stretch)}} 1}

test table-8 {a row whose bench ran but gave no figure says so} -body {
    set folder [project table-8 datasheet_values.csv]
    file mkdir [file join $folder runs chip spec noise tt]
    run_datasheet $folder
    lrange [table_row $folder nef] 3 5
} -result {{no figure} {not run} {not run}}

test table-9 {the generated file is valid list-table markup with a row for each row of the configuration} -body {
    set folder [project table-9 datasheet_values.csv]
    run_datasheet $folder
    set text [read_file [file join $folder table.rst]]
    list [regexp -all -line {^   \* - } $text] [regexp -line {^\.\. list-table::$} $text] [regexp -line {^   :header-rows: 1$} $text]
} -result {6 1 1}

test table-10 {a run folder with no configuration is left out with a warning} -body {
    set folder [project table-10 datasheet_values.csv]
    file mkdir [file join $folder runs step spec]
    lassign [run_datasheet $folder] status message
    list $status [regexp {warning: \S+/runs/step: no configuration step.toml} $message]
} -result {0 1}

# failures

test fail-1 {a missing values.csv fails} -body {
    fails [project fail-1 ""] {*values.csv: no such file*}
} -result failed

test fail-2 {a line with four fields fails} -body {
    fails [project fail-2 datasheet_garbled.csv] {*values.csv line 3: 4 fields where 5 belong*}
} -result failed

test fail-3 {a row that no toml file defines fails} -body {
    fails [project fail-3 datasheet_unknown.csv] {*line 3: row offset is defined by no row of configuration chip*}
} -result failed

test fail-4 {a value that does not parse fails} -body {
    fails [project fail-4 datasheet_bad_value.csv] {*line 2: value of gain at tt is not a finite number*}
} -result failed

test fail-5 {a unit other than the row's fails} -body {
    fails [project fail-5 datasheet_wrong_unit.csv] {*unit "V/V" where row gain has "dB"*}
} -result failed

test fail-6 {a missing runs folder fails} -body {
    set folder [project fail-6 datasheet_values.csv]
    file delete -force [file join $folder runs]
    fails $folder {*runs: no such folder*}
} -result failed

test fail-7 {a csv without its header fails} -body {
    set folder [project fail-7 datasheet_values.csv]
    set path [file join $folder runs chip spec values.csv]
    set lines [lrange [split [read_file $path] \n] 1 end]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    fails $folder {*line 1: header*}
} -result failed

# plots.tcl: expressions and sources

test evaluate-1 {a parameter expression with SPICE suffixes} -body {
    near [plots::evaluate {{held+32*period+5n}} {held 100e-6 period 5e-6}] 260.005e-6 1e-15
} -result ok

test evaluate-2 {an unknown parameter fails} -body {
    plots::evaluate {{held+32*width}} {held 100e-6 period 5e-6}
} -returnCodes error -match glob -result {unknown parameter width*}

test evaluate-3 {anything but arithmetic fails} -body {
    plots::evaluate {[exit 3]} {}
} -returnCodes error -match glob -result {cannot evaluate*}

test pwl-1 {a pwl source holds its ends and ramps between its points} -body {
    set points {0 1.8 1e-3 1.8 1.001e-3 0}
    list [plots::pwl_at $points -1] [plots::pwl_at $points 0.5e-3] [near [plots::pwl_at $points 1.0005e-3] 0.9 1e-9] [plots::pwl_at $points 2e-3]
} -result {1.8 1.8 ok 0}

test pulse-1 {a pulse starts high, falls after its delay and repeats each period} -body {
    set pulse {1.8 0 100e-6 5e-9 5e-9 2.495e-6 5e-6}
    list [plots::pulse_at $pulse 50e-6] [plots::pulse_at $pulse 101e-6] [plots::pulse_at $pulse 104e-6] \
        [plots::pulse_at $pulse 506e-6] [near [plots::pulse_at $pulse 100.0025e-6] 0.9 1e-9]
} -result {1.8 0 1.8 0 ok}

test controls-1 {the start sequence from a run's netlist: settle, release, acquire and the clock} -body {
    set rows [plots::controls [file join $cases datasheet_drive.sp] 1.5e-3]
    set at {}
    foreach t {50e-6 101e-6 259e-6 261e-6 499e-6 501e-6 899e-6 901e-6 1299e-6 1301e-6} {
        set index [lsearch -real -index 0 -bisect $rows $t]
        lappend at [lmap level [lrange [lindex $rows $index] 2 4] {expr {round($level)}}]
    }
    set at
} -result {{1 0 0} {1 0 0} {1 0 0} {0 1 0} {0 1 0} {0 1 1} {0 1 1} {0 0 1} {0 0 1} {0 0 0}}

test controls-2 {the clock is held high until half a period after the held time} -body {
    set rows [plots::controls [file join $cases datasheet_drive.sp] 1.5e-3]
    foreach row $rows {
        if {[lindex $row 1] < 0.5} {
            break
        }
        set last [lindex $row 0]
    }
    list [near $last 102.495e-6 1e-12] [near [lindex $row 0] 102.5e-6 1e-12]
} -result {ok ok}

test controls-3 {a netlist with no drive fails} -body {
    set path [file join $tmp no_drive.sp]
    set channel [open $path w]
    puts $channel "* no drive\n.param vdd=1.8\nxdut vdd 0 inp inn vref clk settle release acquire out macuvo"
    close $channel
    plots::controls $path 1e-3
} -returnCodes error -match glob -result {0 instances of a subcircuit matching ^drive*}

# plots.tcl: extraction

test post-1 {window and tones from the channel bench's post line} -body {
    plots::channel_post [file join $cases datasheet_benches.toml]
} -result {0.001 0.002 {1000.0 2000.0}}

test post-2 {a file with no channel bench fails} -body {
    plots::channel_post [file join $cases datasheet_limits.toml]
} -returnCodes error -match glob -result {*no channel bench}

test gains-1 {gains of two tones over a drift: 200 and 100, not their inverse or double} -body {
    set pi [expr {acos(-1.0)}]
    set rows {}
    for {set i 0} {$i <= 2500} {incr i} {
        set t [expr {$i*1e-6}]
        set source [expr {0.9 + 1e-4*(sin(2*$pi*1e3*$t) + sin(2*$pi*2e3*$t))}]
        set out [expr {0.9 + 0.02*sin(2*$pi*1e3*$t + 0.3) + 0.01*sin(2*$pi*2e3*$t - 0.2) + 5.0*$t*$t}]
        lappend rows [list $t $source $out]
    }
    write_columns [file join $tmp tones.dat] {time v(src) v(out)} $rows
    lassign [plots::tone_gains [file join $tmp tones.dat] 1e-3 2e-3 {1e3 2e3}] first second
    list [near $first 46.0206 1e-3] [near $second 40.0 1e-3]
} -result {ok ok}

test gains-2 {a post.log whose gain differs from the fitted one fails} -body {
    set folder [file join $tmp gains-2]
    file mkdir $folder
    set channel [open [file join $folder post.log] w]
    puts $channel "gain_db = 46.0725\nf3db_hz = 12707.3"
    close $channel
    list [catch {plots::check_gain $folder 46.0725} message] [catch {plots::check_gain $folder 45.95} message] $message
} -match glob -result {0 1 {*gain_db = 46.0725, but the tones fitted here give 45.9500 dB}}

test gains-3 {a post.log without the gain fails} -body {
    set folder [file join $tmp gains-3]
    file mkdir $folder
    set channel [open [file join $folder post.log] w]
    puts $channel "f3db_hz = 12707.3"
    close $channel
    plots::check_gain $folder 46.0725
} -returnCodes error -match glob -result {*gain_db*}

test start-1 {the output less vref in mV against time in ms, and the controls beside it} -body {
    set spec [file join $tmp start-1]
    file mkdir [file join $spec servo tt]
    file copy -force [file join $cases datasheet_drive.sp] [file join $spec servo tt run.sp]
    write_columns [file join $spec servo tt servo.dat] {time v(out) v(vref)} {{0 0.901 0.9} {1e-3 0.8985 0.9} {1.5e-3 0.9 0.9}}
    plots::start_sequence $spec [file join $spec output.dat] [file join $spec controls.dat]
    set lines [split [string trim [read_file [file join $spec output.dat]]] \n]
    list [lindex $lines 0] [lmap line [lrange $lines 1 end] {lmap value $line {format %.4g $value}}] \
        [lrange [split [read_file [file join $spec controls.dat]] \n] 1 1]
} -result {{# time_ms out_minus_vref_mv} {{0 1} {1 -1.5} {1.5 0}} {{0 1 1 0 0}}}

test start-2 {a run with no servo data fails} -body {
    set spec [file join $tmp start-2]
    file mkdir [file join $spec servo tt]
    plots::start_sequence $spec [file join $spec output.dat] [file join $spec controls.dat]
} -returnCodes error -match glob -result {*servo.dat: no such file}

test startup-1 {time in us and currents in uA} -body {
    set spec [file join $tmp startup-1]
    file mkdir [file join $spec startup tt]
    write_columns [file join $spec startup tt startup.dat] {time v(vdd_fast) iref_fast v(vdd_slow) iref_slow} \
        {{1e-6 0 1e-12 0 2e-12} {1e-3 1.8 0.97e-6 1.8 0.96e-6}}
    plots::startup $spec [file join $spec startup.dat]
    lmap line [lrange [split [string trim [read_file [file join $spec startup.dat]]] \n] 1 end] {
        lmap value $line {format %.4g $value}
    }
} -result {{1 0 1e-06 0 2e-06} {1000 1.8 0.97 1.8 0.96}}

test startup-2 {a start-up file with one ramp fails} -body {
    set spec [file join $tmp startup-2]
    file mkdir [file join $spec startup tt]
    write_columns [file join $spec startup tt startup.dat] {time v(vdd_fast) iref_fast} {{0 0 0} {1e-3 1.8 1e-6}}
    plots::startup $spec [file join $spec startup.dat]
} -returnCodes error -match glob -result {*expected time and two pairs of supply and current}

file delete -force $tmp
cleanupTests
