package require Tcl 8.6

source [file join [file dirname [info script]] datasheet.tcl]
source [file join [file dirname [info script]] report.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss ff}
    variable assignment {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s=]+)}
}

package provide plots 1.0

proc plots::write {path header rows} {
    set channel [open $path.part w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9g $value}] " "]
    }
    close $channel
    file rename -force $path.part $path
}

proc plots::read_text {path} {
    return [join [measure::read_lines $path] \n]
}

# gain against frequency

# window and tone frequencies of the channel bench's post line
proc plots::channel_post {benches} {
    foreach section [datasheet::read_toml $benches] {
        set keys [dict get $section keys]
        if {[dict get $section header] eq "bench" && [dict exists $keys name] && [dict get $keys name] eq "channel"} {
            if {![dict exists $keys post]} {
                error "$benches: the channel bench has no post line"
            }
            set words [regexp -all -inline {\S+} [dict get $keys post]]
            set at [lsearch -regexp $words {(^|/)channel\.tcl$}]
            if {$at < 0} {
                error "$benches: the channel bench's post line does not run channel.tcl"
            }
            set from [measure::number [lindex $words $at+2] "window start"]
            set to [measure::number [lindex $words $at+3] "window end"]
            set freqs [lmap word [lrange $words $at+6 end] {measure::positive $word "tone frequency"}]
            if {[llength $freqs] == 0} {
                error "$benches: the channel bench's post line names no tone"
            }
            return [list $from $to $freqs]
        }
    }
    error "$benches: no channel bench"
}

# gain of each tone in dB, fitted as channel.tcl fits it
proc plots::tone_gains {path from to freqs} {
    lassign [measure::columns $path 3] times source out
    set input [measure::tones_fit $times $source $freqs $from $to 2]
    set output [measure::tones_fit $times $out $freqs $from $to 2]
    set gains {}
    foreach in $input response $output freq $freqs {
        if {[dict get $in amplitude] == 0.0 || [dict get $response amplitude] == 0.0} {
            error "$path: no tone at $freq Hz"
        }
        lappend gains [expr {20.0*log10([dict get $response amplitude]/[dict get $in amplitude])}]
    }
    return $gains
}

# the run's own gain, which the first tone's must repeat
proc plots::check_gain {folder gain} {
    set path [file join $folder post.log]
    set printed [dict get [report::values [read_text $path] gain_db] gain_db]
    set printed [measure::number $printed "gain_db in $path"]
    if {abs($printed - $gain) > 1e-3} {
        error "$path: gain_db = $printed, but the tones fitted here give [format %.4f $gain] dB"
    }
}

proc plots::gain_frequency {spec benches out} {
    variable corners
    lassign [channel_post $benches] from to freqs
    set columns {}
    foreach corner $corners {
        set folder [file join $spec channel $corner]
        set gains [tone_gains [file join $folder tones.dat] $from $to $freqs]
        check_gain $folder [lindex $gains 0]
        lappend columns $gains
    }
    set rows {}
    for {set i 0} {$i < [llength $freqs]} {incr i} {
        lappend rows [list [lindex $freqs $i] {*}[lmap column $columns {lindex $column $i}]]
    }
    write $out "frequency_hz [join [lmap corner $corners {string cat $corner _db}]]" $rows
}

# netlist of a run

# elements, .param lines and instances by subcircuit, continuation lines joined and the
# control block left out
proc plots::netlist {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set circuits [dict create "" [dict create defaults {} lines {}]]
    set scope ""
    set control 0
    foreach line $lines {
        set line [string trim $line]
        set word [string tolower [lindex [split $line] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {$word eq ".control"} {
            set control 1
        } elseif {$word eq ".endc"} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {$word eq ".subckt"} {
            lassign [split_assignments $line] words defaults
            set scope [string tolower [lindex $words 1]]
            dict set circuits $scope [dict create defaults $defaults lines {}]
        } elseif {$word eq ".ends"} {
            set scope ""
        } else {
            set body [dict get $circuits $scope lines]
            lappend body $line
            dict set circuits $scope lines $body
        }
    }
    return $circuits
}

# a SPICE expression in SCOPE, a dict of parameter values; only numbers, names and + - * / ( )
proc plots::evaluate {text scope} {
    regsub -all {\s+} $text "" text
    if {[regexp {^\{(.*)\}$} $text -> inner] || [regexp {^'(.*)'$} $text -> inner]} {
        set text $inner
    }
    set result ""
    set position 0
    while {$position < [string length $text]} {
        if {[regexp -start $position -indices {\A(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?:meg|mil|[tgkmunpf])?(?![A-Za-z0-9_])} $text match]} {
            append result "([measure::spice_number [string range $text {*}$match] "number in \"$text\""])"
        } elseif {[regexp -start $position -indices {\A[A-Za-z_][A-Za-z0-9_]*} $text match]} {
            set name [string tolower [string range $text {*}$match]]
            if {![dict exists $scope $name]} {
                error "unknown parameter $name in \"$text\""
            }
            append result "([dict get $scope $name])"
        } elseif {[regexp -start $position -indices {\A[-+*/()]} $text match]} {
            append result [string range $text {*}$match]
        } else {
            error "cannot evaluate \"$text\" at \"[string range $text $position end]\""
        }
        set position [expr {[lindex $match 1] + 1}]
    }
    if {$result eq "" || [catch {expr "double($result)"} value]} {
        error "cannot evaluate \"$text\""
    }
    return $value
}

