package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval blocks {
    variable pi [expr {acos(-1.0)}]
    variable f_clk 200e3
    variable vref 0.9
    variable ac_frequency 1e3
    variable swing 50e-3
    variable trim_step 10e-9
    variable servo_error 1e-3
    variable pseudo_step 10e-3

    # charge over ten periods; the core runs read it at mid-phase, ten periods before
    # their switch at 90 us and ten after
    variable window 50e-6
    variable core_reads {31.25e-6 81.25e-6 111.25e-6 161.25e-6}

    # lowest current that the pseudo-resistor run resolves
    variable resolution 1e-15

    # the output step reaches sum_n through cf, and R_sc clears the difference it leaves
    # across the summing nodes with a time constant near 22 us; halves of 150 us read
    # g_run 40 % high at tt, so they start at 225 us, each next one on a clock edge
    variable halves {225e-6 337.5e-6 507.5e-6}
    variable settled_change 0.05

    # wall time of each run in seconds, by run name
    variable wall [dict create]

    # instance, cell, kind and key of each device; those without a key are only compared
    variable devices {
        xcinp frontend cap cin
        xcinn frontend cap {}
        xcfn frontend cap cf
        xcfp frontend cap {}
        xcrspa frontend cap c_release
        xcrspb frontend cap {}
        xcrsna frontend cap {}
        xcrsnb frontend cap {}
        xc0 ripple_filter cap c0
        xr1 ripple_filter res r1
        xc1 ripple_filter cap c1
        xr2 ripple_filter res r2
        xc2 ripple_filter cap c2
        xcs servo cap c_s
        xci servo cap c_i
        xcp servo cap c_p
    }
    variable models {
        cap {sky130_fd_pr__cap_mim_m3_1 2 {w l}}
        res {sky130_fd_pr__res_high_po_0p35 3 {l}}
    }

    # instances that must simulate alike
    variable groups {
        {xcinp xcinn}
        {xcfp xcfn}
        {xcrspa xcrspb xcrsna xcrsnb}
    }
}

package provide blocks 1.0

# files and logs

proc blocks::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc blocks::read_file {path} {
    return [join [measure::read_lines $path] \n]
}

proc blocks::header_vdd {header} {
    foreach line [measure::read_lines $header] {
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $line -> value]} {
            set vdd [measure::spice_number $value "vdd in $header"]
            if {$vdd <= 0.0} {
                error "$header: vdd must be positive, got $value"
            }
            return $vdd
        }
    }
    error "$header: no .param vdd line"
}

# signoff runs its decks in ngspice's hsa compatibility mode, and without it the kit's
# devices carry other currents; ngspice takes these lines only from the run folder
proc blocks::spice_init {folder} {
    write_file [file join $folder .spiceinit] [join {
        {set ngbehavior=hsa}
        {set ng_nomodcheck}
        {set norefvalue}
        {set num_threads=1}
        {set numdgt=12}
        {set wr_singlescale}
        {set wr_vecnames}
    } \n]\n
}

# a log that shows an error, a failed analysis or the wrong mode, as a message
proc blocks::log_problem {text dc} {
    if {![regexp {Compatibility modes selected: hs a} $text]} {
        return "ngspice did not run in hsa mode (no .spiceinit in the run folder)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|timestep too small|simulation\(s\) aborted} $line]} {
            return [string trim $line]
        }
    }
    if {$dc && [regexp {Transient op started|source stepping failed} $text]} {
        return "no DC solution: the operating point needed the transient fallback"
    }
    return ""
}

# values printed as "name = number", each exactly once
proc blocks::log_values {text run names} {
    set values [dict create]
    foreach name $names {
        set pattern "^\\s*$name\\s*=\\s*(\\S+)\\s*$"
        set found [regexp -all -inline -line $pattern $text]
        if {[llength $found] == 0} {
            error "run $run: no value of $name in its log"
        }
        if {[llength $found] > 2} {
            error "run $run: $name printed [expr {[llength $found]/2}] times"
        }
        dict set values $name [measure::number [lindex $found 1] "run $run: $name"]
    }
    return $values
}

