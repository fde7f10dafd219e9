package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts blocks.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blocks-test-[pid]]
file mkdir $tmp

proc near_relative {value expected tolerance} {
    if {abs($value - $expected) <= abs($expected)*$tolerance} {
        return ok
    }
    return "got $value, expected $expected +/- [expr {$tolerance*100}] %"
}

proc case {name} {
    return [blocks::read_file [file join $::cases $name]]
}

proc held_names {} {
    set names {supply integ output_admittance input_admittance}
    foreach node {p1 p2 vbn vbp vcp vcn} {
        lappend names level_$node
    }
    return $names
}

# charges in pC at the four read points of a run that forces a current of FIRST for
# one window and SECOND for the next, on top of what came before
proc charges {names first second} {
    set window $blocks::window
    lassign $names a b c d
    set qa 0.3
    set qb [expr {$qa + $first*$window*1e12}]
    set qc [expr {$qb + 1.7}]
    set qd [expr {$qc + $second*$window*1e12}]
    return [dict create $a $qa $b $qb $c $qc $d $qd]
}

# a servo run: a transfer in the second phase of every fourth period from period 10,
# each moving trim by STEP over the next two periods, the first by FIRST more
proc servo_series {step first {periods {}}} {
    set period 5e-6
    if {$periods eq ""} {
        for {set k 10} {$k < 50} {incr k 4} {
            lappend periods $k
        }
    }
    set times {}
    set trim {}
    set transfer {}
    for {set i 0} {$i <= 2500} {incr i} {
        set t [expr {$i*1e-7}]
        set level 0.0
        set value 4.2e-10
        set j 0
        foreach k $periods {
            set start [expr {($k + 0.5)*$period}]
            if {$t > $start + 10e-9 && $t < ($k + 1)*$period - 10e-9} {
                set level 1.8
            }
            set size [expr {$j == 0 ? $step + $first : $step}]
            set progress [expr {min(max(($t - $start)/(2.0*$period), 0.0), 1.0)}]
            set value [expr {$value + $size*$progress}]
            incr j
        }
        lappend times $t
        lappend trim $value
        lappend transfer $level
    }
    return [list $times $trim $transfer]
}

# header and logs

test header-1 {vdd from the header's .param line} -body {
    blocks::header_vdd [file join $cases blocks_kit.spice]
} -result 1.8

test header-2 {a header without vdd fails} -body {
    blocks::header_vdd [file join $cases blocks_cells.spice]
} -returnCodes error -match glob -result {*no .param vdd line*}

test log-1 {printed values, each read once} -body {
    set values [blocks::log_values [case blocks_held.log] held {supply level_vcn input_admittance}]
    list [dict get $values supply] [dict get $values level_vcn] [dict get $values input_admittance]
} -result {1.486352156416e-5 0.9391706437525 2.851986303332e-9}

test log-2 {a value missing from the log fails, naming the run} -body {
    blocks::log_values [case blocks_held_missing.log] held [held_names]
} -returnCodes error -result {run held: no value of input_admittance in its log}

test log-3 {a garbled value fails} -body {
    blocks::log_values [case blocks_held_garbled.log] held [held_names]
} -returnCodes error -match glob -result {run held: output_admittance is not a finite number*}

test log-4 {a value printed twice fails} -body {
    blocks::log_values "a = 1\nb = 2\na = 3\n" twice {a b}
} -returnCodes error -result {run twice: a printed 2 times}

test log-5 {a DC solution through gmin stepping passes} -body {
    blocks::log_problem [case blocks_held.log] 1
} -result {}

test log-6 {the transient fallback fails where a DC solution is needed} -body {
    blocks::log_problem [case blocks_held_fallback.log] 1
} -match glob -result {no DC solution*}

test log-7 {a run outside hsa mode fails} -body {
    blocks::log_problem [case blocks_held_nohsa.log] 0
} -match glob -result {ngspice did not run in hsa mode*}

test log-8 {an aborted transient fails} -body {
    blocks::log_problem [case blocks_tran_aborted.log] 0
} -match glob -result {doAnalyses: TRAN:  Timestep too small*}

