package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts measure.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $tmp

set pi [expr {acos(-1.0)}]
set kb 1.380649e-23
set q 1.602176634e-19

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

proc uneven_times {stop smallest largest seed} {
    expr {srand($seed)}
    set times {0.0}
    set t 0.0
    while {$t < $stop} {
        set t [expr {$t + $smallest + ($largest - $smallest)*rand()}]
        lappend times [expr {min($t, $stop)}]
    }
    return $times
}

proc log_grid {start stop per_decade} {
    set count [expr {int(round(log10($stop/$start)*$per_decade))}]
    set grid {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend grid [expr {$start*10.0**(double($i)/$per_decade)}]
    }
    return $grid
}

proc write_data {name names columns} {
    set path [file join $::tmp $name]
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    set rows [llength [lindex $columns 0]]
    for {set i 0} {$i < $rows} {incr i} {
        puts $channel " [join [lmap column $columns {format %.8e [lindex $column $i]}] {  }] "
    }
    close $channel
    return $path
}

proc run {script args} {
    set errors [file join $::tmp stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::root scripts $script] {*}$args 2> $errors} output options]
    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] kind pid value
        set status [expr {$kind eq "CHILDSTATUS" ? $value : -1}]
    }
    set channel [open $errors]
    set message [read $channel]
    close $channel
    return [list $status $output $message]
}