# the words of a line ahead of its first name=value, and those pairs, names in lower case
proc plots::split_assignments {line} {
    variable assignment
    set plain $line
    set pairs {}
    if {[regexp -indices $assignment $line match]} {
        set plain [string range $line 0 [lindex $match 0]-1]
        set rest [string range $line [lindex $match 0] end]
        if {[string trim [regsub -all $assignment $rest ""]] ne ""} {
            error "cannot read the parameters of \"$line\""
        }
        foreach {match name value} [regexp -all -inline $assignment $rest] {
            lappend pairs [string tolower $name] $value
        }
    }
    return [list [regexp -all -inline {\S+} $plain] $pairs]
}

# .param lines of a scope in order, each seeing the ones before it
proc plots::parameters {lines scope} {
    foreach line $lines {
        if {![regexp -nocase {^\.param\s} $line]} {
            continue
        }
        lassign [split_assignments [string range $line 6 end]] words pairs
        if {[llength $words]} {
            error "cannot read \"$line\""
        }
        foreach {name value} $pairs {
            dict set scope $name [evaluate $value $scope]
        }
    }
    return $scope
}

# the one instance in LINES of a subcircuit whose name matches PATTERN, and the scope of
# that subcircuit: the global parameters, its defaults, the instance's values from the
# outer scope, then its own .param lines
proc plots::instance {circuits lines pattern outer global} {
    set found {}
    foreach line $lines {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        lassign [split_assignments $line] words pairs
        if {[regexp $pattern [string tolower [lindex $words end]]]} {
            lappend found [list [string tolower [lindex $words end]] $pairs]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instances of a subcircuit matching $pattern, one expected"
    }
    lassign [lindex $found 0] name pairs
    if {![dict exists $circuits $name]} {
        error "no subcircuit $name"
    }
    set scope $global
    foreach {key value} [dict get $circuits $name defaults] {
        dict set scope $key [evaluate $value $scope]
    }
    foreach {key value} $pairs {
        dict set scope $key [evaluate $value $outer]
    }
    return [list $name [parameters [dict get $circuits $name lines] $scope]]
}

# the arguments of a source's function, as in pwl(0 {vdd} ...) or pulse(...)
proc plots::source_arguments {line function scope} {
    if {![regexp -nocase "${function}\\s*\\((.*)\\)" $line -> inside]} {
        error "no $function source in \"$line\""
    }
    set words {}
    foreach {match word} [regexp -all -inline {(\{[^\}]*\}|'[^']*'|[^\s,]+)} $inside] {
        lappend words [evaluate $word $scope]
    }
    return $words
}

proc plots::pwl_at {points t} {
    lassign $points t0 v0
    if {$t <= $t0} {
        return $v0
    }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

proc plots::pulse_at {pulse t} {
    lassign $pulse v1 v2 delay rise fall width period
    if {$t < $delay} {
        return $v1
    }
    set phase [expr {fmod($t - $delay, $period)}]
    if {$phase < $rise} {
        return [expr {$v1 + ($v2 - $v1)*$phase/$rise}]
    }
    if {$phase < $rise + $width} {
        return $v2
    }
    if {$phase < $rise + $width + $fall} {
        return [expr {$v2 + ($v1 - $v2)*($phase - $rise - $width)/$fall}]
    }
    return $v1
}

proc plots::pulse_corners {pulse stop} {
    lassign $pulse v1 v2 delay rise fall width period
    set times {}
    for {set start $delay} {$start < $stop} {set start [expr {$start + $period}]} {
        lappend times $start [expr {$start + $rise}] [expr {$start + $rise + $width}] [expr {$start + $rise + $width + $fall}]
    }
    return $times
}

# the clock and the controls of the drive in a run's netlist, as fractions of vdd at every
# corner of their waveforms up to STOP
proc plots::controls {path stop} {
    set circuits [netlist $path]
    set top [parameters [dict get $circuits "" lines] [dict create]]
    if {![dict exists $top vdd]} {
        error "$path: no vdd parameter at the top level"
    }
    set vdd [dict get $top vdd]
    lassign [instance $circuits [dict get $circuits "" lines] {^drive} $top $top] drive drive_scope
    lassign [instance $circuits [dict get $circuits $drive lines] {^controls$} $drive_scope $top] controls scope

    set pulse {}
    foreach line [dict get $circuits $drive lines] {
        if {[regexp -nocase {^v\S*\s.*pulse\s*\(} $line]} {
            lappend pulse [source_arguments $line pulse $drive_scope]
        }
    }
    if {[llength $pulse] != 1} {
        error "$path: [llength $pulse] pulse sources in $drive, one clock expected"
    }
    set pulse [lindex $pulse 0]
    if {[llength $pulse] != 7} {
        error "$path: the clock's pulse has [llength $pulse] values, 7 expected"
    }

    # each pwl source reaches its control through a resistor
    set lines [dict get $circuits $controls lines]
    set waves [dict create]
    foreach line $lines {
        if {![regexp -nocase {^v\S*\s+(\S+)\s+\S+\s+pwl} $line -> node]} {
            continue
        }
        set points [source_arguments $line pwl $scope]
        if {[llength $points] < 2 || [llength $points] % 2} {
            error "$path: a pwl source with [llength $points] values"
        }
        foreach other $lines {
            set words [string tolower [regexp -all -inline {\S+} $other]]
            if {[string index [lindex $words 0] 0] eq "r" && [string tolower $node] in [lrange $words 1 2]} {
                set control [lindex [lsearch -all -inline -exact -not [lrange $words 1 2] [string tolower $node]] 0]
                dict set waves $control $points
            }
        }
    }
    foreach control {settle release acquire} {
        if {![dict exists $waves $control]} {
            error "$path: no pwl source drives $control"
        }
    }

    set times [list 0.0 $stop]
    foreach control {settle release acquire} {
        foreach {t v} [dict get $waves $control] {
            lappend times $t
        }
    }
    lappend times {*}[pulse_corners $pulse $stop]
    set rows {}
    foreach t [lsort -real -unique $times] {
        if {$t < 0.0 || $t > $stop} {
            continue
        }
        set row [list $t [expr {[pulse_at $pulse $t]/$vdd}]]
        foreach control {settle release acquire} {
            lappend row [expr {[pwl_at [dict get $waves $control] $t]/$vdd}]
        }
        lappend rows $row
    }
    return $rows
}

proc plots::start_sequence {spec output controls} {
    set folder [file join $spec servo tt]
    lassign [measure::columns [file join $folder servo.dat] 3] times out vref
    set rows [lmap t $times a $out b $vref {list [expr {1e3*$t}] [expr {1e3*($a - $b)}]}]
    write $output "time_ms out_minus_vref_mv" $rows
    set rows [lmap row [controls [file join $folder run.sp] [lindex $times end]] {
        lreplace $row 0 0 [expr {1e3*[lindex $row 0]}]
    }]
    write $controls "time_ms clk settle release acquire (fractions of vdd)" $rows
}

proc plots::startup {spec output} {
    set path [file join $spec startup tt startup.dat]
    set table [measure::read_table $path]
    set names [dict keys $table]
    if {[llength $names] != 5} {
        error "$path: columns $names, expected time and two pairs of supply and current"
    }
    lassign [lmap name $names {dict get $table $name}] times vdd_fast iref_fast vdd_slow iref_slow
    set rows [lmap t $times a $vdd_fast b $iref_fast c $vdd_slow d $iref_slow {
        list [expr {1e6*$t}] $a [expr {1e6*$b}] $c [expr {1e6*$d}]
    }]
    write $output "time_us vdd_fast_v iref_fast_ua vdd_slow_v iref_slow_ua" $rows
}

proc plots::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh plots.tcl RUNS OUT"
        exit 1
    }
    lassign $arguments runs out
    set spec [file join $runs macuvo spec]
    if {[catch {
        if {![file isdirectory $spec]} {
            error "$spec: no such folder"
        }
        file mkdir $out
        gain_frequency $spec [file join $root benches benches.toml] [file join $out gain_frequency.dat]
        start_sequence $spec [file join $out start_output.dat] [file join $out start_controls.dat]
        startup $spec [file join $out startup.dat]
    } message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plots::main $argv
}