# kit devices

test device-1 {a capacitor line: nodes, model and parameters} -body {
    blocks::kit_device "XCinp sum_p inp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=8 m=8" cap
} -result {xcinp sky130_fd_pr__cap_mim_m3_1 {sum_p inp} {w=24.85 l=24.85 mf=8 m=8}}

test device-2 {a resistor line from a netlist, continuation joined} -body {
    blocks::kit_device [blocks::device_line [file join $cases blocks_cells.spice] ripple_filter xr2] res
} -result {xr2 sky130_fd_pr__res_high_po_0p35 {out mid vss} {l=6630 mult=1 m=1}}

test device-3 {a model from another kit fails} -body {
    blocks::kit_device "XC1 mid vss nokit_fd_pr__cap_mim_m3_1 W=25.64 L=25.64 MF=1 m=1" cap
} -returnCodes error -result {xc1 uses nokit_fd_pr__cap_mim_m3_1 where sky130_fd_pr__cap_mim_m3_1 belongs}

test device-4 {a resistor where a capacitor belongs fails} -body {
    blocks::kit_device "XR1 mid ota_out vss sky130_fd_pr__res_high_po_0p35 L=2210" cap
} -returnCodes error -match glob -result {xr1 uses sky130_fd_pr__res_high_po_0p35 where*}

test device-5 {a capacitor without its width fails} -body {
    blocks::kit_device "XC2 out vss sky130_fd_pr__cap_mim_m3_1 L=6.92 m=1" cap
} -returnCodes error -result {xc2: no w= on the sky130_fd_pr__cap_mim_m3_1 line}

test device-6 {a resistor with its body missing fails} -body {
    blocks::kit_device "XR1 mid ota_out sky130_fd_pr__res_high_po_0p35 L=2210" res
} -returnCodes error -result {xr1 has 2 nodes, sky130_fd_pr__res_high_po_0p35 takes 3}

test device-7 {an instance missing from its cell fails} -body {
    blocks::device_line [file join $cases blocks_cells_missing.spice] frontend xcrsnb
} -returnCodes error -match glob -result {*0 lines of xcrsnb in frontend, one expected}

test device-8 {a missing cell fails} -body {
    blocks::device_line [file join $cases blocks_cells.spice] bias xr1
} -returnCodes error -match glob -result {*no subcircuit bias}

test device-9 {the deck holds that line with its nodes on the probe and ground} -body {
    set device [blocks::kit_device "XR1 mid ota_out vss sky130_fd_pr__res_high_po_0p35 L=2210 mult=1 m=1" res]
    set deck [blocks::device_deck $device res h.spice n.spice]
    regexp -line -inline {^xr1 .*$} $deck
} -result {{xr1 a 0 0 sky130_fd_pr__res_high_po_0p35 l=2210 mult=1 m=1}}

test device-10 {instances that disagree fail} -body {
    blocks::agree {xcinp 1e-11 xcinn 1.0001e-11} {xcinp xcinn}
} -returnCodes error -result {xcinn gives 1.0001e-11 where xcinp gives 1e-11}

# these run ngspice on ideal stand-ins for the kit's devices, well under a second

test devices-1 {every device simulated: m multiplies, area and length scale} -body {
    set folder [file join $tmp devices]
    file mkdir $folder
    blocks::spice_init $folder
    set values [blocks::devices $folder [file join $cases blocks_kit.spice] [file join $cases blocks_cells.spice]]
    set checks {}
    foreach {key expected} {
        cin 9.88036e-12 cf 3.042e-14 c_release 2e-15 c0 1.65336e-12 r1 2.21e6 c1 1.3148192e-12
        r2 6.63e6 c2 9.57728e-14 c_s 9.8e-14 c_i 1.8e-12 c_p 6.48e-13 r_release 1.25e9
    } {
        lappend checks $key [near_relative [dict get $values $key] $expected 1e-6]
    }
    set checks
} -result {cin ok cf ok c_release ok c0 ok r1 ok c1 ok r2 ok c2 ok c_s ok c_i ok c_p ok r_release ok}