proc blocks::simulate {folder run deck {dc 0}} {
    variable wall
    set deck_path [file join $folder $run.sp]
    set log_path [file join $folder $run.log]
    file delete $log_path [file join $folder $run.dat]
    write_file $deck_path $deck

    set here [pwd]
    set start [clock milliseconds]
    cd $folder
    try {
        set status [catch {exec ngspice -b $run.sp > $run.log 2>@1} message]
    } finally {
        cd $here
    }
    set seconds [expr {([clock milliseconds] - $start)/1000.0}]
    dict set wall $run $seconds
    set channel [open [file join $folder runs.txt] a]
    puts $channel [format "%-24s %8.1f s" $run $seconds]
    close $channel

    if {![file isfile $log_path]} {
        error "run $run: no log"
    }
    set text [read_file $log_path]
    if {$status} {
        error "run $run: ngspice failed ($message), see $log_path"
    }
    set problem [log_problem $text $dc]
    if {$problem ne ""} {
        error "run $run: $problem, see $log_path"
    }
    return $text
}

proc blocks::positive {value run what} {
    if {!($value > 0.0)} {
        error "run $run: $what must be positive, got $value"
    }
    return $value
}

# deck pieces

proc blocks::preamble {title header netlist} {
    return "$title\n.include \"$header\"\n.include \"$netlist\"\n"
}

proc blocks::supplies {} {
    variable vref
    return "vdd vdd 0 {vdd}\nvref vref 0 $vref\n"
}

proc blocks::clock_running {} {
    variable f_clk
    set period [expr {1.0/$f_clk}]
    set high [expr {$period/2 - 5e-9}]
    return [join [list \
        "vclk clk_s 0 pulse(0 {vdd} 0 5n 5n $high $period)" \
        "rclk clk_s clk 1k" \
        "xclkgen vdd 0 clk p1 p1b p2 p2b clkgen" \
        "xbias vdd 0 vbn vbp vcp vcn bias"] \n]\n
}

proc blocks::clock_held {} {
    return [join {
        "rclk vdd clk 1k"
        "xclkgen vdd 0 clk p1 p1b p2 p2b clkgen"
        "xbias vdd 0 vbn vbp vcp vcn bias"
    } \n]\n
}

proc blocks::servo_in_settle {} {
    return "xservo vdd 0 vref vref vdd 0 0 0 p1 p1b p2 p2b vbn vbp trim_p trim_n servo\n"
}

proc blocks::core_line {} {
    return "xcore vdd 0 sum_p sum_n ota_out p1 p1b p2 p2b vbn vbp vcp vcn trim_p trim_n core\n"
}

# charge through the forced output, a volt for each pC
proc blocks::output_charge {} {
    return "bout 0 q_out i=1e3*i(vout)\ncout q_out 0 1n\n"
}

# ngspice's meas keeps seven digits, so the series go to a file and are read here
proc blocks::written {run names signals} {
    set lines {}
    foreach name $names signal $signals {
        lappend lines "let $name = $signal"
    }
    lappend lines "wrdata $run.dat [join $names]"
    return [join $lines \n]\n
}

proc blocks::series {folder run columns} {
    set path [file join $folder $run.dat]
    if {[catch {measure::read_table $path} table]} {
        error "run $run: $table"
    }
    foreach column [concat time $columns] {
        if {![dict exists $table $column]} {
            error "run $run: no column $column in $path"
        }
    }
    if {[catch {measure::check_series [dict get $table time] [dict get $table [lindex $columns 0]]} message]} {
        error "run $run: $message"
    }
    return $table
}

# values of one column at the given times, by name
proc blocks::reads {table column names times run} {
    set t [dict get $table time]
    set values [dict get $table $column]
    set first [lindex $t 0]
    set last [lindex $t end]
    set result [dict create]
    foreach name $names time $times {
        if {$time < $first || $time > $last*(1.0 + 1e-12)} {
            error "run $run: $time s lies outside the data, $first to $last s"
        }
        dict set result $name [measure::value_at $t $values [expr {min($time, $last)}]]
    }
    return $result
}

proc blocks::seconds {value} {
    return [format %.10g $value]
}

# kit devices

