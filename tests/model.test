package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modelsim.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $tmp

set pi [expr {acos(-1.0)}]
set nodes {tissue inp inn sum_p sum_n ota_out mid out}

# block figures at tt
set typical {
    cin 9.88e-12 cf 32.8e-15 c_par 0.3e-12 r_sc 4.32e6 gm 112.8e-6 g_run 3.2e-9
    c0 1.65e-12 c_out 0.3e-12 r1 2.0e6 c1 1.31e-12 r2 6.0e6 c2 0.096e-12 c_load 0.5e-12
    r_pseudo 5e13 r_release 1e9 g_trim 5e-6 c_s 0.1e-12 c_i 1.8e-12 c_p 0.65e-12
}

# helpers

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +/- $tolerance"
}

proc near_relative {value expected tolerance} {
    return [near $value $expected [expr {abs($expected)*$tolerance}]]
}

proc folder {name} {
    return [file join $::tmp $name]
}

# conductance or capacitance between two nodes, "" being the ac ground (vref and 0 V)
proc stamp {matrix a b value} {
    set i [lsearch $::nodes $a]
    set j [lsearch $::nodes $b]
    if {$i >= 0} {
        lset matrix $i $i [expr {[lindex $matrix $i $i] + $value}]
    }
    if {$j >= 0} {
        lset matrix $j $j [expr {[lindex $matrix $j $j] + $value}]
    }
    if {$i >= 0 && $j >= 0} {
        lset matrix $i $j [expr {[lindex $matrix $i $j] - $value}]
        lset matrix $j $i [expr {[lindex $matrix $j $i] - $value}]
    }
    return $matrix
}

# v(out) in record for a current into one node at f, as {re im}, from the node equations
# Y v = i with Y = G + j w C, solved as the real system [G -wC; wC G] [re; im] = [i; 0]
proc response {params f node current} {
    set p [modelsim::parameters $params]
    dict with p {}
    set zero [lrepeat 8 [lrepeat 8 0.0]]

    set g $zero
    foreach {a b value} [list \
            tissue "" [expr {1.0/$r_series}] \
            tissue inp [expr {1.0/$r_leak}] \
            inn "" [expr {1.0/$r_return}] \
            sum_p "" [expr {1.0/$r_pseudo}] \
            sum_n ota_out [expr {1.0/$r_pseudo}] \
            sum_p sum_n [expr {1.0/$r_sc}] \
            ota_out "" $g_run \
            ota_out mid [expr {1.0/$r1}] \
            mid out [expr {1.0/$r2}]] {
        set g [stamp $g $a $b $value]
    }
    # ota: gm (v(sum_p) - v(sum_n)) into ota_out
    set o [lsearch $::nodes ota_out]
    set positive [lsearch $::nodes sum_p]
    set negative [lsearch $::nodes sum_n]
    lset g $o $positive [expr {[lindex $g $o $positive] - $gm}]
    lset g $o $negative [expr {[lindex $g $o $negative] + $gm}]

    set c $zero
    foreach {a b value} [list \
            tissue inp $c_dl \
            inp sum_p $cin \
            inn sum_n $cin \
            sum_p "" [expr {$cf + $c_par}] \
            sum_n ota_out $cf \
            sum_n "" $c_par \
            ota_out "" [expr {$c0 + $c_out}] \
            mid "" $c1 \
            out "" [expr {$c2 + $c_load}]] {
        set c [stamp $c $a $b $value]
    }

    set omega [expr {2.0*$::pi*$f}]
    set upper {}
    set lower {}
    for {set i 0} {$i < 8} {incr i} {
        set g_row [lindex $g $i]
        set c_row [lmap value [lindex $c $i] {expr {$omega*$value}}]
        lappend upper [concat $g_row [lmap value $c_row {expr {-$value}}]]
        lappend lower [concat $c_row $g_row]
    }
    set drive [lrepeat 16 0.0]
    lset drive [lsearch $::nodes $node] $current
    set v [measure::solve [concat $upper $lower] $drive]
    set out [lsearch $::nodes out]
    return [list [lindex $v $out] [lindex $v $out+8]]
}