test devices-2 {a model from another kit fails before any run} -body {
    set folder [file join $tmp nokit]
    file mkdir $folder
    blocks::spice_init $folder
    blocks::devices $folder [file join $cases blocks_kit.spice] [file join $cases blocks_cells_nokit.spice]
} -returnCodes error -result {xc1 uses nokit_fd_pr__cap_mim_m3_1 where sky130_fd_pr__cap_mim_m3_1 belongs}

test devices-3 {input capacitors that differ fail} -body {
    set folder [file join $tmp unequal]
    file mkdir $folder
    blocks::spice_init $folder
    blocks::devices $folder [file join $cases blocks_kit.spice] [file join $cases blocks_cells_unequal.spice]
} -returnCodes error -match glob -result {xcinn gives 9.86*e-12 where xcinp gives 9.88*e-12}

test devices-4 {a run folder without the hsa settings fails, naming the run} -body {
    set folder [file join $tmp plain]
    file mkdir $folder
    blocks::devices $folder [file join $cases blocks_kit.spice] [file join $cases blocks_cells.spice]
} -returnCodes error -match glob -result {run device_xcinp: ngspice did not run in hsa mode*}

# held operating point

test held-1 {c_out and c_par from the admittances at 1 kHz} -body {
    set figures [blocks::held_figures [blocks::log_values [case blocks_held.log] held [held_names]] 1.8 held]
    list [near_relative [dict get $figures c_out] 4.08420e-14 1e-5] [near_relative [dict get $figures c_par] 4.53908e-13 1e-5]
} -result {ok ok}

test held-2 {a bias node at a rail fails} -body {
    blocks::held_figures [blocks::log_values [case blocks_held_railed.log] held [held_names]] 1.8 held
} -returnCodes error -result {run held: vcn sits at 1.78 V, at a rail}

test held-3 {a clock generator out of phase 1 fails} -body {
    set values [blocks::log_values [case blocks_held.log] held [held_names]]
    dict set values level_p1 0.2
    blocks::held_figures $values 1.8 held
} -returnCodes error -result {run held: the clock generator is not held in phase 1}

test held-4 {a negative admittance fails} -body {
    set values [blocks::log_values [case blocks_held.log] held [held_names]]
    dict set values output_admittance -2.5e-10
    blocks::held_figures $values 1.8 held
} -returnCodes error -match glob -result {run held: c_out must be positive*}

# pseudo-resistor

test pseudo-1 {10 mV over the current of the step up} -body {
    lassign [blocks::pseudo_figures {rest 2.3e-14 up 2.672e-14 down 1.929e-14} pseudo] r notes
    list [near_relative $r 2.688172e12 1e-6] $notes
} -result {ok {}}

test pseudo-2 {a current below the resolution is returned with a note} -body {
    lassign [blocks::pseudo_figures {rest 2.3e-14 up 2.35e-14 down 2.25e-14} pseudo] r notes
    list [near_relative $r 2e13 1e-6] [llength $notes] [string match {r_pseudo: 5e-16 A through it*} [lindex $notes 0]]
} -result {ok 1 1}

test pseudo-3 {steps up and down that disagree leave a note} -body {
    lassign [blocks::pseudo_figures {rest 2.3e-14 up 2.7e-14 down 2.1e-14} pseudo] r notes
    string match {*not resolved to 10 %} [lindex $notes 0]
} -result 1

test pseudo-4 {a current that falls with the step up fails} -body {
    blocks::pseudo_figures {rest 2.3e-14 up 1.9e-14 down 2.7e-14} pseudo
} -returnCodes error -match glob -result {run pseudo: the current of the step up must be positive*}

test pseudo-5 {the frontend's own capacitance at sum_p, cin and cf taken off} -body {
    set admittance [expr {2.0*acos(-1.0)*1e3*(1e-11 + 3.28e-14 + 2.5e-14)}]
    near_relative [blocks::frontend_capacitance [dict create frontend_admittance $admittance] 1e-11 3.28e-14] 2.5e-14 1e-6
} -result ok

# core with the clock running