# figures of a successful run, as a dict
proc figures {script args} {
    lassign [run $script {*}$args] status output message
    if {$status != 0} {
        return -code error "$script exited $status: $message"
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([a-z0-9_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$} $line -> name value]} {
            return -code error "$script printed \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# exit status 1, a message on stderr and no figure on stdout
proc fails {script args} {
    lassign [run $script {*}$args] status output message
    set printed [regexp -line {^[a-z0-9_]+ = } $output]
    if {$status == 1 && [string trim $message] ne "" && !$printed} {
        return failed
    }
    return "status $status, stderr \"[string trim $message]\", stdout \"[string trim $output]\""
}

# read_table and column

test read-1 {reads the wrdata layout by column name} -body {
    set table [measure::read_table [file join $cases wrdata_example.dat]]
    list [dict keys $table] [lmap value [dict get $table v(in)] {expr {$value == 0.0 || $value == 3.14159265e-05}}] [expr {[lindex [dict get $table time] 1] == 5e-9}]
} -result {{time v(in) v(out)} {1 1} 1}

test read-2 {missing file fails} -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*no such file*}

test read-3 {empty file fails} -body {
    measure::read_table [file join $cases empty.dat]
} -returnCodes error -match glob -result {*empty file*}

test read-4 {header without rows fails} -body {
    measure::read_table [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*0 data rows*}

test read-5 {a single row fails} -body {
    measure::read_table [file join $cases one_row.dat]
} -returnCodes error -match glob -result {*1 data rows*}

test read-6 {a row of the wrong width fails} -body {
    measure::read_table [file join $cases wrong_width.dat]
} -returnCodes error -match glob -result {*line 3: 2 fields where the header names 3*}

test read-7 {nan fails} -body {
    measure::read_table [file join $cases nan.dat]
} -returnCodes error -match glob -result {*bad number "nan"*}

test read-8 {infinity fails} -body {
    measure::read_table [file join $cases inf.dat]
} -returnCodes error -match glob -result {*bad number "-inf"*}

test read-9 {a garbled number fails} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*bad number "9.0000#000e-01"*}

test read-10 {a file without column names fails} -body {
    measure::read_table [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*where column names belong*}

test read-11 {one name over two different columns fails} -body {
    measure::read_table [file join $cases clashing_names.dat]
} -returnCodes error -match glob -result {*v(out) appears twice*}

test read-12 {the scale that wrdata repeats is kept once} -body {
    set table [measure::read_table [file join $cases noise_ngspice.dat]]
    list [lindex [dict keys $table] 0] [lindex [dict keys $table] 1] [llength [dict get $table frequency]]
} -result {frequency inoise_spectrum 61}

test column-1 {column returns the named column} -body {
    measure::column [file join $cases wrdata_example.dat] v(out)
} -result {0.0 1.57078847e-10}

test column-2 {an absent column fails} -body {
    measure::column [file join $cases wrdata_example.dat] v(sum_p)
} -returnCodes error -match glob -result {*no column v(sum_p)*}

test columns-1 {too few columns by position fails} -body {
    measure::columns [file join $cases two_columns.dat] 5
} -returnCodes error -match glob -result {*2 columns*5 needed*}

# sine_fit

set times [uneven_times 3e-3 0.2e-6 1.0e-6 11]
set omega [expr {2.0*$pi*1e3}]

test sine-1 {amplitude, phase and offset of a known sine on uneven steps} -body {
    set values [lmap t $times {expr {0.3 + 1.7*sin($omega*$t + 0.6)}}]
    set fit [measure::sine_fit $times $values 1e3 1e-3 3e-3]
    list [near [dict get $fit amplitude] 1.7 1e-9] [near [dict get $fit phase] 0.6 1e-9] [near [dict get $fit offset] 0.3 1e-9]
} -result {ok ok ok}

test sine-2 {an inverted sine has phase pi} -body {
    set values [lmap t $times {expr {-0.2*sin($omega*$t)}}]
    set fit [measure::sine_fit $times $values 1e3 1e-3 3e-3]
    list [near [dict get $fit amplitude] 0.2 1e-9] [near [expr {cos([dict get $fit phase])}] -1.0 1e-9]
} -result {ok ok}

test sine-3 {a cosine has phase pi/2, so sine and cosine are not swapped} -body {
    set values [lmap t $times {expr {cos($omega*$t)}}]
    set fit [measure::sine_fit $times $values 1e3 1e-3 3e-3]
    near [dict get $fit phase] [expr {$pi/2}] 1e-6
} -result ok

test sine-4 {only the window counts} -body {
    set values [lmap t $times {expr {$t < 1e-3 ? 5.0 + 2.0*sin($omega*$t) : sin($omega*$t)}}]
    set fit [measure::sine_fit $times $values 1e3 1e-3 3e-3]
    list [near [dict get $fit amplitude] 1.0 1e-9] [near [dict get $fit offset] 0.0 1e-9]
} -result {ok ok}

test sine-5 {a window of a fraction of a period fails} -body {
    measure::sine_fit $times [lmap t $times {expr {sin($omega*$t)}}] 1e3 1e-3 2.5e-3
} -returnCodes error -match glob -result {*not a whole number*}

test sine-6 {a window beyond the data fails} -body {
    measure::sine_fit $times [lmap t $times {expr {sin($omega*$t)}}] 1e3 1e-3 4e-3
} -returnCodes error -match glob -result {*outside the data*}

test sine-7 {time running backwards fails} -body {
    measure::sine_fit {0 1e-3 0.5e-3 2e-3} {0 1 0 1} 1e3 0 1e-3
} -returnCodes error -match glob -result {*backwards*}

test sine-8 {series of unequal length fail} -body {
    measure::sine_fit {0 1e-3 2e-3} {0 1} 1e3 0 1e-3
} -returnCodes error -match glob -result {*lengths differ*}

test sine-9 {a linear and quadratic drift is removed with trend 2 and its slope has its sign} -body {
    set values [lmap t $times {expr {0.9 - 300.0*($t - 2e-3) + 4e4*($t - 2e-3)**2 + 0.1*sin($omega*$t + 0.3)}}]
    set fit [measure::sine_fit $times $values 1e3 1e-3 3e-3 2]
    list [near [dict get $fit amplitude] 0.1 1e-9] [near [dict get $fit slope] -300.0 1e-9] [near [dict get $fit offset] 0.9 1e-9]
} -result {ok ok ok}

test sine-10 {the same drift spoils the plain fit, so the trend term matters} -body {
    set values [lmap t $times {expr {0.9 - 300.0*($t - 2e-3) + 0.1*sin($omega*$t + 0.3)}}]
    set fit [measure::sine_fit $times $values 1e3 1e-3 3e-3]
    expr {abs([dict get $fit amplitude] - 0.1) > 0.01}
} -result 1

test sine-11 {a trend order above 2 fails} -body {
    measure::sine_fit $times [lmap t $times {expr {sin($omega*$t)}}] 1e3 1e-3 3e-3 3
} -returnCodes error -match glob -result {*polynomial order*}

test tones-1 {several tones and a drift are separated in one fit} -body {
    set values [lmap t $times {expr {0.2 + 50.0*$t + 0.5*sin($omega*$t) + 0.25*cos(4.0*$omega*$t) + 0.1*sin(7.0*$omega*$t - 1.0)}}]
    set fits [measure::tones_fit $times $values {1e3 4e3 7e3} 1e-3 3e-3 1]
    lmap fit $fits expected {0.5 0.25 0.1} {near [dict get $fit amplitude] $expected 1e-9}
} -result {ok ok ok}

test tones-2 {a repeated frequency fails} -body {
    measure::tones_fit $times [lmap t $times {expr {sin($omega*$t)}}] {1e3 1e3} 1e-3 3e-3
} -returnCodes error -match glob -result {*distinct*}

# mean

test mean-1 {time-weighted over uneven steps} -body {
    set times {}
    for {set i 0} {$i < 1000} {incr i} {
        lappend times [expr {$i*1e-6}]
    }
    for {set i 0} {$i <= 10} {incr i} {
        lappend times [expr {1e-3 + $i*100e-6}]
    }
    near [measure::mean $times [lmap t $times {expr {$t/1e-3}}] 0.0 2e-3] 1.0 1e-12
} -result ok

test mean-2 {samples outside the window do not count} -body {
    set times {0.0 1.0 2.0 3.0 4.0 5.0}
    near [measure::mean $times {9.0 9.0 1.0 1.0 3.0 3.0} 2.0 4.0] 1.5 1e-12
} -result ok

# thd

set times [uneven_times 1.5e-3 0.1e-6 1.0e-6 12]
set omega [expr {2.0*$pi*2e3}]

test thd-1 {a pure sine on uneven steps is below -90 dB} -body {
    set values [lmap t $times {expr {0.9 + 0.3*sin($omega*$t + 0.4)}}]
    set thd [measure::thd $times $values 2e3 0.5e-3 1.5e-3 9]
    expr {$thd < -90.0 ? "ok" : $thd}
} -result ok

test thd-2 {a 1 % third harmonic gives -40 dB} -body {
    set values [lmap t $times {expr {0.9 + sin($omega*$t) + 0.01*sin(3.0*$omega*$t + 1.0)}}]
    near [measure::thd $times $values 2e3 0.5e-3 1.5e-3 9] -40.0 0.1
} -result ok

test thd-3 {second and fifth harmonics add in power} -body {
    set values [lmap t $times {expr {sin($omega*$t) + 0.01*cos(2.0*$omega*$t) - 0.005*sin(5.0*$omega*$t)}}]
    near [measure::thd $times $values 2e3 0.5e-3 1.5e-3 9] [expr {10.0*log10(1e-4 + 2.5e-5)}] 0.02
} -result ok

test thd-4 {the last harmonic counted is the one asked for} -body {
    set values [lmap t $times {expr {sin($omega*$t) + 0.01*sin(9.0*$omega*$t)}}]
    set with [measure::thd $times $values 2e3 0.5e-3 1.5e-3 9]
    set without [measure::thd $times $values 2e3 0.5e-3 1.5e-3 8]
    list [near $with -40.0 0.1] [expr {$without < -90.0 ? "ok" : $without}]
} -result {ok ok}

test thd-5 {harmonics near half the sample rate fail} -body {
    set coarse [uneven_times 1.5e-3 5e-6 10e-6 13]
    measure::thd $coarse [lmap t $coarse {expr {sin($omega*$t)}}] 2e3 0.5e-3 1.5e-3 9
} -returnCodes error -match glob -result {*not well below half the sample rate*}

test thd-6 {no fundamental fails} -body {
    measure::thd $times [lmap t $times {expr {0.9}}] 2e3 0.5e-3 1.5e-3 9
} -returnCodes error -match glob -result {*no fundamental*}

test thd-7 {fewer than two harmonics fails} -body {
    measure::thd $times [lmap t $times {expr {sin($omega*$t)}}] 2e3 0.5e-3 1.5e-3 1
} -returnCodes error -match glob -result {*at least 2*}

# detrend

set times [uneven_times 1e-3 0.05e-6 0.5e-6 14]
set omega [expr {2.0*$pi*200e3}]

test detrend-1 {slope and ripple of a ramp with an even ripple} -body {
    set middle 0.6e-3
    set values [lmap t $times {expr {0.9 + 3.0*$t + 2e-4*cos($omega*($t - $middle))}}]
    set line [measure::detrend $times $values 0.2e-3 1.0e-3]
    list [near_relative [dict get $line slope] 3.0 1e-3] [near_relative [dict get $line peak_to_peak] 4e-4 5e-3]
} -result {ok ok}

test detrend-2 {a falling ramp keeps its sign and the window excludes a step} -body {
    set middle 0.6e-3
    set values [lmap t $times {expr {($t < 0.15e-3 ? 0.5 : 0.0) + 0.9 - 1.5*$t + 1e-4*cos($omega*($t - $middle))}}]
    set line [measure::detrend $times $values 0.2e-3 1.0e-3]
    list [near_relative [dict get $line slope] -1.5 1e-3] [near_relative [dict get $line peak_to_peak] 2e-4 5e-3]
} -result {ok ok}

test detrend-3 {an empty window fails} -body {
    measure::detrend $times [lmap t $times {expr {$t}}] 0.5e-3 0.5e-3
} -returnCodes error -match glob -result {*not before its end*}

# fold_noise

set freqs [log_grid 0.1 1e8 20]
set fclk 2e5

proc folded_sum {spectrum f kmax} {
    set pi [expr {acos(-1.0)}]
    set sum 0.0
    set tail 1.0
    for {set k 1} {$k <= $kmax} {incr k 2} {
        set sum [expr {$sum + 4.0/($k*$k*$pi*$pi)*([apply $spectrum [expr {$k*$::fclk - $f}]] + [apply $spectrum [expr {$k*$::fclk + $f}]])}]
        set tail [expr {$tail - 8.0/($k*$k*$pi*$pi)}]
    }
    return [expr {$sum + $tail*[apply $spectrum [expr {$kmax*$::fclk}]]}]
}

test fold-1 {a white spectrum comes out unchanged} -body {
    set psd [lmap f $freqs {expr {1e-16}}]
    set result {}
    foreach kmax {1 7 15} {
        foreach value [measure::fold_noise $freqs $psd $fclk {1.0 100.0 1e4} $kmax] {
            lappend result [near_relative $value 1e-16 1e-12]
        }
    }
    lsort -unique $result
} -result ok

test fold-2 {both sidebands: a spectrum rising with f} -body {
    set psd [lmap f $freqs {expr {1e-20*$f}}]
    set value [lindex [measure::fold_noise $freqs $psd $fclk {1e4} 7] 0]
    set both 0.0
    set one_side 0.0
    set tail 1.0
    foreach k {1 3 5 7} {
        set weight [expr {4.0/($k*$k*$pi*$pi)}]
        set both [expr {$both + $weight*2.0*1e-20*$k*$fclk}]
        set one_side [expr {$one_side + $weight*1e-20*($k*$fclk + 1e4)}]
        set tail [expr {$tail - 2.0*$weight}]
    }
    set both [expr {$both + $tail*1e-20*7*$fclk}]
    set one_side [expr {$one_side + $tail*1e-20*7*$fclk}]
    list [near_relative $value $both 1e-9] [expr {abs($value - $one_side) > 0.1*$value}]
} -result {ok 1}

test fold-3 {a 1/f spectrum folds to the sum over odd harmonics} -body {
    set psd [lmap f $freqs {expr {1e-12/$f}}]
    set values [measure::fold_noise $freqs $psd $fclk {10.0 5e3} 9]
    list [near_relative [lindex $values 0] [folded_sum {f {expr {1e-12/$f}}} 10.0 9] 1e-9] \
        [near_relative [lindex $values 1] [folded_sum {f {expr {1e-12/$f}}} 5e3 9] 1e-9] \
        [near_relative [lindex $values 0] [expr {1e-12*(1.0/$fclk)*2.0*4.0/($pi*$pi)*1.05}] 0.05]
} -result {ok ok ok}

test fold-4 {an even highest harmonic stops at the odd one below} -body {
    set psd [lmap f $freqs {expr {1e-12/$f + 1e-17}}]
    expr {[measure::fold_noise $freqs $psd $fclk {100.0} 4] == [measure::fold_noise $freqs $psd $fclk {100.0} 3]}
} -result 1

test fold-5 {a spectrum that stops short of the last harmonic fails} -body {
    set short [log_grid 0.1 1e6 20]
    measure::fold_noise $short [lmap f $short {expr {1e-16}}] $fclk {100.0} 7
} -returnCodes error -match glob -result {*outside the data*}

test fold-6 {a band frequency above the clock fails} -body {
    measure::fold_noise $freqs [lmap f $freqs {expr {1e-16}}] $fclk {3e5} 3
} -returnCodes error -match glob -result {*not between 0 and the clock*}

test fold-7 {a negative density fails} -body {
    measure::fold_noise $freqs [lreplace [lmap f $freqs {expr {1e-16}}] 5 5 -1e-16] $fclk {100.0} 3
} -returnCodes error -match glob -result {*negative density*}

# integrate_psd

test integrate-1 {1/f gives its logarithm} -body {
    set freqs [log_grid 0.1 1e6 10]
    set rms [measure::integrate_psd $freqs [lmap f $freqs {expr {4e-14/$f}}] 1.0 1e4]
    near_relative $rms [expr {sqrt(4e-14*log(1e4))}] 1e-9
} -result ok

test integrate-2 {limits between grid points} -body {
    set freqs [log_grid 0.1 1e6 10]
    set rms [measure::integrate_psd $freqs [lmap f $freqs {expr {4e-14/$f}}] 3.0 3000.0]
    near_relative $rms [expr {sqrt(4e-14*log(1e3))}] 1e-9
} -result ok

test integrate-3 {white noise gives the rms, not the power} -body {
    set freqs [log_grid 0.1 1e6 10]
    set rms [measure::integrate_psd $freqs [lmap f $freqs {expr {4e-18}}] 1.0 10001.0]
    near_relative $rms 2e-7 1e-9
} -result ok

test integrate-4 {a flicker corner on a coarse grid within 0.5 %} -body {
    set freqs [log_grid 0.1 1e6 10]
    set rms [measure::integrate_psd $freqs [lmap f $freqs {expr {1e-16*(1.0 + 300.0/$f)}}] 1.0 1e4]
    near_relative $rms [expr {sqrt(1e-16*(1e4 - 1.0 + 300.0*log(1e4)))}] 5e-3
} -result ok

test integrate-5 {1/f squared gives the charge-noise shape} -body {
    set freqs [log_grid 0.1 1e6 10]
    set rms [measure::integrate_psd $freqs [lmap f $freqs {expr {2.7e-6/($f*$f)}}] 1.0 1e4]
    near_relative $rms [expr {sqrt(2.7e-6*(1.0 - 1e-4))}] 1e-9
} -result ok

test integrate-6 {a lower limit below the data fails} -body {
    set freqs [log_grid 1.0 1e6 10]
    measure::integrate_psd $freqs [lmap f $freqs {expr {1e-16}}] 0.5 1e4
} -returnCodes error -match glob -result {*outside the data*}

test integrate-7 {limits in the wrong order fail} -body {
    set freqs [log_grid 1.0 1e6 10]
    measure::integrate_psd $freqs [lmap f $freqs {expr {1e-16}}] 1e4 10.0
} -returnCodes error -match glob -result {*is empty*}

# crossing

test crossing-1 {interpolated in log frequency} -body {
    set freqs [log_grid 1.0 1e6 10]
    near_relative [measure::crossing $freqs [lmap f $freqs {expr {-20.0*log10($f/1234.5)}}] 0.0] 1234.5 1e-9
} -result ok

test crossing-2 {the first fall is taken} -body {
    near_relative [measure::crossing {1.0 10.0 100.0 1e3 1e4 1e5} {2.0 0.5 2.0 2.0 0.5 0.5} 1.0] [expr {10.0**(2.0/3.0)}] 1e-12
} -result ok

test crossing-3 {a rise is no fall} -body {
    measure::crossing {1.0 10.0 100.0} {0.0 1.0 2.0} 0.5
} -returnCodes error -match glob -result {*never fall through*}

test crossing-4 {never reaching the level fails} -body {
    measure::crossing {1.0 10.0 100.0} {3.0 2.0 1.5} 1.0
} -returnCodes error -match glob -result {*never fall through*}

# phase_margin

proc loop_gain {freqs gain poles} {
    set re {}
    set im {}
    foreach f $freqs {
        set x $gain
        set y 0.0
        foreach pole $poles {
            set a [expr {1.0/(1.0 + ($f/$pole)**2)}]
            set b [expr {-$a*$f/$pole}]
            lassign [list [expr {$x*$a - $y*$b}] [expr {$x*$b + $y*$a}]] x y
        }
        lappend re $x
        lappend im $y
    }
    return [list $re $im]
}

# unity gain and margin of gain/prod(1 + j f/p), by bisection on the closed form
proc exact_margin {gain poles} {
    set low 1e-3
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low*$high)}]
        set size $gain
        foreach pole $poles {
            set size [expr {$size/hypot(1.0, $middle/$pole)}]
        }
        if {$size > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($middle/$pole)*180.0/acos(-1.0)}]
    }
    return [list $middle $margin]
}