# out over src, src driving tissue through r_series
proc transfer_db {params f} {
    set current [expr {1.0/[dict get [modelsim::parameters $params] r_series]}]
    lassign [response $params $f tissue $current] re im
    return [expr {20.0*log10(hypot($re, $im))}]
}

# 2 C_L/(gm r_sc), with C_L the whole load of ota_out at 1 kHz
proc c_eq {params} {
    set p [modelsim::parameters $params]
    dict with p {}
    return [expr {2.0*($c0 + $c_out + $c1 + $c2 + $c_load)/($gm*$r_sc)}]
}

proc simple_gain_db {params} {
    return [expr {20.0*log10([dict get $params cin]/([dict get $params cf] + [c_eq $params]))}]
}

# runs that several tests read, made once
proc typical_gain {} {
    if {![info exists ::typical_gain]} {
        set ::typical_gain [modelsim::gain_db [folder gain] $::typical]
    }
    return $::typical_gain
}

proc typical_corner {} {
    if {![info exists ::typical_corner]} {
        set ::typical_corner [modelsim::corner_hz [folder corner] [dict replace $::typical dt 100e-9]]
    }
    return $::typical_corner
}

# servo with its trim too weak to move the output, so the error stays as the step left it
proc servo_run {sign} {
    if {![info exists ::servo_table($sign)]} {
        set params [dict replace $::typical g_run 0 g_trim 1e-15 servo_sign $sign dt 100e-9]
        set path [modelsim::run [folder servo$sign] $params {kind step amplitude 1e-4 start 0.81e-3 stop 1.25e-3 sample 100e-9}]
        set ::servo_table($sign) [measure::read_table $path]
    }
    return $::servo_table($sign)
}

# gain

test model-gain-1 {the gain at 1 kHz matches the transfer function of the node equations} -body {
    near [typical_gain] [transfer_db $typical 1e3] 0.02
} -result ok

test model-gain-2 {the gain comes near cin/(cf + C_eq), C_eq out of the equations by itself} -body {
    near [typical_gain] [simple_gain_db $typical] 0.2
} -result ok

test model-gain-3 {doubling cf lowers the gain as the equations say} -body {
    set doubled [dict replace $typical cf [expr {2.0*[dict get $typical cf]}]]
    set drop [expr {[typical_gain] - [modelsim::gain_db [folder gain_cf] $doubled]}]
    list \
        [near $drop [expr {[transfer_db $typical 1e3] - [transfer_db $doubled 1e3]}] 0.02] \
        [near $drop [expr {[simple_gain_db $typical] - [simple_gain_db $doubled]}] 0.1]
} -result {ok ok}

test model-gain-4 {halving the time step moves the gain by under 0.01 dB} -body {
    set half [modelsim::gain_db [folder gain_dt] [dict replace $typical dt 25e-9]]
    near $half [typical_gain] 0.01
} -result ok

# high-pass corner

test model-corner-1 {the corner matches the running output conductance over C_eq} -body {
    # the current through r_sc leaves one summing node and enters the other, so g_run
    # counts twice, as the load does in C_eq
    set p [modelsim::parameters $typical]
    set expected [expr {2.0*[dict get $p g_run]/(2.0*$pi*[dict get $p gm]*[dict get $p r_sc]
                        *([dict get $p cf] + [c_eq $typical]))}]
    near_relative [typical_corner] $expected 0.05
} -result ok

test model-corner-2 {the step response decays toward vref} -body {
    typical_corner
    lassign [measure::columns [file join [folder corner] table.dat] 4] times src ota_out out
    set first [expr {[measure::value_at $times $out 1.35e-3] - 0.9}]
    set last [expr {[lindex $out end] - 0.9}]
    list [expr {$first > 0.05}] [expr {$last > 0.0 && $last < 0.1*$first}]
} -result {1 1}