test core-1 {r_sc and gm from a written series, interpolated between its points} -body {
    set table [blocks::series $cases blocks_core {charge_across charge_out level_trim_p level_trim_n}]
    set figures [blocks::core_figures [blocks::core_charges $table core] core]
    lassign [blocks::core_trim_levels $table core] trim_p trim_n
    list [near_relative [dict get $figures r_sc] 4.3e6 1e-8] [near_relative [dict get $figures gm] 110e-6 1e-8] \
        [near_relative $trim_p 0.2873 1e-12] [near_relative $trim_n 0.2878 1e-12]
} -result {ok ok ok ok}

test core-4 {a series without its column fails, naming the run} -body {
    blocks::series $cases blocks_core {charge_across q_out}
} -returnCodes error -match glob -result {run blocks_core: no column q_out in *blocks_core.dat}

test core-5 {a read past the end of the series fails} -body {
    set table [blocks::series $cases blocks_core charge_out]
    blocks::reads $table charge_out {late} {170e-6} core
} -returnCodes error -match glob -result {run core: 170e-6 s lies outside the data, 0.0 to 0.000162 s}

test core-6 {a missing series fails} -body {
    blocks::series $cases blocks_none charge_out
} -returnCodes error -match glob -result {run blocks_none: *no such file}

test core-2 {known r_sc and gm over an offset current} -body {
    set charges [dict merge \
        [charges {across_a across_b across_c across_d} [expr {3e-9 + 1e-3/4.3e6}] [expr {3e-9 - 1e-3/4.3e6}]] \
        [charges {out_a out_b out_c out_d} [expr {-2e-9 + 110e-6*1e-3}] [expr {-2e-9 - 110e-6*1e-3}]]]
    set figures [blocks::core_figures $charges core]
    list [near_relative [dict get $figures r_sc] 4.3e6 1e-9] [near_relative [dict get $figures gm] 110e-6 1e-9]
} -result {ok ok}

test core-3 {summing-node currents of the wrong sign fail} -body {
    set charges [dict merge \
        [charges {across_a across_b across_c across_d} [expr {-1e-3/4.3e6}] [expr {1e-3/4.3e6}]] \
        [charges {out_a out_b out_c out_d} 110e-9 -110e-9]]
    blocks::core_figures $charges core
} -returnCodes error -match glob -result {run core: r_sc must be positive*}

test trim-1 {trim gain over the four-step swing, sign kept} -body {
    set gain [blocks::trim_gain [charges {out_a out_b out_c out_d} [expr {5e-10 - 0.998*20e-9}] [expr {5e-10 + 0.998*20e-9}]] trim]
    near_relative $gain -0.998 1e-9
} -result ok

# output conductance

test grun-1 {a core that pulls ota_out back gives a positive g_run} -body {
    set g [blocks::output_conductance [charges {low_a low_b high_a high_b} -6.513e-9 [expr {-6.513e-9 - 2.2e-9*50e-3}]] grun]
    near_relative $g 2.2e-9 1e-9
} -result ok

test grun-2 {a core that pushes ota_out away fails} -body {
    blocks::output_conductance [charges {low_a low_b high_a high_b} -6.513e-9 [expr {-6.513e-9 + 2.2e-9*50e-3}]] grun
} -returnCodes error -match glob -result {run grun: g_run must be positive*}

test grun-3 {reads on whole periods at mid-phase, ending each half, the switch on a clock edge} -body {
    set checks {}
    foreach t [blocks::grun_reads 337.5e-6] {
        set phase [expr {fmod($t, 5e-6)/5e-6}]
        lappend checks [expr {abs($phase - 0.25) < 1e-9 || abs($phase - 0.75) < 1e-9}]
    }
    lappend checks [lmap t [blocks::grun_reads 337.5e-6] {format %.6g [expr {$t*1e6}]}]
    set deck [blocks::grun_deck h.spice n.spice 337.5e-6 grun]
    lappend checks [regexp -line {^vout ota_out 0 pwl\(0 0.875 0.0003375 0.875 0.000337505 0.925\)$} $deck]
    lappend checks [regexp -line {^\.tran 10n 0.000675$} $deck]
} -result {1 1 1 1 {286.25 336.25 623.75 673.75} 1 1}