test margin-1 {two poles, known margin and crossover} -body {
    set freqs [log_grid 1.0 1e9 50]
    lassign [loop_gain $freqs 1e4 {10.0 2e5}] re im
    lassign [exact_margin 1e4 {10.0 2e5}] ugf pm
    set result [measure::phase_margin $freqs $re $im]
    list [near_relative [dict get $result ugf_hz] $ugf 2e-3] [near [dict get $result pm_deg] $pm 0.05] [expr {$pm > 50 && $pm < 80}]
} -result {ok ok 1}

test margin-2 {phase unwrapped past -180 gives a negative margin} -body {
    set freqs [log_grid 1.0 1e9 50]
    lassign [loop_gain $freqs 1e4 {10.0 3e4 3e4 3e4}] re im
    lassign [exact_margin 1e4 {10.0 3e4 3e4 3e4}] ugf pm
    set result [measure::phase_margin $freqs $re $im]
    list [near_relative [dict get $result ugf_hz] $ugf 2e-3] [near [dict get $result pm_deg] $pm 0.1] [expr {$pm < -20}]
} -result {ok ok 1}

test margin-3 {positive feedback sign fails} -body {
    set freqs [log_grid 1.0 1e9 20]
    lassign [loop_gain $freqs 1e4 {10.0 2e5}] re im
    measure::phase_margin $freqs [lmap x $re {expr {-$x}}] [lmap y $im {expr {-$y}}]
} -returnCodes error -match glob -result {*real and positive at low frequency*}