# a capacitor or resistor line of the kit as {name model nodes parameters}
proc blocks::kit_device {line kind} {
    variable models
    if {![dict exists $models $kind]} {
        error "no device kind $kind"
    }
    lassign [dict get $models $kind] model count required
    set fields [regexp -all -inline {\S+} [string tolower $line]]
    set name [lindex $fields 0]
    set index -1
    for {set i 1} {$i < [llength $fields]} {incr i} {
        if {[string first = [lindex $fields $i]] < 0} {
            set index $i
        }
    }
    if {$index < 1} {
        error "$name: no model in \"$line\""
    }
    set found [lindex $fields $index]
    if {$found ne $model} {
        error "$name uses $found where $model belongs"
    }
    set nodes [lrange $fields 1 $index-1]
    if {[llength $nodes] != $count} {
        error "$name has [llength $nodes] nodes, $model takes $count"
    }
    set parameters [lrange $fields $index+1 end]
    set given {}
    foreach parameter $parameters {
        if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $parameter -> key value]} {
            error "$name: \"$parameter\" is no parameter"
        }
        lappend given $key
    }
    foreach key $required {
        if {$key ni $given} {
            error "$name: no $key= on the $model line"
        }
    }
    return [list $name $model $nodes $parameters]
}

# the device line of INSTANCE in CELL of the netlist
proc blocks::device_line {netlist cell instance} {
    set matches {}
    foreach line [measure::subckt_lines $netlist $cell] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $instance} {
            lappend matches $line
        }
    }
    if {[llength $matches] != 1} {
        error "$netlist: [llength $matches] lines of $instance in $cell, one expected"
    }
    return [lindex $matches 0]
}

proc blocks::device_deck {device kind header netlist} {
    variable ac_frequency
    lassign $device name model nodes parameters
    set deck [preamble "$kind $name" $header $netlist]
    if {$kind eq "cap"} {
        append deck "$name a 0 $model [join $parameters]\n"
        append deck "vprobe a 0 dc 0 ac 1\n"
        append deck ".control\nac lin 1 $ac_frequency $ac_frequency\n"
        append deck "let admittance = imag(-i(vprobe))\nprint admittance\n.endc\n.end\n"
    } else {
        append deck "$name a 0 0 $model [join $parameters]\n"
        append deck "vprobe a 0 dc 0.1\n"
        append deck ".control\nop\nlet current = -i(vprobe)\nprint current\n.endc\n.end\n"
    }
    return $deck
}

proc blocks::device_value {kind log run} {
    variable pi
    variable ac_frequency
    if {$kind eq "cap"} {
        set admittance [dict get [log_values $log $run admittance] admittance]
        return [positive [expr {$admittance/(2.0*$pi*$ac_frequency)}] $run "capacitance"]
    }
    set current [dict get [log_values $log $run current] current]
    positive $current $run "current"
    return [expr {0.1/$current}]
}

# instances of one group must agree to a part in a million
proc blocks::agree {values group} {
    set first [lindex $group 0]
    set reference [dict get $values $first]
    foreach instance [lrange $group 1 end] {
        set value [dict get $values $instance]
        if {abs($value - $reference) > 1e-6*abs($reference)} {
            error "$instance gives $value where $first gives $reference"
        }
    }
}

proc blocks::devices {folder header netlist} {
    variable devices
    variable groups
    variable f_clk
    set values [dict create]
    set result [dict create]
    foreach {instance cell kind key} $devices {
        set device [kit_device [device_line $netlist $cell $instance] $kind]
        set run device_$instance
        set log [simulate $folder $run [device_deck $device $kind $header $netlist] 1]
        dict set values $instance [device_value $kind $log $run]
        if {$key ne ""} {
            dict set result $key [dict get $values $instance]
        }
    }
    foreach group $groups {
        agree $values $group
    }
    dict set result r_release [expr {1.0/(2.0*$f_clk*[dict get $result c_release])}]
    return $result
}

# core with the clock held

