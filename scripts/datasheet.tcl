package require Tcl 8.6
package require csv

source [file join [file dirname [info script]] measure.tcl]

namespace eval datasheet {
    variable text ""
    variable position 0
    variable path ""
}

package provide datasheet 1.0

# toml reader
# Only what the configurations use: tables, arrays of tables, strings, numbers, booleans,
# arrays and inline tables. Anything else is refused with its line.

proc datasheet::toml_error {message} {
    variable text
    variable position
    variable path
    set line [expr {[regexp -all \n [string range $text 0 $position-1]] + 1}]
    error "$path line $line: $message"
}

proc datasheet::toml_blank {{lines 0}} {
    variable text
    variable position
    set pattern [expr {$lines ? {\A(?:[ \t\r\n]|#[^\n]*)*} : {\A[ \t]*(?:#[^\n]*)?}}]
    regexp -start $position -indices $pattern $text match
    set position [expr {[lindex $match 1] + 1}]
}

proc datasheet::toml_key {} {
    variable text
    variable position
    if {[regexp -start $position -indices {\A[A-Za-z0-9_-]+} $text match]} {
        set position [expr {[lindex $match 1] + 1}]
        return [string range $text {*}$match]
    }
    if {[string index $text $position] in {\" '}} {
        return [toml_string]
    }
    toml_error "a key was expected"
}

proc datasheet::toml_string {} {
    variable text
    variable position
    set quote [string index $text $position]
    if {[string range $text $position $position+2] eq [string repeat $quote 3]} {
        toml_error "multi-line strings are not read"
    }
    if {$quote eq "'"} {
        set pattern {\A'([^'\n]*)'}
    } else {
        set pattern {\A"((?:[^"\\\n]|\\.)*)"}
    }
    if {![regexp -start $position -indices $pattern $text match body]} {
        toml_error "an unterminated string"
    }
    set position [expr {[lindex $match 1] + 1}]
    set value [string range $text {*}$body]
    if {$quote eq "\""} {
        set value [subst -nocommands -novariables $value]
    }
    return $value
}

proc datasheet::toml_value {} {
    variable text
    variable position
    set first [string index $text $position]
    if {$first in {\" '}} {
        return [toml_string]
    }
    if {$first eq "\["} {
        incr position
        set items {}
        while 1 {
            toml_blank 1
            if {[string index $text $position] eq "\]"} {
                incr position
                return $items
            }
            lappend items [toml_value]
            toml_blank 1
            set next [string index $text $position]
            incr position
            if {$next eq "\]"} {
                return $items
            }
            if {$next ne ","} {
                incr position -1
                toml_error "a comma or \] was expected in an array"
            }
        }
    }
    if {$first eq "\{"} {
        incr position
        set table [dict create]
        toml_blank
        if {[string index $text $position] eq "\}"} {
            incr position
            return $table
        }
        while 1 {
            toml_blank
            set key [toml_key]
            toml_blank
            if {[string index $text $position] ne "="} {
                toml_error "= was expected after $key"
            }
            incr position
            toml_blank
            dict set table $key [toml_value]
            toml_blank
            set next [string index $text $position]
            incr position
            if {$next eq "\}"} {
                return $table
            }
            if {$next ne ","} {
                incr position -1
                toml_error "a comma or \} was expected in an inline table"
            }
        }
    }
    if {[regexp -start $position -indices {\A(?:true|false)\M} $text match]} {
        set position [expr {[lindex $match 1] + 1}]
        return [expr {[string range $text {*}$match] eq "true"}]
    }
    if {[regexp -start $position -indices {\A[-+]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][-+]?[0-9_]+)?} $text match]} {
        set position [expr {[lindex $match 1] + 1}]
        set number [string map {_ ""} [string range $text {*}$match]]
        if {[regexp {^[-+]?[0-9]+$} $number]} {
            return [scan $number %lld]
        }
        return [measure::number $number "a number"]
    }
    toml_error "a value was expected"
}

# a list of sections, each a dict of header (empty for the top), array (1 for [[...]]),
# line and keys
proc datasheet::read_toml {file} {
    variable text
    variable position
    variable path
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set path $file
    set position 0
    set sections [list [dict create header "" array 0 line 1 keys [dict create]]]
    while 1 {
        toml_blank 1
        if {$position >= [string length $text]} {
            break
        }
        set line [expr {[regexp -all \n [string range $text 0 $position-1]] + 1}]
        if {[regexp -start $position -indices {\A\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]} $text match name]
            || [regexp -start $position -indices {\A\[\s*([A-Za-z0-9_.-]+)\s*\]} $text match name]} {
            set array [expr {[string index $text $position+1] eq "\["}]
            set position [expr {[lindex $match 1] + 1}]
            lappend sections [dict create header [string range $text {*}$name] array $array line $line keys [dict create]]
        } else {
            set key [toml_key]
            toml_blank
            if {[string index $text $position] ne "="} {
                toml_error "= was expected after $key"
            }
            incr position
            toml_blank
            set value [toml_value]
            set keys [dict get [lindex $sections end] keys]
            if {[dict exists $keys $key]} {
                toml_error "$key is given twice"
            }
            lset sections end [dict replace [lindex $sections end] keys [dict replace $keys $key $value]]
        }
        toml_blank
        if {$position < [string length $text] && [string index $text $position] ni {"\n" "\r"}} {
            toml_error "unexpected text after a value"
        }
    }
    return $sections
}