test margin-4 {a flipped imaginary part fails} -body {
    set freqs [log_grid 1.0 1e9 20]
    lassign [loop_gain $freqs 1e4 {10.0 2e5}] re im
    measure::phase_margin $freqs $re [lmap y $im {expr {-$y}}]
} -returnCodes error -match glob -result {*leads*}

test margin-5 {a loop gain below one fails} -body {
    set freqs [log_grid 1.0 1e9 20]
    lassign [loop_gain $freqs 0.5 {10.0 2e5}] re im
    measure::phase_margin $freqs $re $im
} -returnCodes error -match glob -result {*never falls through 1*}

# settle_time

set times [uneven_times 2e-3 0.05e-6 0.5e-6 15]

test settle-1 {exponential rise} -body {
    set values [lmap t $times {expr {2e-6*(1.0 - exp(-$t/20e-6))}}]
    near_relative [measure::settle_time $times $values 2e-6 0.01 0.0] [expr {20e-6*log(100.0)}] 1e-3
} -result ok

test settle-2 {overshoot from above} -body {
    set values [lmap t $times {expr {2e-6*(1.0 + 0.5*exp(-$t/20e-6))}}]
    near_relative [measure::settle_time $times $values 2e-6 0.01 0.0] [expr {20e-6*log(50.0)}] 1e-3
} -result ok

test settle-3 {negative final value} -body {
    set values [lmap t $times {expr {-2e-6*(1.0 - exp(-$t/20e-6))}}]
    near_relative [measure::settle_time $times $values -2e-6 0.01 0.0] [expr {20e-6*log(100.0)}] 1e-3
} -result ok

test settle-4 {the last excursion counts, not the first entry} -body {
    set values [lmap t $times {expr {1.0 + ($t > 500e-6 && $t < 600e-6 ? 0.05 : 0.0) + 0.5*exp(-$t/1e-6)}}]
    near [measure::settle_time $times $values 1.0 0.01 0.0] 600e-6 0.5e-6
} -result ok

test settle-5 {already settled at the start gives the start} -body {
    set values [lmap t $times {expr {1.0 + 0.5*exp(-$t/1e-6)}}]
    expr {[measure::settle_time $times $values 1.0 0.01 100e-6] == 100e-6}
} -result 1

test settle-6 {outside the band at the end fails} -body {
    set values [lmap t $times {expr {1.0 + 10.0*$t}}]
    measure::settle_time $times $values 1.0 0.01 0.0
} -returnCodes error -match glob -result {*still outside*}

test settle-7 {a zero final value fails} -body {
    measure::settle_time $times [lmap t $times {expr {0.0}}] 0.0 0.01 0.0
} -returnCodes error -match glob -result {*final value is zero*}

# worst

test worst-1 {largest, larger value last} -body {measure::worst max {12.5 40.25}} -result 40.25
test worst-2 {largest, larger value first} -body {measure::worst max {40.25 12.5}} -result 40.25
test worst-3 {smallest, smaller value last} -body {measure::worst min {-3.0 -7.5}} -result -7.5
test worst-4 {smallest, smaller value first} -body {measure::worst min {-7.5 -3.0}} -result -7.5

test worst-5 {no values fails} -body {
    measure::worst max {}
} -returnCodes error -match glob -result {*no values*}

test worst-6 {an unknown mode fails} -body {
    measure::worst largest {1 2}
} -returnCodes error -match glob -result {*max or min*}

test worst-7 {a non-number fails} -body {
    measure::worst max {1 nan}
} -returnCodes error -match glob -result {*not a finite number*}

# bandwidth.tcl

# a band pass of gain 200 with a 600 Hz high-pass and a 10 kHz low-pass corner, ten tones of
# 0.1 mV that start at 0.8 ms and leave a tail, over a falling drift
set tone_freqs {1e3 2e3 4e3 6e3 8e3 10e3 12e3 14e3 17e3 20e3}
set tone_times [uneven_times 2.05e-3 0.05e-6 0.3e-6 17]

proc band_gain {f} {
    set high [expr {$f/600.0}]
    set low [expr {$f/10e3}]
    return [expr {200.0*$high/sqrt(1.0 + $high*$high)/sqrt(1.0 + $low*$low)}]
}

proc band_phase {f} {
    return [expr {atan(600.0/$f) - atan($f/10e3)}]
}

set tone_source {}
set tone_out {}
foreach t $tone_times {
    set in 0.9
    set out [expr {0.9 - 20.0*($t - 1e-3) + 3e-2*exp(-($t - 0.8e-3)/3e-3)}]
    if {$t > 0.8e-3} {
        foreach f $tone_freqs {
            set in [expr {$in + 1e-4*sin(2.0*$pi*$f*($t - 0.8e-3))}]
            set out [expr {$out + 1e-4*[band_gain $f]*sin(2.0*$pi*$f*($t - 0.8e-3) + [band_phase $f])}]
        }
    }
    lappend tone_source $in
    lappend tone_out $out
}
set tone_file [write_data tones.dat {time v(src) v(out) v(xdut.sum_p) v(xdut.sum_n)} \
    [list $tone_times $tone_source $tone_out [lmap t $tone_times {expr {0.9}}] [lmap t $tone_times {expr {0.9}}]]]

# upper edge 3 dB below the 2 kHz peak, found by bisection on the band pass itself
set band_peak [expr {20.0*log10([band_gain 2e3])}]
set low 8e3
set high 14e3
for {set i 0} {$i < 60} {incr i} {
    set middle [expr {0.5*($low + $high)}]
    if {20.0*log10([band_gain $middle]) > $band_peak - 3.0} {
        set low $middle
    } else {
        set high $middle
    }
}
set band_edge $low

test bandwidth-1 {the upper edge is read against the passband peak, not the first tone} -body {
    set result [figures bandwidth.tcl $tone_file 1e-3 2e-3 {*}$tone_freqs]
    list [near_relative [dict get $result f3db_hz] $band_edge 0.01] \
        [near [dict get $result gain_peak_db] $band_peak 1e-3] \
        [near [dict get $result f_peak_hz] 2e3 0.0]
} -result {ok ok ok}