proc blocks::held_deck {header netlist} {
    variable vref
    variable ac_frequency
    set deck [preamble "core with the clock held in phase 1" $header $netlist]
    append deck [supplies] [clock_held]
    append deck "xservo vdd 0 vref vref 0 0 0 0 p1 p1b p2 p2b vbn vbp trim_p trim_n servo\n"
    append deck "vsum_p sum_p 0 dc $vref ac 0\nvsum_n sum_n 0 dc $vref ac 0\nvout ota_out 0 dc $vref ac 0\n"
    append deck [core_line]
    append deck ".control\nop\n"
    append deck "let supply = -i(vdd)\nlet integ = v(xservo.integ)\n"
    set names {}
    foreach node {p1 p2 vbn vbp vcp vcn} {
        append deck "let level_$node = v($node)\n"
        lappend names level_$node
    }
    append deck "print supply integ [join $names]\n"
    append deck "alter vout acmag=1\nac lin 1 $ac_frequency $ac_frequency\n"
    append deck "let output_admittance = imag(-i(vout))\nprint output_admittance\n"
    append deck "alter vout acmag=0\nalter vsum_p acmag=1\nac lin 1 $ac_frequency $ac_frequency\n"
    append deck "let input_admittance = imag(-i(vsum_p))\nprint input_admittance\n.endc\n.end\n"
    return $deck
}

# the held operating point must be the one that the design intends
proc blocks::held_figures {values vdd run} {
    variable pi
    variable vref
    variable ac_frequency
    set supply [dict get $values supply]
    if {$supply < 1e-6 || $supply > 1e-3} {
        error "run $run: supply current $supply A lies outside 1 uA to 1 mA"
    }
    if {[dict get $values level_p1] < 0.9*$vdd || [dict get $values level_p2] > 0.1*$vdd} {
        error "run $run: the clock generator is not held in phase 1"
    }
    foreach node {vbn vbp vcp vcn} {
        set level [dict get $values level_$node]
        if {$level < 0.05 || $level > $vdd - 0.05} {
            error "run $run: $node sits at $level V, at a rail"
        }
    }
    set integ [dict get $values integ]
    if {$integ < 0.05 || $integ > $vdd - 0.05} {
        error "run $run: the servo's integrator sits at $integ V, at a rail"
    }
    set omega [expr {2.0*$pi*$ac_frequency}]
    return [dict create \
        c_out [positive [expr {[dict get $values output_admittance]/$omega}] $run c_out] \
        c_par [positive [expr {[dict get $values input_admittance]/$omega}] $run c_par]]
}

# pseudo-resistor

proc blocks::pseudo_deck {header netlist} {
    variable vref
    variable pseudo_step
    variable ac_frequency
    set deck [preamble "frontend pseudo-resistor across cf" $header $netlist]
    append deck [supplies] [clock_held]
    append deck "vsettle settle 0 0\nvrelease release 0 0\n"
    append deck "vsum_p sum_p 0 dc $vref ac 1\nvsum_n sum_n 0 $vref\nvout ota_out 0 $vref\n"
    append deck "xfrontend vdd 0 vref vref vref ota_out sum_p sum_n settle release p1 p1b p2 p2b vbn vbp frontend\n"
    append deck ".control\nop\nlet rest = i(vsum_n)\nprint rest\n"
    append deck "alter vout dc=[expr {$vref + $pseudo_step}]\nop\nlet up = i(vsum_n)\nprint up\n"
    append deck "alter vout dc=[expr {$vref - $pseudo_step}]\nop\nlet down = i(vsum_n)\nprint down\n"
    append deck "alter vout dc=$vref\nac lin 1 $ac_frequency $ac_frequency\n"
    append deck "let frontend_admittance = imag(-i(vsum_p))\nprint frontend_admittance\n"
    append deck ".endc\n.end\n"
    return $deck
}

# r_pseudo from the step up; the step down tells whether ngspice resolved it
proc blocks::pseudo_figures {values run} {
    variable pseudo_step
    variable resolution
    set up [expr {[dict get $values up] - [dict get $values rest]}]
    set down [expr {[dict get $values down] - [dict get $values rest]}]
    positive $up $run "the current of the step up"
    set notes {}
    if {$up < $resolution} {
        lappend notes [format "r_pseudo: %.3g A through it, below the %.0e A that ngspice resolves" $up $resolution]
    } elseif {abs($up + $down) > 0.1*$up} {
        lappend notes [format "r_pseudo: %.3g A up and %.3g A down, not resolved to 10 %%" $up $down]
    }
    return [list [expr {$pseudo_step/$up}] $notes]
}