# configurations

proc datasheet::includes {sections} {
    set keys [dict get [lindex $sections 0] keys]
    if {![dict exists $keys include]} {
        return {}
    }
    return [dict get $keys include]
}

# the rows and corners of one configuration file with its includes, included rows first
proc datasheet::configuration {root file {seen {}}} {
    if {[file normalize $file] in $seen} {
        error "$file includes itself"
    }
    lappend seen [file normalize $file]
    set sections [read_toml $file]
    set rows {}
    set corners {}
    foreach include [includes $sections] {
        set part [configuration $root [file join $root $include] $seen]
        lappend rows {*}[dict get $part rows]
        lappend corners {*}[dict get $part corners]
    }
    foreach section $sections {
        set keys [dict get $section keys]
        set where "$file line [dict get $section line]"
        switch -- [dict get $section header] {
            corner {
                if {![dict exists $keys name]} {
                    error "$where: a corner without a name"
                }
                lappend corners [dict get $keys name]
            }
            spec {
                lappend rows [row $keys $where]
            }
        }
    }
    return [dict create rows $rows corners $corners]
}

proc datasheet::row {keys where} {
    foreach key {name figure} {
        if {![dict exists $keys $key] || [dict get $keys $key] eq ""} {
            error "$where: a row without $key"
        }
    }
    set row [dict create name [dict get $keys name] figure [dict get $keys figure] \
        min "" max "" unit "" about "" corners {} stretch 0 samples 0 statistic ""]
    foreach key {min max} {
        if {[dict exists $keys $key]} {
            dict set row $key [measure::number [dict get $keys $key] "$key of row [dict get $keys name]"]
        }
    }
    if {[dict get $row min] eq "" && [dict get $row max] eq ""} {
        error "$where: row [dict get $keys name] has no limit"
    }
    foreach key {unit about corners stretch samples statistic} {
        if {[dict exists $keys $key]} {
            dict set row $key [dict get $keys $key]
        }
    }
    return $row
}

# configuration files in FOLDER that no other file there includes
proc datasheet::configurations {folder} {
    set files [lsort [glob -nocomplain -directory $folder *.toml]]
    if {[llength $files] == 0} {
        error "$folder holds no configuration"
    }
    set included {}
    foreach file $files {
        foreach include [includes [read_toml $file]] {
            lappend included [file normalize [file join [file dirname $folder] $include]]
        }
    }
    set names {}
    foreach file $files {
        if {[file normalize $file] ni $included} {
            lappend names [file rootname [file tail $file]]
        }
    }
    return $names
}

# values.csv

proc datasheet::read_values {file} {
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$file line 1: header \"[lindex $lines 0]\", expected row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {$line eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$file line $number: [llength $fields] fields where 5 belong: $line"
        }
        lassign $fields name where value unit netlist
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$file line $number: bad row name \"$name\""
        }
        if {![regexp {^([A-Za-z0-9_]+)(?:,.*)?$} $where -> corner]} {
            error "$file line $number: bad where field \"$where\""
        }
        if {$netlist eq ""} {
            error "$file line $number: no netlist"
        }
        if {[catch {measure::number $value "value of $name at $where"} parsed]} {
            error "$file line $number: $parsed"
        }
        lappend values [dict create row $name corner $corner value $parsed unit $unit netlist $netlist line $number]
    }
    return $values
}

# formatting

# four significant digits without an exponent wherever that stays readable
proc datasheet::figure {value} {
    if {$value == 0.0} {
        return 0
    }
    set size [expr {abs($value)}]
    if {$size < 1e-3 || $size >= 1e6} {
        return [format %.3e $value]
    }
    set decimals [expr {max(0, 3 - int(floor(log10($size))))}]
    set text [format %.*f $decimals $value]
    if {$decimals > 0 && abs($text) >= 10.0**(4 - $decimals)} {
        set text [format %.*f [expr {$decimals - 1}] $value]
    }
    return $text
}

proc datasheet::with_unit {text unit} {
    expr {$unit eq "" ? $text : "$text $unit"}
}