test bandwidth-5 {read against the first tone, the edge would lie 15 % higher} -body {
    expr {$band_edge < 0.9*12.9e3}
} -result 1

test bandwidth-2 {source and output swapped never falls, so it fails} -body {
    set swapped [write_data tones_swapped.dat {time v(out) v(src)} [list $tone_times $tone_out $tone_source]]
    fails bandwidth.tcl $swapped 1e-3 2e-3 {*}$tone_freqs
} -result failed

test bandwidth-3 {falling tone frequencies fail} -body {
    fails bandwidth.tcl $tone_file 1e-3 2e-3 {*}[lreverse $tone_freqs]
} -result failed

test bandwidth-4 {a garbled file fails} -body {
    fails bandwidth.tcl [file join $cases garbled.dat] 1e-3 3e-3 1e3 2e3
} -result failed

test bandwidth-6 {a peak at the last tone has no edge above it, so it fails} -body {
    fails bandwidth.tcl $tone_file 1e-3 2e-3 1e3 2e3
} -result failed

# channel.tcl

set times [uneven_times 2.05e-3 0.2e-6 1.0e-6 16]
set omega [expr {2.0*$pi*1e3}]
set channel_source [lmap t $times {expr {0.9 + 1e-4*sin($omega*$t) + 1e-4*sin(2.0*$omega*$t)}}]
set channel_out [lmap t $times {expr {0.85 - 50.0*($t - 1.5e-3)**2 + 3e-2*exp(-$t/3e-3) + 0.02*sin($omega*$t + 0.1) + 0.015*sin(2.0*$omega*$t - 0.4) + 1e-3*sin(200.0*$omega*$t)}}]
set channel_file [write_data channel.dat {time v(src) v(out) v(sum_p) v(sum_n)} [list \
    $times $channel_source $channel_out \
    [lmap t $times {expr {0.9 + 1e-4*sin($omega*$t)}}] \
    [lmap t $times {expr {0.95 + 2e-3*$t}}]]]

test channel-1 {gain at the first tone named, equivalent capacitance and levels} -body {
    set result [figures channel.tcl $channel_file 1e-3 2e-3 10e-12 30e-15 1e3 2e3]
    set out_mean [expr {0.85 - 50.0*((0.5e-3)**3 + (0.5e-3)**3)/3.0/1e-3 + 3e-2*3e-3*(exp(-1.0/3.0) - exp(-2.0/3.0))/1e-3}]
    list [near [dict get $result gain_db] [expr {20.0*log10(200.0)}] 0.01] \
        [near [dict get $result c_eq_ff] 20.0 0.1] \
        [near [dict get $result out_dc] $out_mean 1e-5] \
        [near [dict get $result sum_p_dc] 0.9 1e-6] \
        [near [dict get $result sum_n_dc] [expr {0.95 + 2e-3*1.5e-3}] 1e-6]
} -result {ok ok ok ok ok}

test channel-7 {the second tone named gives its own gain, so the order matters} -body {
    near [dict get [figures channel.tcl $channel_file 1e-3 2e-3 10e-12 30e-15 2e3 1e3] gain_db] [expr {20.0*log10(150.0)}] 0.01
} -result ok

test channel-8 {source and output swapped give the inverse gain} -body {
    set swapped [write_data channel_swapped.dat {time v(out) v(src) v(sum_p) v(sum_n)} [list \
        $times $channel_out $channel_source [lmap t $times {expr {0.9}}] [lmap t $times {expr {0.9}}]]]
    near [dict get [figures channel.tcl $swapped 1e-3 2e-3 10e-12 30e-15 1e3 2e3] gain_db] [expr {-20.0*log10(200.0)}] 0.01
} -result ok

test channel-2 {a file with too few columns fails} -body {
    fails channel.tcl [file join $cases two_columns.dat] 0 1e-3 10e-12 30e-15 1e3
} -result failed

test channel-3 {a nan in the data fails} -body {
    fails channel.tcl [file join $cases nan.dat] 0 1e-3 10e-12 30e-15 1e3
} -result failed

test channel-4 {a missing file fails} -body {
    fails channel.tcl [file join $cases no_such_file.dat] 1e-3 2e-3 10e-12 30e-15 1e3
} -result failed

test channel-5 {a non-numeric argument fails} -body {
    fails channel.tcl $channel_file 1e-3 2e-3 10e-12 30e-15 1kHz
} -result failed

test channel-6 {a missing argument fails} -body {
    fails channel.tcl $channel_file 1e-3 2e-3 10e-12 30e-15
} -result failed

# thd.tcl

set times [uneven_times 2.05e-3 0.1e-6 1.0e-6 17]
set omega [expr {2.0*$pi*2e3}]

test thd-fit-1 {a 1 % third harmonic over a slow tail and a ramp} -body {
    set values [lmap t $times {expr {0.9 - 80.0*$t + 5e-2*exp(-$t/3e-3) + 0.3*sin($omega*$t) - 0.003*sin(3.0*$omega*$t)}}]
    near [measure::thd_fit $times $values 2e3 1e-3 2e-3 9] -40.0 0.05
} -result ok

test thd-fit-2 {the same tail spoils the harmonic projection without the trend} -body {
    set values [lmap t $times {expr {0.9 - 80.0*$t + 5e-2*exp(-$t/3e-3) + 0.3*sin($omega*$t) - 0.003*sin(3.0*$omega*$t)}}]
    expr {abs([measure::thd $times $values 2e3 1e-3 2e-3 9] + 40.0) > 1.0}
} -result 1

test thd-fit-3 {second and fifth harmonics add in power} -body {
    set values [lmap t $times {expr {0.3*sin($omega*$t) + 0.003*sin(2.0*$omega*$t) + 0.003*cos(5.0*$omega*$t)}}]
    near [measure::thd_fit $times $values 2e3 1e-3 2e-3 9] [expr {-40.0 + 10.0*log10(2.0)}] 0.05
} -result ok

test thd-fit-4 {no fundamental fails} -body {
    measure::thd_fit $times [lmap t $times {expr {0.9}}] 2e3 1e-3 2e-3 9
} -returnCodes error -match glob -result {*no fundamental*}

test thd-script-1 {a 1 % third harmonic through the file} -body {
    set path [write_data thd.dat {time v(out)} [list $times \
        [lmap t $times {expr {0.9 - 80.0*$t + 0.3*sin($omega*$t) - 0.003*sin(3.0*$omega*$t) + 2e-2*exp(-$t/3e-3)}}]]]
    near [dict get [figures thd.tcl $path 2e3 1e-3 2e-3] thd_db] -40.0 0.05
} -result ok

test thd-script-2 {a garbled file fails} -body {
    fails thd.tcl [file join $cases garbled.dat] 2e3 0 5e-9
} -result failed

test thd-script-3 {a window of a fraction of a period fails} -body {
    set path [write_data thd.dat {time v(out)} [list $times [lmap t $times {expr {sin($omega*$t)}}]]]
    fails thd.tcl $path 2e3 1e-3 1.7e-3
} -result failed

# ripple.tcl

set times [uneven_times 1.06e-3 0.01e-6 0.1e-6 18]
set omega [expr {2.0*$pi*200e3}]