# sum_p of the frontend alone, less cin and cf
proc blocks::frontend_capacitance {values cin cf} {
    variable pi
    variable ac_frequency
    return [expr {[dict get $values frontend_admittance]/(2.0*$pi*$ac_frequency) - $cin - $cf}]
}

# core with the clock running

proc blocks::core_deck {header netlist} {
    variable vref
    set high [expr {$vref + 0.5e-3}]
    set low [expr {$vref - 0.5e-3}]
    set deck [preamble "core with the clock running, summing nodes and output forced" $header $netlist]
    append deck ".option klu\n" [supplies] [clock_running] [servo_in_settle]
    append deck "vsum_p sum_p 0 pwl(0 $high 90u $high 90.005u $low)\n"
    append deck "vsum_n sum_n 0 pwl(0 $low 90u $low 90.005u $high)\n"
    append deck "vout ota_out 0 $vref\n" [core_line]
    append deck "bacross 0 q_across i=1e3*(i(vsum_n) - i(vsum_p))/2\ncacross q_across 0 1n\n"
    append deck [output_charge]
    append deck ".ic v(q_across)=0 v(q_out)=0\n.save v(q_across) v(q_out) v(trim_p) v(trim_n)\n.tran 10n 161.25u\n"
    append deck ".control\nrun\n"
    append deck [written core {charge_across charge_out level_trim_p level_trim_n} {v(q_across) v(q_out) v(trim_p) v(trim_n)}]
    append deck ".endc\n.end\n"
    return $deck
}

proc blocks::core_charges {table run} {
    variable core_reads
    return [dict merge \
        [reads $table charge_across {across_a across_b across_c across_d} $core_reads $run] \
        [reads $table charge_out {out_a out_b out_c out_d} $core_reads $run]]
}

# trim levels over the last period
proc blocks::core_trim_levels {table run} {
    variable f_clk
    variable core_reads
    set end [lindex $core_reads end]
    set levels {}
    foreach column {level_trim_p level_trim_n} {
        if {[catch {measure::mean [dict get $table time] [dict get $table $column] [expr {$end - 1.0/$f_clk}] $end} level]} {
            error "run $run: $level"
        }
        lappend levels $level
    }
    return $levels
}

# ten periods with sum_p 1 mV above sum_n, then ten with it 1 mV below
proc blocks::core_figures {charges run} {
    variable window
    dict with charges {
        set across_positive [expr {($across_b - $across_a)*1e-12/$window}]
        set across_negative [expr {($across_d - $across_c)*1e-12/$window}]
        set out_positive [expr {($out_b - $out_a)*1e-12/$window}]
        set out_negative [expr {($out_d - $out_c)*1e-12/$window}]
    }
    set r_sc [expr {2e-3/($across_positive - $across_negative)}]
    set gm [expr {($out_positive - $out_negative)/2e-3}]
    return [dict create r_sc [positive $r_sc $run r_sc] gm [positive $gm $run gm]]
}

proc blocks::trim_deck {header netlist} {
    variable vref
    variable trim_step
    set deck [preamble "core trim gain, clock running" $header $netlist]
    append deck ".option klu\n" [supplies] [clock_running] [servo_in_settle]
    append deck "vsum_p sum_p 0 $vref\nvsum_n sum_n 0 $vref\nvout ota_out 0 $vref\n"
    append deck "itrim trim_n trim_p pwl(0 $trim_step 90u $trim_step 90.005u -$trim_step)\n"
    append deck [core_line] [output_charge]
    append deck ".ic v(q_out)=0\n.save v(q_out)\n.tran 10n 161.25u\n"
    append deck ".control\nrun\n" [written trim charge_out v(q_out)] ".endc\n.end\n"
    return $deck
}