proc datasheet::limit {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    set unit [dict get $row unit]
    if {$low ne "" && $high ne ""} {
        return [with_unit "[format %g $low] to [format %g $high]" $unit]
    }
    if {$low ne ""} {
        return [with_unit "at least [format %g $low]" $unit]
    }
    return [with_unit "at most [format %g $high]" $unit]
}

# the row's description up to its first semicolon, then as many of its clauses as stay
# within 14 words; commas inside parentheses do not end a clause
proc datasheet::about {row} {
    set about [dict get $row about]
    if {$about eq ""} {
        set about [dict get $row name]
    }
    set about [string trim [lindex [split $about ";"] 0]]

    set clauses {}
    set clause ""
    set depth 0
    foreach character [split $about ""] {
        switch -- $character {
            ( {incr depth}
            ) {incr depth -1}
        }
        if {$character eq "," && $depth == 0} {
            lappend clauses [string trim $clause]
            set clause ""
        } else {
            append clause $character
        }
    }
    lappend clauses [string trim $clause]
    set short [lindex $clauses 0]
    foreach clause [lrange $clauses 1 end] {
        if {[llength [split "$short, $clause"]] > 14} {
            break
        }
        append short ", $clause"
    }
    set short "[string toupper [string index $short 0]][string range $short 1 end]"

    set samples [dict get $row samples]
    if {$samples > 0} {
        switch -- [dict get $row statistic] {
            3sigma {set spread "mean +/- 3 sigma"}
            "" {set spread "every sample"}
            default {set spread [dict get $row statistic]}
        }
        append short " ($samples mismatch samples, $spread)"
    }
    return $short
}

proc datasheet::escape {text} {
    set text [string map {\\ \\\\ | \\| * \\* ` \\`} $text]
    regsub -all {_(?=[^A-Za-z0-9]|$)} $text {\\_} text
    return $text
}

proc datasheet::within {row value} {
    set low [dict get $row min]
    set high [dict get $row max]
    expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}
}

# collection

# the figures of one row by corner, its status, and a warning for every corner it names
# without a figure
proc datasheet::entry {configuration row named found bench_folder csv} {
    set cells [dict create]
    set absent [dict create]
    set netlists {}
    set outside 0
    foreach value $found {
        dict lappend cells [dict get $value corner] [dict get $value value]
        if {[dict get $value netlist] ni $netlists} {
            lappend netlists [dict get $value netlist]
        }
        if {![within $row [dict get $value value]]} {
            set outside 1
        }
    }

    # a run folder without a figure is a bench that ran and failed
    foreach corner $named {
        if {![dict exists $cells $corner]} {
            set ran [glob -nocomplain -types d -directory $bench_folder $corner ${corner}_sample_*]
            dict set absent $corner [expr {[llength $ran] ? "no figure" : "not run"}]
        }
    }
    set warnings {}
    if {[dict size $absent]} {
        lappend warnings "$configuration row [dict get $row name] has no figure in $csv at [join [dict keys $absent] {, }]"
    }

    if {$outside} {
        set status unmet
    } elseif {[llength $found] == 0} {
        set reasons [lsort -unique [dict values $absent]]
        set status [expr {[llength $reasons] == 1 ? [lindex $reasons 0] : "not run"}]
    } elseif {[dict size $absent]} {
        set status "met where run"
    } else {
        set status met
    }
    if {[dict get $row stretch]} {
        append status " (stretch)"
    }
    set entry [dict create configuration $configuration row $row cells $cells absent $absent \
        netlists $netlists status $status]
    return [list $entry $warnings]
}