test model-corner-3 {halving the time step moves the corner by under 1 %} -body {
    set half [modelsim::corner_hz [folder corner_dt] [dict replace $typical dt 50e-9]]
    near_relative $half [typical_corner] 0.01
} -result ok

# servo

test model-servo-1 {after the step at period 162 the servo transfers at the edges that end chopctl's strobed periods 164, 168 and on} -body {
    set table [servo_run 1]
    set plate [expr {[dict get $typical c_p]/[dict get $typical c_i]}]
    set transfers {}
    set previous {}
    foreach t [dict get $table time] out [dict get $table out] integ [dict get $table v_integ] {
        # while acquire is high the plate moves v_integ by -(c_p/c_i) dv(out)
        set held [expr {$integ + $plate*$out}]
        if {$previous ne "" && $t <= 1.2e-3 + 1e-9 && abs($held - $previous) > 1e-7} {
            lappend transfers [expr {round($t*200e3)}]
        }
        set previous $held
    }
    set expected {}
    for {set period 165} {$period <= 237} {incr period 4} {
        lappend expected $period
    }
    expr {$transfers eq $expected ? "ok" : "transfers at $transfers"}
} -result ok

test model-servo-2 {each transfer steps v_integ by -(c_s/c_i) times a constant error} -body {
    set table [servo_run 1]
    set times [dict get $table time]
    set ratio [expr {[dict get $typical c_s]/[dict get $typical c_i]}]
    set result {}
    for {set period 184} {$period <= 236} {incr period 4} {
        set t [expr {$period/200e3}]
        set error [expr {[measure::value_at $times [dict get $table out] $t] - 0.9}]
        set before [measure::value_at $times [dict get $table v_integ] [expr {$t - 10e-6}]]
        set after [measure::value_at $times [dict get $table v_integ] [expr {$t + 10e-6}]]
        lappend result [near_relative [expr {$after - $before}] [expr {-$ratio*$error}] 1e-3]
        lappend errors $error
    }
    lappend result [near_relative [lindex $errors end] [lindex $errors 0] 1e-3]
    lsort -unique $result
} -result ok

test model-servo-3 {servo_sign -1 reverses the step of the trim current} -body {
    set ratio [expr {[dict get $typical c_s]/[dict get $typical c_i]}]
    set result {}
    foreach sign {1 -1} {
        set table [servo_run $sign]
        set times [dict get $table time]
        set error [expr {[measure::value_at $times [dict get $table out] 1.0e-3] - 0.9}]
        set before [measure::value_at $times [dict get $table i_trim] 0.99e-3]
        set after [measure::value_at $times [dict get $table i_trim] 1.01e-3]
        lappend result [near_relative [expr {$after - $before}] [expr {-$sign*1e-15*$ratio*$error}] 1e-3]
    }
    set result
} -result {ok ok}

# idle

test model-idle-1 {with no input and no offset the output stays at vref} -body {
    # with keys of the block runs that are no model parameter
    set params [dict replace $typical dt 100e-9 k_transfer -2.8e-7 notes {r_pseudo not resolved}]
    set path [modelsim::run [folder idle] $params {kind tone amplitude 0 freq 1e3 start 1.2e-3 stop 1.5e-3 sample 1e-6}]
    set worst 0.0
    foreach out [measure::column $path out] {
        set worst [expr {max($worst, abs($out - 0.9))}]
    }
    expr {$worst < 1e-6 ? "ok" : "out moved $worst V"}
} -result ok

# chopped offset and noise

test model-offset-1 {the chopped pair offset gives the clock ripple that the equations give, rising in phase 1} -body {
    set params [dict replace $typical v_os 1e-3]
    set path [modelsim::run [folder offset] $params {kind tone amplitude 0 freq 1e3 start 1.2e-3 stop 1.4e-3 sample 50e-9}]
    lassign [measure::columns $path 4] times src ota_out out

    # a square wave of +/-I has a fundamental of 4I/pi
    lassign [response $typical 200e3 ota_out [expr {4.0/$pi*[dict get $typical gm]*1e-3}]] re im
    set fit [measure::sine_fit $times $out 200e3 1.3e-3 1.4e-3 1]
    set rise [expr {[measure::value_at $times $ota_out 1.3025e-3] - [measure::value_at $times $ota_out 1.3e-3]}]
    list [near_relative [dict get $fit amplitude] [expr {hypot($re, $im)}] 0.01] [expr {$rise > 0.0}]
} -result {ok 1}

