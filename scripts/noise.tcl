source [file join [file dirname [info script]] measure.tcl]

measure::command "noise.tcl NOISEFILE GAINFILE FCLK FMIN FMAX KMAX CIN CG FOLDPATTERN ?TEMP? ?ITOT?" 9 11 {
    lassign $argv noise_path gain_path fclk fmin fmax kmax cin cg pattern celsius itot
    set fclk [measure::positive $fclk FCLK]
    set fmin [measure::positive $fmin FMIN]
    set fmax [measure::positive $fmax FMAX]
    if {$fmin >= $fmax} {
        error "FMIN $fmin Hz is not below FMAX $fmax Hz"
    }
    if {![string is integer -strict $kmax] || $kmax < 1} {
        error "KMAX must be a positive integer, got $kmax"
    }
    set cin [measure::positive $cin CIN]
    set cg [measure::positive $cg CG]
    if {[catch {regexp -- $pattern ""} problem]} {
        error "FOLDPATTERN: $problem"
    }
    set kelvin [expr {($celsius eq "" ? 27.0 : [measure::number $celsius TEMP]) + 273.15}]
    if {$kelvin <= 0.0} {
        error "TEMP is below absolute zero: $celsius"
    }

    # contributions
    set table [measure::read_table $noise_path]
    set names [dict keys $table]
    set freqs [dict get $table [lindex $names 0]]
    set candidates {}
    foreach name [lrange $names 1 end] {
        if {[regexp {^onoise[._]} $name] && $name ne "onoise_spectrum" && ![string match onoise_total* $name]} {
            lappend candidates $name
        }
    }

    # ngspice writes each device, then its parts under the device name plus a dot or an underscore
    set devices {}
    foreach name $candidates {
        set part 0
        foreach other $candidates {
            if {$other ne $name && ([string first $other. $name] == 0 || [string first $other\_ $name] == 0)} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices $name
        }
    }
    if {[llength $devices] == 0} {
        error "$noise_path: no per-device onoise columns among $names"
    }

    # the device columns must add up to the total where ngspice wrote one
    if {[dict exists $table onoise_spectrum]} {
        set row 0
        foreach total [dict get $table onoise_spectrum] {
            set sum 0.0
            foreach name $devices {
                set sum [expr {$sum + [lindex [dict get $table $name] $row]**2}]
            }
            if {abs($sum - $total**2) > 1e-3*$total**2} {
                error "$noise_path: device columns give [expr {sqrt($sum)}] V/rtHz at [lindex $freqs $row] Hz where onoise_spectrum is $total"
            }
            incr row
        }
    }

    set folded {}
    foreach name $devices {
        if {[regexp -- $pattern $name]} {
            lappend folded $name
        }
    }
    if {[llength $folded] == 0} {
        error "FOLDPATTERN $pattern matches none of $devices"
    }

    # input-referred densities
    lassign [measure::columns $gain_path 2] gain_freqs gains
    measure::check_psd $gain_freqs $gains "$gain_path gain"
    set squared {}
    foreach f $freqs {
        set gain [measure::loglog_at $gain_freqs $gains $f]
        if {$gain <= 0.0} {
            error "$gain_path: gain is zero at $f Hz"
        }
        lappend squared [expr {$gain*$gain}]
    }

    set decades [expr {log10($fmax/$fmin)}]
    set count [expr {max(2, int(ceil(100*$decades)))}]
    set band {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend band [expr {$fmin*10.0**($decades*$i/$count)}]
    }
    lset band end $fmax

    set held [lrepeat [llength $band] 0.0]
    foreach name $devices {
        set psd {}
        foreach v [dict get $table $name] g2 $squared {
            lappend psd [expr {$v*$v/$g2}]
        }
        if {$name in $folded} {
            set density [measure::fold_noise $freqs $psd $fclk $band $kmax]
        } else {
            set density {}
            foreach f $band {
                lappend density [measure::loglog_at $freqs $psd $f]
            }
        }
        set sum {}
        foreach a $held b $density {
            lappend sum [expr {$a + $b}]
        }
        set held $sum
    }
    set held_rms [measure::integrate_psd $band $held $fmin $fmax]

    # charge noise of the switched gate capacitance, S_v = 4 S_i/(2 pi f Cin)^2
    set kt [expr {$measure::boltzmann*$kelvin}]
    set current_psd [expr {8.0*$kt*$fclk*$cg}]
    set cg_rms [expr {sqrt(4.0*$current_psd/(2.0*$measure::pi*$cin)**2*(1.0/$fmin - 1.0/$fmax))}]
    set total_rms [expr {hypot($held_rms, $cg_rms)}]

    set figures [list \
        cg_ff [expr {$cg*1e15}] \
        noise_held_uvrms [expr {$held_rms*1e6}] \
        noise_cg_uvrms [expr {$cg_rms*1e6}] \
        noise_uvrms [expr {$total_rms*1e6}]]
    if {$itot ne ""} {
        set itot [measure::positive $itot ITOT]
        set thermal_voltage [expr {$kt/$measure::charge}]
        lappend figures nef [expr {$total_rms*sqrt(2.0*$itot/($measure::pi*$thermal_voltage*4.0*$kt*($fmax - $fmin)))}]
    }
    return $figures
}