# one entry for each row of each configuration, the channel's configuration first as it
# has the most rows
proc datasheet::collect {runs signoff} {
    set root [file dirname [file normalize $signoff]]
    set names [configurations $signoff]
    set entries {}
    set warnings {}
    set corners {}

    foreach folder [lsort [glob -nocomplain -types d -directory $runs *]] {
        set name [file tail $folder]
        if {$name ni $names} {
            lappend warnings "$folder: no configuration $name.toml in $signoff, left out"
        }
    }

    set tables {}
    foreach name $names {
        set part [configuration $root [file join $signoff $name.toml]]
        set csv [file join $runs $name spec values.csv]
        dict set tables $name [list $part [read_values $csv] $csv]
    }
    set names [lsort -command [list apply {{tables a b} {
        set count_a [llength [dict get [lindex [dict get $tables $a] 0] rows]]
        set count_b [llength [dict get [lindex [dict get $tables $b] 0] rows]]
        expr {$count_a != $count_b ? $count_b - $count_a : [string compare $a $b]}
    }} $tables] $names]

    foreach name $names {
        lassign [dict get $tables $name] part values csv
        set defined [dict create]
        foreach row [dict get $part rows] {
            if {[dict exists $defined [dict get $row name]]} {
                error "configuration $name defines row [dict get $row name] twice"
            }
            dict set defined [dict get $row name] $row
        }
        foreach corner [dict get $part corners] {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }

        set figures [dict create]
        foreach value $values {
            set row_name [dict get $value row]
            set where "$csv line [dict get $value line]"
            if {![dict exists $defined $row_name]} {
                error "$where: row $row_name is defined by no row of configuration $name"
            }
            if {[dict get $value corner] ni [dict get $part corners]} {
                error "$where: corner [dict get $value corner] is not a corner of configuration $name"
            }
            set unit [dict get $defined $row_name unit]
            if {[dict get $value unit] ne $unit} {
                error "$where: unit \"[dict get $value unit]\" where row $row_name has \"$unit\""
            }
            dict lappend figures $row_name $value
        }

        foreach row [dict get $part rows] {
            set row_name [dict get $row name]
            set named [expr {[llength [dict get $row corners]] ? [dict get $row corners] : [dict get $part corners]}]
            set found [expr {[dict exists $figures $row_name] ? [dict get $figures $row_name] : {}}]
            set bench [lindex [split [dict get $row figure] .] 0]
            lassign [entry $name $row $named $found [file join $runs $name spec $bench] $csv] entry more
            lappend entries $entry
            lappend warnings {*}$more
        }
    }
    return [dict create entries $entries warnings $warnings corners $corners]
}

# output

# one figure, or the range of several (the two ends of a statistic, or every sample)
proc datasheet::cell {row values} {
    set unit [dict get $row unit]
    if {[llength $values] == 1} {
        return [with_unit [figure [lindex $values 0]] $unit]
    }
    set sorted [lsort -real $values]
    return [with_unit "[figure [lindex $sorted 0]] to [figure [lindex $sorted end]]" $unit]
}

proc datasheet::revision {folder} {
    if {[catch {exec git -C $folder rev-parse --short HEAD 2>/dev/null} commit]} {
        return ""
    }
    set text "in a clone at revision $commit"
    if {![catch {exec git -C $folder status --porcelain --untracked-files=no 2>/dev/null} changes] && $changes ne ""} {
        append text ", whose working tree held changes not committed when these tables were made"
    }
    return $text
}

proc datasheet::render {collected runs} {
    set corners [dict get $collected corners]
    set lines {}
    lappend lines ".. Made by scripts/datasheet.tcl from $runs. Do not edit this file by hand: run the script again."
    lappend lines ""
    set revision [revision $runs]
    set source "The figures below were read from the sign-off run in ``$runs``"
    if {$revision ne ""} {
        append source " $revision"
    }
    lappend lines "$source."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines "   :widths: [join [list 12 30 12 {*}[lrepeat [llength $corners] 10] 9 9 9]]"
    lappend lines ""
    set header [list Row About Limit {*}$corners Netlist Configuration Status]
    lappend lines "   * - [lindex $header 0]"
    foreach title [lrange $header 1 end] {
        lappend lines "     - $title"
    }
    foreach entry [dict get $collected entries] {
        set row [dict get $entry row]
        set cells [dict get $entry cells]
        set absent [dict get $entry absent]
        set texts [list [dict get $row name] [about $row] [limit $row]]
        foreach corner $corners {
            if {[dict exists $cells $corner]} {
                lappend texts [cell $row [dict get $cells $corner]]
            } elseif {[dict exists $absent $corner]} {
                lappend texts [dict get $absent $corner]
            } else {
                lappend texts ""
            }
        }
        lappend texts [join [dict get $entry netlists] ", "] [dict get $entry configuration] [dict get $entry status]
        lappend lines "   * - [escape [lindex $texts 0]]"
        foreach text [lrange $texts 1 end] {
            lappend lines [string trimright "     - [escape $text]"]
        }
    }
    return [join $lines \n]\n
}

proc datasheet::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        puts stderr "usage: tclsh datasheet.tcl RUNS OUT ?SIGNOFF?"
        exit 1
    }
    lassign $arguments runs out signoff
    if {$signoff eq ""} {
        set signoff [file join [file dirname [file dirname [file normalize [info script]]]] signoff]
    }
    if {[catch {
        if {![file isdirectory $runs]} {
            error "$runs: no such folder"
        }
        set collected [collect $runs $signoff]
        set text [render $collected $runs]
    } message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
    foreach warning [dict get $collected warnings] {
        puts stderr "datasheet.tcl: warning: $warning"
    }
    file mkdir [file dirname $out]
    set channel [open $out.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.part $out
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    datasheet::main $argv
}
