package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

namespace eval modelsim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]

    # block figures, which every run must give
    variable required {
        cin cf c_par r_sc gm g_run c0 c_out r1 c1 r2 c2 r_pseudo r_release g_trim c_s c_i c_p
    }

    # the model's own values for the rest
    variable defaults {
        f_clk 200e3 vref 0.9 r_series 10e3 c_dl 1e-9 r_leak 10e6 r_return 10e3
        r_settle 1e5 c_load 0.5e-12 v_os 0 servo_sign 1 noise_white 0 seed 1 dt 50e-9
    }

    # values that must be positive; the rest may be zero or of either sign
    variable positive {
        f_clk dt r_series c_dl r_leak r_return cin cf r_pseudo r_settle r_release r_sc gm c_i
        r1 r2
    }

    variable integers {servo_sign seed}
}

package provide modelsim 1.0

# every model parameter as a number, defaults filled in
proc modelsim::parameters {params} {
    variable required
    variable defaults
    variable positive
    variable integers

    if {[catch {dict size $params}]} {
        error "model parameters are not a dict: \"$params\""
    }

    # keys that are no model parameter, such as the block runs' notes, are left alone
    set values [dict create]
    foreach key $required {
        if {![dict exists $params $key]} {
            error "model parameter $key is missing"
        }
    }
    foreach key [concat $required [dict keys $defaults]] {
        set value [expr {[dict exists $params $key] ? [dict get $params $key] : [dict get $defaults $key]}]
        set value [measure::number $value "model parameter $key"]
        if {$key in $positive && $value <= 0.0} {
            error "model parameter $key must be positive, got $value"
        }
        if {$key in $integers && $value != round($value)} {
            error "model parameter $key must be an integer, got $value"
        }
        dict set values $key $value
    }
    if {abs([dict get $values servo_sign]) != 1} {
        error "model parameter servo_sign must be 1 or -1, got [dict get $values servo_sign]"
    }
    if {[dict get $values noise_white] < 0.0} {
        error "model parameter noise_white must not be negative, got [dict get $values noise_white]"
    }
    return $values
}

proc modelsim::stimulus {stimulus} {
    if {[catch {dict size $stimulus}]} {
        error "stimulus is not a dict: \"$stimulus\""
    }
    if {![dict exists $stimulus kind]} {
        error "stimulus kind is missing"
    }
    set kind [dict get $stimulus kind]
    if {$kind ni {tone step}} {
        error "stimulus kind must be tone or step, got \"$kind\""
    }
    set keys [expr {$kind eq "tone" ? {amplitude freq start stop sample} : {amplitude start stop sample}}]
    set values [dict create kind $kind freq 0.0]
    foreach key $keys {
        if {![dict exists $stimulus $key]} {
            error "stimulus $key is missing"
        }
        dict set values $key [measure::number [dict get $stimulus $key] "stimulus $key"]
    }
    foreach key {stop sample} {
        if {[dict get $values $key] <= 0.0} {
            error "stimulus $key must be positive, got [dict get $values $key]"
        }
    }
    if {$kind eq "tone" && [dict get $values freq] <= 0.0} {
        error "stimulus freq must be positive, got [dict get $values freq]"
    }
    if {[dict get $values start] < 0.0} {
        error "stimulus start must not be negative, got [dict get $values start]"
    }
    return $values
}

proc modelsim::write_params {path values drive} {
    variable integers
    set channel [open $path w]
    dict for {key value} $values {
        if {$key in $integers} {
            puts $channel [format "localparam int %s = %d;" $key [expr {round($value)}]]
        } else {
            puts $channel [format "localparam real %s = %.17g;" $key $value]
        }
    }
    puts $channel [format "localparam string stimulus = \"%s\";" [dict get $drive kind]]
    foreach key {amplitude freq start stop sample} {
        puts $channel [format "localparam real %s = %.17g;" $key [dict get $drive $key]]
    }
    close $channel
}

proc modelsim::run {folder params stimulus} {
    variable root
    set values [parameters $params]
    set drive [stimulus $stimulus]

    file mkdir $folder
    set folder [file normalize $folder]
    set image [file join $folder macuvo.vvp]
    set table [file join $folder table.dat]
    file delete -force $image $table
    write_params [file join $folder params.svh] $values $drive

    set sources [list [file join $root model macuvo.sv] [file join $root model macuvo_tb.sv]]
    if {[catch {exec iverilog -g2012 -I $folder -o $image {*}$sources 2>@1} output]} {
        error "iverilog in $folder: $output"
    }
    if {[string trim $output] ne ""} {
        error "iverilog in $folder: $output"
    }
    if {[catch {exec vvp -n $image +table=$table 2>@1} output]} {
        error "vvp in $folder: $output"
    }
    if {[string trim $output] ne ""} {
        error "vvp in $folder printed: $output"
    }

    set times [measure::column $table time]
    set last [lindex $times end]
    set dt [dict get $values dt]
    if {$last < [dict get $drive stop] - 1.5*$dt} {
        error "$table ends at $last s, before the stop at [dict get $drive stop] s"
    }
    return $table
}

# simple estimates from the node equations, for run lengths and checks
proc modelsim::c_eq {values} {
    set load [expr {[dict get $values c0] + [dict get $values c_out] + [dict get $values c1]
                    + [dict get $values c2] + [dict get $values c_load]}]
    return [expr {2.0*$load/([dict get $values gm]*[dict get $values r_sc])}]
}

# the current through r_sc leaves one summing node and enters the other, so g_run
# counts twice, as the load does in c_eq
proc modelsim::corner_estimate {values} {
    variable pi
    set g_run [dict get $values g_run]
    if {$g_run <= 0.0} {
        error "g_run must be positive for a high-pass corner, got $g_run"
    }
    return [expr {2.0*$g_run/(2.0*$pi*[dict get $values gm]*[dict get $values r_sc]
                              *([dict get $values cf] + [c_eq $values]))}]
}

# the fits subtract no idle copy, so the output must rest at vref without input
proc modelsim::quiet {values figure} {
    foreach key {v_os noise_white} {
        if {[dict get $values $key] != 0.0} {
            error "$figure needs $key at 0, got [dict get $values $key]"
        }
    }
}

proc modelsim::gain_db {folder params} {
    quiet [parameters $params] "the gain"
    set table [run $folder $params {kind tone amplitude 1e-4 freq 1e3 start 1.2e-3 stop 2.4e-3 sample 1e-6}]
    lassign [measure::columns $table 4] times src ota_out out
    set input [measure::sine_fit $times $src 1e3 1.4e-3 2.4e-3 2]
    set output [measure::sine_fit $times $out 1e3 1.4e-3 2.4e-3 2]
    return [expr {20.0*log10([dict get $output amplitude]/[dict get $input amplitude])}]
}

proc modelsim::corner_hz {folder params} {
    variable pi
    set values [parameters $params]
    quiet $values "the corner"
    set tau [expr {1.0/(2.0*$pi*[corner_estimate $values])}]
    set start 1.25e-3
    set stop [expr {$start + max(3.0*$tau, 1e-3)}]
    set sample [expr {max(($stop - $start)/2000.0, [dict get $values dt])}]

    set table [run $folder $params [list kind step amplitude 0.5e-3 start $start stop $stop sample $sample]]
    lassign [measure::columns $table 4] times src ota_out out
    set vref [dict get $values vref]
    set response [lmap y $out {expr {$y - $vref}}]
    set fit [measure::decay_fit $times $response [expr {$start + 1e-4}] [lindex $times end]]
    return [expr {1.0/(2.0*$pi*[dict get $fit tau])}]
}