test ripple-script-1 {ripple referred to the input, drift in mV/ms and the output level} -body {
    set path [write_data ripple.dat {time v(out) v(vref)} [list $times \
        [lmap t $times {expr {0.905 - 0.4*($t - 1.05e-3) + 1e-3*cos($omega*($t - 0.6e-3))}}] \
        [lmap t $times {expr {0.9}}]]]
    set result [figures ripple.tcl $path 0.85e-3 1.05e-3 200 5e-6]
    list [near_relative [dict get $result ripple_uvpp] 10.0 5e-3] [near [dict get $result drift_mv_per_ms] -0.4 0.01] \
        [near [dict get $result out_dc_mv] [expr {5.0 + 0.4*2.5e-3}] 0.02]
} -result {ok ok ok}

test ripple-script-4 {an output below vref gives a negative level, so the sign is kept} -body {
    set path [write_data ripple.dat {time v(out) v(vref)} [list $times \
        [lmap t $times {expr {0.88}}] [lmap t $times {expr {0.9}}]]]
    near [dict get [figures ripple.tcl $path 0.85e-3 1.05e-3 200 5e-6] out_dc_mv] -20.0 1e-6
} -result ok

test ripple-1 {a triangle of 2 mVpp rides through a fast exponential settling at any phase} -body {
    set fine [uneven_times 1e-3 0.01e-6 0.05e-6 21]
    lmap shift {0.0 1.3e-6 2.5e-6} {
        set values [lmap t $fine {expr {0.9 - 0.3*exp(-$t/0.2e-3) + 4e-3*abs(fmod($t + $shift, 5e-6)/5e-6 - 0.5)}}]
        near_relative [measure::ripple $fine $values 0.2e-3 0.9e-3 5e-6] 2e-3 0.02
    }
} -result {ok ok ok}

test ripple-2 {a window shorter than a period fails} -body {
    measure::ripple $times [lmap t $times {expr {0.9}}] 0.2e-3 0.202e-3 5e-6
} -returnCodes error -match glob -result {*shorter than one clock period*}

test ripple-3 {a window that needs data beyond the end fails} -body {
    measure::ripple $times [lmap t $times {expr {0.9}}] 0.2e-3 1.06e-3 5e-6
} -returnCodes error -match glob -result {*outside the data*}

test ripple-script-2 {a zero gain fails} -body {
    set path [write_data ripple.dat {time v(out) v(vref)} [list $times [lmap t $times {expr {0.9}}] [lmap t $times {expr {0.9}}]]]
    fails ripple.tcl $path 0.85e-3 1.05e-3 0 5e-6
} -result failed

test ripple-script-3 {a row of the wrong width fails} -body {
    fails ripple.tcl [file join $cases wrong_width.dat] 0 1e-8 200 5e-6
} -result failed

test ripple-script-5 {a file without the vref column fails} -body {
    set path [write_data ripple.dat {time v(out)} [list $times [lmap t $times {expr {0.9}}]]]
    fails ripple.tcl $path 0.85e-3 1.05e-3 200 5e-6
} -result failed

# decay fit and step.tcl

set times [uneven_times 2.2e-3 0.1e-6 1.0e-6 23]

test decay-1 {time constant and amplitude of a known decay toward zero} -body {
    set values [lmap t $times {expr {$t < 0.9e-3 ? 0.0 : 0.1*exp(-($t - 0.95e-3)/2e-3)}}]
    set fit [measure::decay_fit $times $values 0.95e-3 2.2e-3]
    list [near_relative [dict get $fit tau] 2e-3 1e-6] [near_relative [dict get $fit amplitude] 0.1 1e-6]
} -result {ok ok}

test decay-2 {a fast decay beside a slow one is told apart, short first and long last} -body {
    set short [lmap t $times {expr {0.05*exp(-($t - 0.95e-3)/0.2e-3)}}]
    set long [lmap t $times {expr {0.05*exp(-($t - 0.95e-3)/50e-3)}}]
    list [near_relative [dict get [measure::decay_fit $times $short 0.95e-3 2.2e-3] tau] 0.2e-3 1e-6] \
        [near_relative [dict get [measure::decay_fit $times $long 0.95e-3 2.2e-3] tau] 50e-3 1e-6]
} -result {ok ok}

test decay-3 {a negative decay keeps its sign and its time constant} -body {
    set values [lmap t $times {expr {-0.1*exp(-($t - 0.95e-3)/2e-3)}}]
    set fit [measure::decay_fit $times $values 0.95e-3 2.2e-3]
    list [near_relative [dict get $fit tau] 2e-3 1e-6] [near_relative [dict get $fit amplitude] -0.1 1e-6]
} -result {ok ok}

test decay-4 {a growing exponential fails} -body {
    measure::decay_fit $times [lmap t $times {expr {1e-3*exp($t/0.3e-3)}}] 0.95e-3 2.2e-3
} -returnCodes error -match glob -result {*no decay within the window*}

test decay-5 {a flat line fails} -body {
    measure::decay_fit $times [lmap t $times {expr {0.9}}] 0.95e-3 2.2e-3
} -returnCodes error -match glob -result {*no decay within the window*}

test decay-6 {a response that crosses zero fails} -body {
    measure::decay_fit $times [lmap t $times {expr {0.1*exp(-($t - 0.95e-3)/2e-3) - 0.08}}] 0.95e-3 2.2e-3
} -returnCodes error -match glob -result {*changes sign*}

test step-script-1 {the corner from the decay of the response against the idle copy} -body {
    set idle [lmap t $times {expr {0.9 + 0.05*exp(-$t/1e-3) + 1e-3*sin(2.0*$pi*200e3*$t)}}]
    set out [lmap t $times i $idle {expr {$i + ($t < 0.9e-3 ? 0.0 : 0.1*exp(-($t - 0.9e-3)/2e-3))}}]
    set path [write_data step.dat {time v(out) v(out_idle)} [list $times $out $idle]]
    set result [figures step.tcl $path 0.95e-3 2.2e-3]
    list [near_relative [dict get $result f_hp_hz] [expr {1.0/(2.0*$pi*2e-3)}] 2e-3] \
        [near [dict get $result step_mv] [expr {100.0*exp(-0.05/2.0)}] 0.05]
} -result {ok ok}

test step-script-2 {out and idle swapped give a negative step of the same corner} -body {
    set idle [lmap t $times {expr {0.9}}]
    set out [lmap t $times {expr {0.9 + ($t < 0.9e-3 ? 0.0 : 0.1*exp(-($t - 0.9e-3)/2e-3))}}]
    set path [write_data step.dat {time v(out) v(out_idle)} [list $times $idle $out]]
    set result [figures step.tcl $path 0.95e-3 2.2e-3]
    list [near_relative [dict get $result f_hp_hz] [expr {1.0/(2.0*$pi*2e-3)}] 2e-3] [expr {[dict get $result step_mv] < 0.0}]
} -result {ok 1}

test step-script-3 {a garbled file fails} -body {
    fails step.tcl [file join $cases garbled.dat] 0 5e-9
} -result failed

test step-script-4 {a missing idle column fails} -body {
    fails step.tcl [file join $cases two_columns.dat] 0 5e-9
} -result failed

# overshoot and servo.tcl

set times [uneven_times 1.3e-3 0.1e-6 1.0e-6 29]

proc damped {t start level zeta omega} {
    if {$t < $start} {
        return 0.0
    }
    set damped_omega [expr {$omega*sqrt(1.0 - $zeta*$zeta)}]
    set u [expr {$t - $start}]
    return [expr {$level*exp(-$zeta*$omega*$u)*(cos($damped_omega*$u) + $zeta/sqrt(1.0 - $zeta*$zeta)*sin($damped_omega*$u))}]
}