# servo transfers

test servo-1 {transfers found every fourth period} -body {
    lassign [servo_series 8.7e-11 1.6e-10] times trim transfer
    blocks::transfer_periods $times $transfer 5e-6 0.9
} -result {10 14 18 22 26 30 34 38 42 46}

test servo-2 {change per transfer, the first left out, the last without a reading after it} -body {
    lassign [servo_series 8.7e-11 1.6e-10] times trim transfer
    lassign [blocks::transfer_changes $times $trim $transfer 5e-6 0.9] periods changes
    list [llength $changes] [lsort -unique [lmap change $changes {near_relative $change 8.7e-11 1e-9}]]
} -result {8 ok}

test servo-3 {gain per volt from the two runs, and what the transfers inject} -body {
    set gain 2.8e-8
    set common 5.9e-11
    lassign [servo_series [expr {$common + $gain*1e-3}] 1.6e-10] times trim transfer
    set plus [blocks::transfer_changes $times $trim $transfer 5e-6 0.9]
    lassign [servo_series [expr {$common - $gain*1e-3}] -1.6e-10] times trim transfer
    set minus [blocks::transfer_changes $times $trim $transfer 5e-6 0.9]
    set result [blocks::transfer_gain $plus $minus 1e-3]
    list [near_relative [dict get $result k_transfer_ab] 2.8e-8 1e-9] [near_relative [dict get $result injection] [expr {$common/$gain}] 1e-9]
} -result {ok ok}

test servo-4 {a trim that falls with the error keeps its sign} -body {
    lassign [servo_series 3e-11 0] times trim transfer
    set plus [blocks::transfer_changes $times $trim $transfer 5e-6 0.9]
    lassign [servo_series 8e-11 0] times trim transfer
    set minus [blocks::transfer_changes $times $trim $transfer 5e-6 0.9]
    near_relative [dict get [blocks::transfer_gain $plus $minus 1e-3] k_transfer_ab] -2.5e-8 1e-9
} -result ok

test servo-5 {unevenly spaced transfers fail} -body {
    lassign [servo_series 8.7e-11 0 {10 14 18 23 27 31 35 39 43}] times trim transfer
    blocks::transfer_changes $times $trim $transfer 5e-6 0.9
} -returnCodes error -match glob -result {transfers in periods 10 14 18 23 * are not evenly spaced}

test servo-6 {fewer than six whole transfers fail} -body {
    lassign [servo_series 8.7e-11 0 {10 14 18 22 26 30}] times trim transfer
    set run [blocks::transfer_changes $times $trim $transfer 5e-6 0.9]
    blocks::transfer_gain $run $run 1e-3
} -returnCodes error -result {5 whole transfers, 6 needed}

test servo-7 {runs that transfer in different periods fail} -body {
    lassign [servo_series 8.7e-11 0] times trim transfer
    set plus [blocks::transfer_changes $times $trim $transfer 5e-6 0.9]
    lassign [servo_series 3e-11 0 {11 15 19 23 27 31 35 39 43 47}] times trim transfer
    set minus [blocks::transfer_changes $times $trim $transfer 5e-6 0.9]
    blocks::transfer_gain $plus $minus 1e-3
} -returnCodes error -result {the two runs transfer in different periods}

test servo-8 {transfers that do not repeat fail} -body {
    lassign [servo_series 8.7e-11 0] times trim transfer
    set plus [blocks::transfer_changes $times $trim $transfer 5e-6 0.9]
    lassign [servo_series 3e-11 0] times trim transfer
    set minus [blocks::transfer_changes $times $trim $transfer 5e-6 0.9]
    lset plus 1 3 1.5e-10
    blocks::transfer_gain $plus $minus 1e-3
} -returnCodes error -match glob -result {transfers are not steady*}

test servo-9 {no transfer at all fails} -body {
    lassign [servo_series 8.7e-11 0] times trim transfer
    blocks::transfer_changes $times $trim [lrepeat [llength $times] 0.0] 5e-6 0.9
} -returnCodes error -result {0 transfers}

file delete -force $tmp
cleanupTests