# the source moves trim_step from trim_n into trim_p, then the reverse, so i(trim_p) -
# i(trim_n) changes by four times trim_step
proc blocks::trim_gain {charges run} {
    variable window
    variable trim_step
    dict with charges {
        set positive [expr {($out_b - $out_a)*1e-12/$window}]
        set negative [expr {($out_d - $out_c)*1e-12/$window}]
    }
    set gain [expr {($positive - $negative)/(4.0*$trim_step)}]
    if {$gain == 0.0} {
        error "run $run: the trim current does not reach ota_out"
    }
    return $gain
}

# output conductance with the frontend attached

# mid-phase points that end each half and start the window before them
proc blocks::grun_reads {half} {
    variable window
    variable f_clk
    set quarter [expr {0.25/$f_clk}]
    set times {}
    foreach end [list $half [expr {2.0*$half}]] {
        lappend times [expr {$end - $quarter - $window}] [expr {$end - $quarter}]
    }
    return $times
}

proc blocks::grun_deck {header netlist half run} {
    variable vref
    variable swing
    set low [expr {$vref - $swing/2}]
    set high [expr {$vref + $swing/2}]
    set deck [preamble "core and frontend, clock running, output forced" $header $netlist]
    append deck ".option klu\n" [supplies] [clock_running] [servo_in_settle]
    append deck "rinp vref inp 10k\nrinn vref inn 10k\nvsettle settle 0 0\nvrelease release 0 0\n"
    append deck "xfrontend vdd 0 inp inn vref ota_out sum_p sum_n settle release p1 p1b p2 p2b vbn vbp frontend\n"
    append deck "vout ota_out 0 pwl(0 $low [seconds $half] $low [seconds [expr {$half + 5e-9}]] $high)\n"
    append deck [core_line] [output_charge]
    append deck ".ic v(q_out)=0 v(sum_p)=$vref v(sum_n)=$vref\n.save v(q_out)\n"
    append deck ".tran 10n [seconds [expr {2.0*$half}]]\n"
    append deck ".control\nrun\n" [written $run charge_out v(q_out)] ".endc\n.end\n"
    return $deck
}

# positive when the core pulls ota_out back toward vref
proc blocks::output_conductance {charges run} {
    variable window
    variable swing
    dict with charges {
        set low [expr {($low_b - $low_a)*1e-12/$window}]
        set high [expr {($high_b - $high_a)*1e-12/$window}]
    }
    return [positive [expr {($low - $high)/$swing}] $run g_run]
}

proc blocks::output_run {folder header netlist half} {
    set run grun_[format %g [expr {$half*1e6}]]us
    simulate $folder $run [grun_deck $header $netlist $half $run]
    set table [series $folder $run charge_out]
    return [output_conductance [reads $table charge_out {low_a low_b high_a high_b} [grun_reads $half] $run] $run]
}

# each half half as long again until g_run moves by less than settled_change
proc blocks::settled_output {folder header netlist} {
    variable halves
    variable settled_change
    set previous_half [lindex $halves 0]
    set previous [output_run $folder $header $netlist $previous_half]
    foreach half [lrange $halves 1 end] {
        set g_run [output_run $folder $header $netlist $half]
        set change [expr {abs($g_run - $previous)/$g_run}]
        if {$change < $settled_change} {
            set note [format "g_run: %.4g nS with halves of %g us, %.4g nS with halves of %g us, %.2f %% apart" \
                [expr {$previous*1e9}] [expr {$previous_half*1e6}] [expr {$g_run*1e9}] [expr {$half*1e6}] [expr {100.0*$change}]]
            return [list $g_run $note]
        }
        set previous_half $half
        set previous $g_run
    }
    error "g_run still moves by [format %.1f [expr {100.0*$change}]] % with halves of [format %g [expr {$half*1e6}]] us"
}

# servo transfers