test overshoot-1 {a decaying error with damping 0.5 overshoots by 16.3 %, either sign} -body {
    set expected [expr {100.0*exp(-0.5*$pi/sqrt(0.75))}]
    list [near [measure::overshoot $times [lmap t $times {damped $t 0.4e-3 0.1 0.5 6e4}] 0.4e-3 0.8e-3] $expected 0.3] \
        [near [measure::overshoot $times [lmap t $times {damped $t 0.4e-3 -0.1 0.5 6e4}] 0.4e-3 0.8e-3] $expected 0.3]
} -result {ok ok}

test overshoot-2 {a monotonic decay gives zero} -body {
    near [measure::overshoot $times [lmap t $times {expr {$t < 0.4e-3 ? 0.0 : 0.05*exp(-($t - 0.4e-3)/50e-6)}}] 0.4e-3 0.8e-3] 0.0 0.05
} -result ok

test overshoot-4 {a decay that passes zero to settle at an offset of the other sign is no overshoot} -body {
    near [measure::overshoot $times [lmap t $times {expr {$t < 0.4e-3 ? 0.0 : 0.05*exp(-($t - 0.4e-3)/50e-6) - 2e-3}}] 0.4e-3 0.8e-3] 0.0 0.05
} -result ok

test overshoot-3 {no excursion fails} -body {
    measure::overshoot $times [lmap t $times {expr {0.0}}] 0.4e-3 0.8e-3
} -returnCodes error -match glob -result {*no excursion*}

test servo-script-1 {each mode is judged in its own window, a settled offset is no overshoot, and the record level keeps its sign} -body {
    set out [lmap t $times {expr {0.9 + [damped $t 0.4e-3 0.1 0.5 6e4] + ($t < 0.8e-3 ? 0.0 : 0.02*exp(-($t - 0.8e-3)/40e-6) - 2e-3)}}]
    set path [write_data step.dat {time v(out) v(out_idle) v(vref)} [list $times $out $out [lmap t $times {expr {0.9}}]]]
    set result [figures servo.tcl $path 0.4e-3 0.8e-3 1.2e-3]
    list [near [dict get $result acquire_overshoot_pct] [expr {100.0*exp(-0.5*$pi/sqrt(0.75))}] 0.3] \
        [near [dict get $result handoff_overshoot_pct] 0.0 0.05] \
        [near [dict get $result handoff_peak_mv] 18.0 0.5] \
        [near [dict get $result record_start_mv] -2.0 0.01]
} -result {ok ok ok ok}

test servo-script-2 {times out of order fail} -body {
    fails servo.tcl [file join $cases two_columns.dat] 0.8e-3 0.4e-3 1.2e-3
} -result failed

test servo-script-3 {a file without the vref column fails} -body {
    set path [write_data step.dat {time v(out) v(out_idle)} [list $times [lmap t $times {expr {0.9}}] [lmap t $times {expr {0.9}}]]]
    fails servo.tcl $path 0.4e-3 0.8e-3 1.2e-3
} -result failed

# held.tcl

test held-1 {a run that found its DC solution passes} -body {
    dict get [figures held.tcl [file join $cases held_dc.log]] held_dc_solution
} -result 1

test held-2 {a run that took the transient fallback fails} -body {
    fails held.tcl [file join $cases held_fallback.log]
} -result failed

test held-3 {a log of a run that never reached an analysis fails} -body {
    fails held.tcl [file join $cases empty.dat]
} -result failed

test held-4 {a missing log fails} -body {
    fails held.tcl [file join $cases no_such_file.log]
} -result failed

# loop.tcl

test loop-script-1 {margin and crossover through the file} -body {
    set freqs [log_grid 1.0 1e9 50]
    lassign [loop_gain $freqs 1e4 {10.0 2e5 5e6}] re im
    lassign [exact_margin 1e4 {10.0 2e5 5e6}] ugf pm
    set result [figures loop.tcl [write_data loop.dat {frequency re im} [list $freqs $re $im]]]
    list [near_relative [dict get $result ugf_hz] $ugf 2e-3] [near [dict get $result pm_deg] $pm 0.05]
} -result {ok ok}

test loop-script-2 {a loop gain that never crosses one fails} -body {
    set freqs [log_grid 1.0 1e9 20]
    lassign [loop_gain $freqs 0.5 {10.0}] re im
    fails loop.tcl [write_data loop.dat {frequency re im} [list $freqs $re $im]]
} -result failed

# startup.tcl

set times [uneven_times 2e-3 0.05e-6 0.5e-6 19]

proc ramp {t start length} {
    return [expr {1.8*min(1.0, max(0.0, ($t - $start)/$length))}]
}

proc bias {t start level tau} {
    return [expr {$t < $start ? 0.0 : -$level*(1.0 - exp(-($t - $start)/$tau))}]
}

# fast ramp: t90 at 19 us, start 10 us ln 100; slow ramp: t90 at 0.9 ms, start 50 us + 20 us ln 100
set fast_vdd [lmap t $times {ramp $t 10e-6 10e-6}]
set fast_idd [lmap t $times {bias $t 19e-6 1.0e-6 10e-6}]
set slow_vdd [lmap t $times {ramp $t 0.0 1e-3}]
set slow_idd [lmap t $times {bias $t 0.95e-3 1.2e-6 20e-6}]
set slow_start [expr {50.0 + 20.0*log(100.0)}]

test startup-1 {worst of two ramps, slow one last} -body {
    set path [write_data startup.dat {time v(vdd1) i(vdd1) v(vdd2) i(vdd2)} [list $times $fast_vdd $fast_idd $slow_vdd $slow_idd]]
    set result [figures startup.tcl $path 0.9 0.01]
    list [near_relative [dict get $result start_us] $slow_start 2e-3] [near_relative [dict get $result iref_ua] 1.0 1e-6]
} -result {ok ok}

test startup-2 {worst of two ramps, slow one first} -body {
    set path [write_data startup.dat {time v(vdd1) i(vdd1) v(vdd2) i(vdd2)} [list $times $slow_vdd $slow_idd $fast_vdd $fast_idd]]
    set result [figures startup.tcl $path 0.9 0.01]
    list [near_relative [dict get $result start_us] $slow_start 2e-3] [near_relative [dict get $result iref_ua] 1.2 1e-6]
} -result {ok ok}

test startup-3 {one ramp, measured from 90 % of the supply} -body {
    set path [write_data startup.dat {time v(vdd) i(vdd)} [list $times $fast_vdd $fast_idd]]
    near_relative [dict get [figures startup.tcl $path 0.9 0.01] start_us] [expr {10.0*log(100.0)}] 2e-3
} -result ok

test startup-4 {a current already settled at t90 starts at zero} -body {
    set path [write_data startup.dat {time v(vdd) i(vdd)} [list $times $fast_vdd [lmap t $times {expr {-1e-6}}]]]
    dict get [figures startup.tcl $path 0.9 0.01] start_us
} -result 0

test startup-5 {a bias that never starts fails} -body {
    set path [write_data startup.dat {time v(vdd) i(vdd)} [list $times $fast_vdd [lmap t $times {expr {0.0}}]]]
    fails startup.tcl $path 0.9 0.01
} -result failed