test model-noise-1 {the white noise has the density asked for} -body {
    set density 100e-9
    set params [dict replace $typical noise_white $density dt 100e-9]
    set path [modelsim::run [folder noise] $params {kind tone amplitude 0 freq 1e3 start 1.2e-3 stop 5.2e-3 sample 10e-6}]
    lassign [measure::columns $path 4] times src ota_out out

    # second differences over 10 us, which take out the large slow wander that the summing
    # nodes' dc path gives a noise source at the pair's input
    set lag 10e-6
    set sum 0.0
    set count 0
    for {set i 1} {$i < [llength $out] - 1} {incr i} {
        if {[lindex $times $i] < 1.31e-3} continue
        set sum [expr {$sum + ([lindex $out $i+1] - 2.0*[lindex $out $i] + [lindex $out $i-1])**2}]
        incr count
    }
    set measured [expr {sqrt($sum/$count)}]

    set freqs {}
    set psd {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10.0**($k/20.0)}]
        lassign [response $typical $f ota_out [dict get $typical gm]] re im
        lappend freqs $f
        lappend psd [expr {4.0*$density**2*($re*$re + $im*$im)*(1.0 - cos(2.0*$pi*$f*$lag))**2}]
    }
    near_relative $measured [measure::integrate_psd $freqs $psd 1.0 1e8] 0.15
} -result ok

# refused runs

set tone {kind tone amplitude 1e-4 freq 1e3 start 1.2e-3 stop 1.3e-3 sample 1e-6}

test model-error-1 {a missing parameter fails} -body {
    modelsim::run [folder missing] [dict remove $typical cf] $tone
} -returnCodes error -result {model parameter cf is missing}

test model-error-2 {a non-numeric parameter fails} -body {
    modelsim::run [folder garbled] [dict replace $typical gm 112u] $tone
} -returnCodes error -result {model parameter gm is not a finite number: "112u"}

test model-error-3 {a stimulus without its frequency fails} -body {
    modelsim::run [folder no_freq] $typical [dict remove $tone freq]
} -returnCodes error -result {stimulus freq is missing}

test model-error-4 {a model that does not compile fails} -body {
    set tree [folder broken]
    file mkdir [file join $tree scripts] [file join $tree model]
    foreach name {modelsim.tcl measure.tcl} {
        file copy -force [file join $root scripts $name] [file join $tree scripts $name]
    }
    file copy -force [file join $root model macuvo_tb.sv] [file join $tree model macuvo_tb.sv]
    set channel [open [file join $root model macuvo.sv]]
    set text [read $channel]
    close $channel
    set channel [open [file join $tree model macuvo.sv] w]
    puts $channel [string range $text 0 [string last endmodule $text]-1]
    close $channel

    set child [interp create]
    try {
        $child eval [list source [file join $tree scripts modelsim.tcl]]
        $child eval [list modelsim::run [file join $tree run] $typical $tone]
    } finally {
        interp delete $child
    }
} -returnCodes error -match glob -result {iverilog in *}

test model-error-5 {a run too short for a table fails} -body {
    modelsim::run [folder short] $typical [dict replace $tone stop 1e-8]
} -returnCodes error -match glob -result {*1 data rows, at least 2 needed}

test model-error-6 {a corner asked of a channel with an offset fails} -body {
    modelsim::corner_hz [folder offset_corner] [dict replace $typical v_os 1e-3]
} -returnCodes error -result {the corner needs v_os at 0, got 0.001}

file delete -force $tmp
cleanupTests