proc blocks::servo_deck {header netlist output_error trim_p trim_n run} {
    variable vref
    variable f_clk
    set period [expr {1.0/$f_clk}]
    set out [expr {$vref + $output_error}]
    set deck [preamble "servo transfers, acquire alone" $header $netlist]
    append deck ".option klu\n" [supplies] [clock_running]
    append deck "vsettle settle_s 0 pwl(0 {vdd} 50u {vdd} 50.005u 0)\nrsettle settle_s settle 1k\n"
    append deck "vacquire acquire_s 0 pwl(0 0 50u 0 50.005u {vdd})\nracquire acquire_s acquire 1k\n"
    append deck "vtransfer transfer_s 0 pulse(0 {vdd} 50u 5n 5n [seconds [expr {$period - 5e-9}]] [seconds [expr {4*$period}]])\n"
    append deck "rtransfer transfer_s transfer 1k\n"
    append deck "vrelease release 0 0\nvout out 0 $out\n"
    append deck "vtrim_p trim_p 0 $trim_p\nvtrim_n trim_n 0 $trim_n\n"
    append deck "xservo vdd 0 out vref settle release acquire transfer p1 p1b p2 p2b vbn vbp trim_p trim_n servo\n"
    append deck ".save i(vtrim_p) i(vtrim_n) v(xservo.transfer)\n.tran 10n 250u\n"
    append deck ".control\nrun\n" [written $run {trim transfer} {{i(vtrim_p) - i(vtrim_n)} v(xservo.transfer)}]
    append deck ".endc\n.end\n"
    return $deck
}

# periods whose second phase holds a transfer
proc blocks::transfer_periods {times transfer period threshold} {
    set periods {}
    set last [expr {int(floor([lindex $times end]/$period + 1e-9))}]
    set k 0
    set high 0
    foreach t $times level $transfer {
        set index [expr {int(floor($t/$period))}]
        if {$index != $k} {
            if {$high} { lappend periods $k }
            set k $index
            set high 0
        }
        if {$t - $k*$period >= $period/2 && $level > $threshold} {
            set high 1
        }
    }
    if {$high && $k < $last} {
        lappend periods $k
    }
    return $periods
}

# change of trim at mid-phase 1 from each transfer to the next, since the servo's
# integrator takes about two periods to settle; the first transfer is left out, as the
# proportional path steps with it when acquire rises
proc blocks::transfer_changes {times trim transfer period threshold} {
    measure::check_series $times $trim
    set periods [transfer_periods $times $transfer $period $threshold]
    if {[llength $periods] < 3} {
        error "[llength $periods] transfers"
    }
    set spacing [expr {[lindex $periods 1] - [lindex $periods 0]}]
    foreach a [lrange $periods 0 end-1] b [lrange $periods 1 end] {
        if {$b - $a != $spacing} {
            error "transfers in periods $periods are not evenly spaced"
        }
    }
    set readings {}
    foreach k [concat [lrange $periods 1 end] [expr {[lindex $periods end] + $spacing}]] {
        set t [expr {($k + 0.25)*$period}]
        if {$t > [lindex $times end]} break
        lappend readings [measure::value_at $times $trim $t]
    }
    set changes {}
    foreach a [lrange $readings 0 end-1] b [lrange $readings 1 end] {
        lappend changes [expr {$b - $a}]
    }
    return [list $periods $changes]
}

# trim change per transfer and volt of output error, from runs at +error and -error; the
# part common to both runs is what the transfers alone inject
proc blocks::transfer_gain {plus minus output_error} {
    lassign $plus periods_plus changes_plus
    lassign $minus periods_minus changes_minus
    if {$periods_plus ne $periods_minus} {
        error "the two runs transfer in different periods"
    }
    set count [llength $changes_plus]
    if {$count < 6 || [llength $changes_minus] != $count} {
        error "$count whole transfers, 6 needed"
    }
    set sum 0.0
    set common 0.0
    foreach a $changes_plus b $changes_minus {
        set sum [expr {$sum + ($a - $b)}]
        set common [expr {$common + ($a + $b)/2.0}]
    }
    set mean [expr {$sum/$count}]
    if {$mean == 0.0} {
        error "the output error does not move the trim"
    }
    foreach a $changes_plus b $changes_minus {
        if {abs(($a - $b) - $mean) > 0.25*abs($mean)} {
            error "transfers are not steady: [expr {$a - $b}] A against a mean of $mean A"
        }
    }
    set gain [expr {$mean/(2.0*$output_error)}]
    return [dict create k_transfer_ab $gain injection [expr {$common/$count/$gain}]]
}