test startup-6 {a current still rising over the last step fails} -body {
    set path [write_data startup.dat {time v(vdd) i(vdd)} [list $times $fast_vdd [lmap t $times {bias $t 1.999e-3 1e-6 10e-6}]]]
    fails startup.tcl $path 0.9 0.01
} -result failed

test startup-7 {an unpaired column fails} -body {
    set path [write_data startup.dat {time v(vdd) i(vdd) v(vdd2)} [list $times $fast_vdd $fast_idd $slow_vdd]]
    fails startup.tcl $path 0.9 0.01
} -result failed

test startup-8 {a threshold given in percent fails} -body {
    set path [write_data startup.dat {time v(vdd) i(vdd)} [list $times $fast_vdd $fast_idd]]
    fails startup.tcl $path 90 0.01
} -result failed

# noise.tcl

set freqs [log_grid 0.5 3e6 20]
set white 1e-16
set flicker 1e-14
set amplification 200.0
set white_out [lmap f $freqs {expr {sqrt($white)*$amplification}}]
set flicker_out [lmap f $freqs {expr {sqrt($flicker/$f)*$amplification}}]
set total_out [lmap a $white_out b $flicker_out {expr {hypot($a, $b)}}]
set noise_file [write_data noise.dat \
    {frequency frequency inoise_spectrum onoise_xpair onoise_xpair_thermal onoise_xpair_1overf onoise_xmirror onoise_xmirror_thermal onoise_xmirror_1overf onoise_spectrum} \
    [list $freqs $freqs $total_out $white_out $white_out [lmap f $freqs {expr {0.0}}] $flicker_out [lmap f $freqs {expr {0.0}}] $flicker_out $total_out]]
set gain_file [write_data gain.dat {frequency gain} [list $freqs [lmap f $freqs {expr {$amplification}}]]]

proc charge_noise {kelvin} {
    set current [expr {8.0*$::kb*$kelvin*2e5*0.4e-12}]
    return [expr {1e6*sqrt(4.0*$current/(2.0*$::pi*10e-12)**2*(1.0 - 1e-4))}]
}

test noise-script-1 {white pair folded, 1/f mirror held, parts not counted twice} -body {
    set result [figures noise.tcl $noise_file $gain_file 2e5 1 1e4 7 10e-12 0.4e-12 pair]
    set held [expr {1e6*sqrt($white*(1e4 - 1.0) + $flicker*log(1e4))}]
    list [near_relative [dict get $result noise_held_uvrms] $held 1e-3] \
        [near_relative [dict get $result noise_cg_uvrms] [charge_noise 300.15] 1e-4] \
        [near_relative [dict get $result noise_uvrms] [expr {hypot($held, [charge_noise 300.15])}] 1e-4] \
        [dict exists $result nef]
} -result {ok ok ok 0}

test noise-script-2 {the charge term matches the 1.6 mVrms estimate} -body {
    set result [figures noise.tcl $noise_file $gain_file 2e5 1 1e4 7 10e-12 0.4e-12 pair]
    expr {[dict get $result noise_cg_uvrms] > 1550 && [dict get $result noise_cg_uvrms] < 1700}
} -result 1

test noise-script-3 {folding the 1/f mirror moves its flicker out of band} -body {
    set result [figures noise.tcl $noise_file $gain_file 2e5 1 1e4 7 10e-12 0.4e-12 {pair|mirror}]
    set folded 0.0
    set tail 1.0
    for {set k 1} {$k <= 7} {incr k 2} {
        set folded [expr {$folded + 4.0/($k*$k*$pi*$pi)*2.0/($k*2e5)}]
        set tail [expr {$tail - 8.0/($k*$k*$pi*$pi)}]
    }
    set folded [expr {$flicker*($folded + $tail/(7*2e5))}]
    near_relative [dict get $result noise_held_uvrms] [expr {1e6*sqrt(($white + $folded)*(1e4 - 1.0))}] 1e-3
} -result ok

test noise-script-4 {temperature and noise efficiency factor} -body {
    set result [figures noise.tcl $noise_file $gain_file 2e5 1 1e4 7 10e-12 0.4e-12 pair 70 20e-6]
    set held [expr {1e6*sqrt($white*(1e4 - 1.0) + $flicker*log(1e4))}]
    set total [expr {1e-6*hypot($held, [charge_noise 343.15])}]
    set kt [expr {$kb*343.15}]
    set nef [expr {$total*sqrt(2.0*20e-6/($pi*($kt/$q)*4.0*$kt*(1e4 - 1.0)))}]
    list [near_relative [dict get $result noise_cg_uvrms] [charge_noise 343.15] 1e-4] [near_relative [dict get $result nef] $nef 1e-4]
} -result {ok ok}

test noise-script-5 {ngspice per-device output: devices only, parts skipped} -body {
    set noise [file join $cases noise_ngspice.dat]
    set gain [file join $cases gain_ngspice.dat]
    set result [figures noise.tcl $noise $gain 2e5 1 1e4 3 10e-12 0.4e-12 nfet]

    set table [measure::read_table $noise]
    set frequency [dict get $table frequency]
    set gains [measure::column $gain gain]
    set band [log_grid 1.0 1e4 100]
    set sum [lmap f $band {expr {0.0}}]
    foreach name {onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8 onoise_r3 onoise_rl} {
        set psd [lmap v [dict get $table $name] g $gains {expr {($v/$g)**2}}]
        if {[string match *nfet* $name]} {
            set density [measure::fold_noise $frequency $psd 2e5 $band 3]
        } else {
            set density [lmap f $band {measure::loglog_at $frequency $psd $f}]
        }
        set sum [lmap a $sum b $density {expr {$a + $b}}]
    }
    near_relative [dict get $result noise_held_uvrms] [expr {1e6*[measure::integrate_psd $band $sum 1.0 1e4]}] 1e-6
} -result ok

test noise-script-6 {a device left out of the ngspice output fails against the total} -body {
    set table [measure::read_table [file join $cases noise_ngspice.dat]]
    set names [lsearch -all -inline -not -glob [dict keys $table] onoise_r3*]
    set path [write_data noise_cut.dat $names [lmap name $names {dict get $table $name}]]
    fails noise.tcl $path [file join $cases gain_ngspice.dat] 2e5 1 1e4 3 10e-12 0.4e-12 nfet
} -result failed

test noise-script-7 {a fold pattern that matches nothing fails} -body {
    fails noise.tcl $noise_file $gain_file 2e5 1 1e4 7 10e-12 0.4e-12 {xinput}
} -result failed

test noise-script-8 {a spectrum too short for the highest harmonic fails} -body {
    fails noise.tcl $noise_file $gain_file 2e5 1 1e4 17 10e-12 0.4e-12 pair
} -result failed

test noise-script-9 {a missing gain file fails} -body {
    fails noise.tcl $noise_file [file join $tmp no_gain.dat] 2e5 1 1e4 7 10e-12 0.4e-12 pair
} -result failed

test noise-script-10 {a band below the data fails} -body {
    fails noise.tcl $noise_file $gain_file 2e5 0.1 1e4 7 10e-12 0.4e-12 pair
} -result failed

test noise-script-11 {a file without per-device columns fails} -body {
    fails noise.tcl [file join $cases two_columns.dat] $gain_file 2e5 1 1e4 7 10e-12 0.4e-12 pair
} -result failed

file delete -force $tmp
cleanupTests