proc blocks::servo_run {folder header netlist output_error trim_p trim_n vdd name} {
    variable f_clk
    simulate $folder $name [servo_deck $header $netlist $output_error $trim_p $trim_n $name]
    set table [series $folder $name {trim transfer}]
    if {[catch {transfer_changes [dict get $table time] [dict get $table trim] \
            [dict get $table transfer] [expr {1.0/$f_clk}] [expr {$vdd/2}]} result]} {
        error "run $name: $result"
    }
    return $result
}

# every parameter at one corner

# the capacitors, the core held and running and the pseudo-resistor, which set the model
# in record; a list of the figures, their notes and the core's trim levels
proc blocks::record_runs {folder header netlist} {
    variable f_clk
    variable vref
    variable wall
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            error "$path: no such file"
        }
    }
    file mkdir $folder
    set folder [file normalize $folder]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set vdd [header_vdd $header]
    spice_init $folder
    file delete [file join $folder runs.txt]
    set wall [dict create]
    set notes {}

    set result [dict create f_clk $f_clk vref $vref]
    set result [dict merge $result [devices $folder $header $netlist]]

    set log [simulate $folder held [held_deck $header $netlist] 1]
    set names {supply integ output_admittance input_admittance}
    foreach node {p1 p2 vbn vbp vcp vcn} {
        lappend names level_$node
    }
    set result [dict merge $result [held_figures [log_values $log held $names] $vdd held]]

    set log [simulate $folder pseudo [pseudo_deck $header $netlist] 1]
    set values [log_values $log pseudo {rest up down frontend_admittance}]
    lassign [pseudo_figures $values pseudo] r_pseudo pseudo_notes
    dict set result r_pseudo $r_pseudo
    lappend notes {*}$pseudo_notes
    set frontend [frontend_capacitance $values [dict get $result cin] [dict get $result cf]]
    lappend notes [format "c_par: the frontend adds %.4g fF at sum_p besides cin and cf, which c_par leaves out" [expr {$frontend*1e15}]]

    simulate $folder core [core_deck $header $netlist]
    set table [series $folder core {charge_across charge_out level_trim_p level_trim_n}]
    set result [dict merge $result [core_figures [core_charges $table core] core]]
    return [list $result $notes [core_trim_levels $table core]]
}

proc blocks::measure {folder header netlist} {
    variable servo_error
    variable core_reads
    lassign [record_runs $folder $header $netlist] result notes levels
    lassign $levels trim_p trim_n
    set folder [file normalize $folder]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set vdd [header_vdd $header]

    simulate $folder trim [trim_deck $header $netlist]
    set table [series $folder trim charge_out]
    set core_trim_gain [trim_gain [reads $table charge_out {out_a out_b out_c out_d} $core_reads trim] trim]

    set plus [servo_run $folder $header $netlist $servo_error $trim_p $trim_n $vdd servo_plus]
    set minus [servo_run $folder $header $netlist -$servo_error $trim_p $trim_n $vdd servo_minus]
    if {[catch {transfer_gain $plus $minus $servo_error} servo]} {
        error "runs servo_plus and servo_minus: $servo"
    }
    set k_transfer [expr {[dict get $servo k_transfer_ab]*$core_trim_gain}]
    dict set result k_transfer_ab [dict get $servo k_transfer_ab]
    dict set result k_transfer $k_transfer
    dict set result core_trim_gain $core_trim_gain
    dict set result servo_sign [expr {$k_transfer < 0.0 ? 1 : -1}]
    dict set result g_trim [expr {abs($k_transfer)*[dict get $result c_i]/[dict get $result c_s]}]
    lappend notes [format "servo: trim_p and trim_n held at %.6g V and %.6g V, the core's levels averaged over the last period of run core" $trim_p $trim_n]
    lappend notes [format "servo: the transfers alone move the trim as an output error of %.3g mV would" [expr {[dict get $servo injection]*1e3}]]

    lassign [settled_output $folder $header $netlist] g_run settle_note
    dict set result g_run $g_run
    lappend notes $settle_note

    dict set result notes $notes
    return $result
}
