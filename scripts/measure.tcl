package require Tcl 8.6

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi [expr {acos(-1.0)}]
    variable decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

package provide measure 1.0

# numbers and series

proc measure::number {text what} {
    variable decimal
    if {![regexp $decimal $text] || [scan $text %g value] != 1 || abs($value) > 1.7976931348623157e308} {
        error "$what is not a finite number: \"$text\""
    }
    return $value
}

# a SPICE value, with its scale suffix (5f, 2.4e-3, 1meg)
proc measure::spice_number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        error "$what is not a SPICE number: \"$text\""
    }
    set value [number $mantissa $what]
    if {$suffix ne ""} {
        set value [expr {$value*[dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc measure::positive {text what} {
    set value [number $text $what]
    if {$value <= 0.0} {
        error "$what must be positive, got $text"
    }
    return $value
}

proc measure::check_series {times values} {
    if {[llength $times] != [llength $values]} {
        error "series lengths differ: [llength $times] times, [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "series has fewer than 2 points"
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t < $previous} {
            error "time goes backwards at $t after $previous"
        }
        set previous $t
    }
}

proc measure::check_spectrum {freqs values what} {
    if {[llength $freqs] != [llength $values]} {
        error "$what: [llength $freqs] frequencies but [llength $values] values"
    }
    if {[llength $freqs] < 2} {
        error "$what: fewer than 2 frequency points"
    }
    set previous 0.0
    foreach f $freqs {
        if {$f <= $previous} {
            error "$what: frequencies must be positive and increasing, got $f after $previous"
        }
        set previous $f
    }
}

proc measure::check_psd {freqs psd what} {
    check_spectrum $freqs $psd $what
    foreach value $psd {
        if {$value < 0.0} {
            error "$what: negative density $value"
        }
    }
}

# index i with xs(i) <= x <= xs(i+1), x already known to lie in range
proc measure::locate {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::value_at {times values t} {
    set i [locate $times $t]
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set y0 [lindex $values $i]
    set y1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0)*($t - $t0)/($t1 - $t0)}]
}

# log-log interpolation, linear in log f where a value is zero
proc measure::loglog_at {freqs values f} {
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$f < $first*(1.0 - 1e-9) || $f > $last*(1.0 + 1e-9)} {
        error "frequency $f lies outside the data, $first to $last Hz"
    }
    set f [expr {min(max($f, $first), $last)}]
    set i [locate $freqs $f]
    set f0 [lindex $freqs $i]
    set f1 [lindex $freqs $i+1]
    set s0 [lindex $values $i]
    set s1 [lindex $values $i+1]
    set fraction [expr {log($f/$f0)/log($f1/$f0)}]
    if {$s0 > 0.0 && $s1 > 0.0} {
        return [expr {exp(log($s0) + $fraction*log($s1/$s0))}]
    }
    return [expr {$s0 + $fraction*($s1 - $s0)}]
}

# piecewise-linear signal cut to FROM..TO, with interpolated end points
proc measure::window {times values from to} {
    check_series $times $values
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from >= $to} {
        error "window start $from is not before its end $to"
    }
    if {$from < $first || $to > $last} {
        error "window $from to $to s lies outside the data, $first to $last s"
    }
    return [clip $times $values $from $to value_at]
}

# the points strictly inside FROM..TO, with end points from the interpolator AT
proc measure::clip {xs ys from to at} {
    set cut_xs [list $from]
    set cut_ys [list [$at $xs $ys $from]]
    foreach x $xs y $ys {
        if {$x > $from && $x < $to} {
            lappend cut_xs $x
            lappend cut_ys $y
        }
    }
    lappend cut_xs $to
    lappend cut_ys [$at $xs $ys $to]
    return [list $cut_xs $cut_ys]
}

# samples with FROM <= t <= TO and their trapezoid weights
proc measure::weighted_samples {times values from to} {
    check_series $times $values
    if {$from >= $to} {
        error "window start $from is not before its end $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to s lies outside the data, [lindex $times 0] to [lindex $times end] s"
    }
    set inside_times {}
    set inside_values {}
    foreach t $times y $values {
        if {$t >= $from && $t <= $to} {
            lappend inside_times $t
            lappend inside_values $y
        }
    }
    set count [llength $inside_times]
    if {$count < 3} {
        error "window $from to $to s holds $count samples"
    }
    set weights [list [expr {0.5*([lindex $inside_times 1] - [lindex $inside_times 0])}]]
    for {set i 1} {$i < $count - 1} {incr i} {
        lappend weights [expr {0.5*([lindex $inside_times $i+1] - [lindex $inside_times $i-1])}]
    }
    lappend weights [expr {0.5*([lindex $inside_times end] - [lindex $inside_times end-1])}]
    return [list $inside_times $inside_values $weights]
}

proc measure::mean {times values from to} {
    lassign [weighted_samples $times $values $from $to] times values weights
    set sum 0.0
    set total 0.0
    foreach y $values w $weights {
        set sum [expr {$sum + $w*$y}]
        set total [expr {$total + $w}]
    }
    return [expr {$sum/$total}]
}

proc measure::solve {matrix rhs} {
    set n [llength $rhs]
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "singular least-squares system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $rhs $pivot]
            lset rhs $pivot [lindex $rhs $column]
            lset rhs $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column]/[lindex $matrix $column $column]}]
            for {set k $column} {$k < $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor*[lindex $matrix $column $k]}]
            }
            lset rhs $row [expr {[lindex $rhs $row] - $factor*[lindex $rhs $column]}]
        }
    }
    set solution [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k]*[lindex $solution $k]}]
        }
        lset solution $row [expr {$sum/[lindex $matrix $row $row]}]
    }
    return $solution
}

# data files

proc measure::read_table {path} {
    variable decimal
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path: empty file"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[regexp $decimal $name]} {
            error "$path: first line holds a number ($name) where column names belong"
        }
    }
    set width [llength $names]
    for {set i 0} {$i < $width} {incr i} {
        set columns($i) {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number: [llength $fields] fields where the header names $width"
        }
        set i 0
        foreach field $fields {
            if {![regexp $decimal $field] || [scan $field %g value] != 1 || abs($value) > 1.7976931348623157e308} {
                error "$path line $number: bad number \"$field\" in column [lindex $names $i]"
            }
            lappend columns($i) $value
            incr i
        }
    }
    if {$number - 1 < 2} {
        error "$path: [expr {$number - 1}] data rows, at least 2 needed"
    }

    # wrdata repeats the scale when a plot is written with all its vectors
    set table [dict create]
    for {set i 0} {$i < $width} {incr i} {
        set name [lindex $names $i]
        if {[dict exists $table $name]} {
            if {[dict get $table $name] ne $columns($i)} {
                error "$path: column $name appears twice with different data"
            }
            continue
        }
        dict set table $name $columns($i)
    }
    return $table
}

proc measure::column {path name} {
    set table [read_table $path]
    if {![dict exists $table $name]} {
        error "$path: no column $name (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

proc measure::columns {path count} {
    set table [read_table $path]
    set names [dict keys $table]
    if {[llength $names] < $count} {
        error "$path: [llength $names] columns ($names), $count needed"
    }
    set result {}
    foreach name [lrange $names 0 $count-1] {
        lappend result [dict get $table $name]
    }
    return $result
}

# time-domain figures

proc measure::whole_periods {freq from to} {
    if {$freq <= 0.0} {
        error "frequency must be positive, got $freq"
    }
    set periods [expr {($to - $from)*$freq}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 1e-6*$periods} {
        error "window $from to $to s holds $periods periods of $freq Hz, not a whole number"
    }
    return $whole
}

# least squares of offset + a cos + b sin against the linear interpolant, integrated
# exactly; a trapezoid sum on uneven ngspice steps leaks the fundamental into the
# harmonics near -60 dB, this stays below -120 dB
proc measure::project {times values omega} {
    set from [lindex $times 0]
    set to [lindex $times end]
    set length [expr {$to - $from}]

    set integral 0.0
    set cosine_part 0.0
    set sine_part 0.0
    set t0 $from
    set y0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] y1 [lrange $values 1 end] {
        set half [expr {0.5*$omega*($t1 - $t0)}]
        set sinc [expr {$half < 1e-4 ? 1.0 - $half*$half/6.0 : sin($half)/$half}]
        set phase [expr {0.5*$omega*($t0 + $t1)}]
        set step [expr {($y1 - $y0)*$sinc}]
        set integral [expr {$integral + 0.5*($t1 - $t0)*($y0 + $y1)}]
        set cosine_part [expr {$cosine_part + $step*sin($phase)}]
        set sine_part [expr {$sine_part + $step*cos($phase)}]
        set t0 $t1
        set y0 $y1
    }
    set first [lindex $values 0]
    set last [lindex $values end]
    set with_cos [expr {($last*sin($omega*$to) - $first*sin($omega*$from) - $cosine_part)/$omega}]
    set with_sin [expr {($first*cos($omega*$from) - $last*cos($omega*$to) + $sine_part)/$omega}]

    set sin_from [expr {sin($omega*$from)}]
    set sin_to [expr {sin($omega*$to)}]
    set cos_from [expr {cos($omega*$from)}]
    set cos_to [expr {cos($omega*$to)}]
    set beat [expr {(sin(2.0*$omega*$to) - sin(2.0*$omega*$from))/(4.0*$omega)}]
    set gram [list \
        [list $length [expr {($sin_to - $sin_from)/$omega}] [expr {($cos_from - $cos_to)/$omega}]] \
        [list [expr {($sin_to - $sin_from)/$omega}] [expr {0.5*$length + $beat}] [expr {($sin_to**2 - $sin_from**2)/(2.0*$omega)}]] \
        [list [expr {($cos_from - $cos_to)/$omega}] [expr {($sin_to**2 - $sin_from**2)/(2.0*$omega)}] [expr {0.5*$length - $beat}]]]
    return [solve $gram [list $integral $with_cos $with_sin]]
}

proc measure::sine_fit {times values freq from to {trend 0}} {
    return [lindex [tones_fit $times $values [list $freq] $from $to $trend] 0]
}

# joint least squares of several tones, each a whole number of periods in the window,
# over a polynomial drift of order trend
proc measure::tones_fit {times values freqs from to {trend 0}} {
    variable pi
    if {![string is integer -strict $trend] || $trend < 0 || $trend > 2} {
        error "trend is a polynomial order of 0, 1 or 2, got $trend"
    }
    if {[llength $freqs] == 0 || [llength [lsort -unique -real $freqs]] != [llength $freqs]} {
        error "tones need distinct frequencies, got {$freqs}"
    }
    foreach freq $freqs {
        whole_periods $freq $from $to
    }
    lassign [weighted_samples $times $values $from $to] times values weights
    set middle [expr {0.5*($from + $to)}]
    set half [expr {0.5*($to - $from)}]
    set size [expr {1 + $trend + 2*[llength $freqs]}]

    # drift terms in time scaled to the window, so the system stays well conditioned
    set gram [lrepeat $size [lrepeat $size 0.0]]
    set rhs [lrepeat $size 0.0]
    foreach t $times y $values w $weights {
        set u [expr {($t - $middle)/$half}]
        set basis [lrange [list 1.0 $u [expr {$u*$u}]] 0 $trend]
        foreach freq $freqs {
            set phase [expr {2.0*$pi*$freq*$t}]
            lappend basis [expr {cos($phase)}] [expr {sin($phase)}]
        }
        for {set row 0} {$row < $size} {incr row} {
            set weighted [expr {$w*[lindex $basis $row]}]
            lset rhs $row [expr {[lindex $rhs $row] + $weighted*$y}]
            for {set column $row} {$column < $size} {incr column} {
                lset gram $row $column [expr {[lindex $gram $row $column] + $weighted*[lindex $basis $column]}]
            }
        }
    }
    for {set row 1} {$row < $size} {incr row} {
        for {set column 0} {$column < $row} {incr column} {
            lset gram $row $column [lindex $gram $column $row]
        }
    }
    set solution [solve $gram $rhs]
    set offset [lindex $solution 0]
    set slope [expr {$trend > 0 ? [lindex $solution 1]/$half : 0.0}]
    set fits {}
    foreach {a b} [lrange $solution [expr {$trend + 1}] end] {
        lappend fits [dict create amplitude [expr {hypot($a, $b)}] phase [expr {atan2($a, $b)}] offset $offset slope $slope]
    }
    return $fits
}

# the window of a distortion measurement, refused when the highest harmonic is not
# well below half the sample rate of the widest step
proc measure::harmonic_window {times values freq from to harmonics} {
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        error "harmonics must be an integer of at least 2, got $harmonics"
    }
    whole_periods $freq $from $to
    lassign [window $times $values $from $to] times values
    set widest 0.0
    set t0 [lindex $times 0]
    foreach t1 [lrange $times 1 end] {
        set widest [expr {max($widest, $t1 - $t0)}]
        set t0 $t1
    }
    if {$harmonics*$freq*$widest > 0.125} {
        error "harmonic $harmonics at [expr {$harmonics*$freq}] Hz is not well below half the sample rate (widest step $widest s)"
    }
    return [list $times $values]
}

# harmonic power over fundamental power in dB, floored at -400 dB so that an ideal
# signal still gives a number
proc measure::distortion_db {fundamental distortion values freq} {
    set largest 0.0
    foreach y $values {
        set largest [expr {max($largest, abs($y))}]
    }
    if {$fundamental <= (1e-9*$largest)**2} {
        error "no fundamental at $freq Hz"
    }
    return [expr {10.0*log10(max($distortion/$fundamental, 1e-40))}]
}

proc measure::thd {times values freq from to harmonics} {
    variable pi
    lassign [harmonic_window $times $values $freq $from $to $harmonics] times values
    set fundamental 0.0
    set distortion 0.0
    for {set k 1} {$k <= $harmonics} {incr k} {
        lassign [project $times $values [expr {2.0*$pi*$k*$freq}]] offset a b
        set power [expr {$a*$a + $b*$b}]
        if {$k == 1} {
            set fundamental $power
        } else {
            set distortion [expr {$distortion + $power}]
        }
    }
    return [distortion_db $fundamental $distortion $values $freq]
}

# harmonics fitted together over a quadratic drift, so that the tail a tone leaves
# when it starts inside the high-pass corner does not leak into the harmonics
proc measure::thd_fit {times values freq from to harmonics} {
    lassign [harmonic_window $times $values $freq $from $to $harmonics] inside
    set freqs {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        lappend freqs [expr {$k*$freq}]
    }
    set fits [tones_fit $times $values $freqs $from $to 2]
    set fundamental [expr {[dict get [lindex $fits 0] amplitude]**2}]
    set distortion 0.0
    foreach fit [lrange $fits 1 end] {
        set distortion [expr {$distortion + [dict get $fit amplitude]**2}]
    }
    return [distortion_db $fundamental $distortion $values $freq]
}

# a exp(-(t - from)/tau) toward zero, a straight line through log |y| weighted by y^2 so
# that it matches least squares on y; the final value is not fitted, because a window far
# shorter than tau cannot tell a slow decay from an offset
proc measure::decay_fit {times values from to} {
    lassign [weighted_samples $times $values $from $to] times values weights
    set length [expr {$to - $from}]

    set first [lindex $values 0]
    foreach y $values {
        if {$y*$first <= 0.0} {
            error "the response is zero or changes sign within the window, so it is no decay toward zero"
        }
    }
    set sign [expr {$first > 0.0 ? 1.0 : -1.0}]

    set total 0.0; set mean_t 0.0; set mean_l 0.0
    foreach t $times y $values w $weights {
        set weight [expr {$w*$y*$y}]
        set total [expr {$total + $weight}]
        set mean_t [expr {$mean_t + $weight*($t - $from)}]
        set mean_l [expr {$mean_l + $weight*log(abs($y))}]
    }
    set mean_t [expr {$mean_t/$total}]
    set mean_l [expr {$mean_l/$total}]
    set spread 0.0; set moment 0.0
    foreach t $times y $values w $weights {
        set weight [expr {$w*$y*$y}]
        set u [expr {$t - $from - $mean_t}]
        set spread [expr {$spread + $weight*$u*$u}]
        set moment [expr {$moment + $weight*$u*(log(abs($y)) - $mean_l)}]
    }
    set rate [expr {-$moment/$spread}]
    if {$rate*$length < 1e-4} {
        error "no decay within the window: the response falls by less than 1e-4 of itself or grows"
    }
    set tau [expr {1.0/$rate}]
    set amplitude [expr {$sign*exp($mean_l + $rate*$mean_t)}]
    return [dict create tau $tau amplitude $amplitude]
}

# mean over each whole period from START to the end of the data, at the period's centre
proc measure::period_means {times values start period} {
    check_series $times $values
    if {$period <= 0.0} {
        error "period must be positive, got $period"
    }
    set count [expr {int(floor(([lindex $times end] - $start)/$period + 1e-9))}]
    if {$start < [lindex $times 0] || $count < 1} {
        error "no whole period of $period s between $start s and the data end [lindex $times end] s"
    }
    set centres {}
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + $k*$period}]
        lappend centres [expr {$from + 0.5*$period}]
        lappend means [mean $times $values $from [expr {$from + $period}]]
    }
    return [list $centres $means]
}

# final + amplitude exp(-(t - t0)/tau) with t0 the first time, by least squares: the two
# linear terms are solved at each tau of a log grid, and the best tau refined by golden
# section; a best tau at either end of the grid means no settling that the data can show
proc measure::settling_fit {times values} {
    set count [llength $values]
    if {$count < 4 || [llength $times] != $count} {
        error "a settling fit needs 4 or more points, got $count"
    }
    set t0 [lindex $times 0]
    set span [expr {[lindex $times end] - $t0}]
    if {$span <= 0.0} {
        error "a settling fit needs rising times"
    }
    set residual {{tau} {
        upvar 1 times times values values t0 t0
        set n 0.0; set se 0.0; set see 0.0; set sy 0.0; set sey 0.0
        foreach t $times y $values {
            set e [expr {exp(-($t - $t0)/$tau)}]
            set n [expr {$n + 1.0}]
            set se [expr {$se + $e}]
            set see [expr {$see + $e*$e}]
            set sy [expr {$sy + $y}]
            set sey [expr {$sey + $e*$y}]
        }
        lassign [measure::solve [list [list $n $se] [list $se $see]] [list $sy $sey]] final amplitude
        set sum 0.0
        foreach t $times y $values {
            set sum [expr {$sum + ($y - $final - $amplitude*exp(-($t - $t0)/$tau))**2}]
        }
        return [list $sum $final $amplitude]
    }}

    set low [expr {log($span/(20.0*$count))}]
    set high [expr {log(20.0*$span)}]
    set steps 200
    set best 0
    set least Inf
    for {set i 0} {$i <= $steps} {incr i} {
        set sum [lindex [apply $residual [expr {exp($low + ($high - $low)*$i/$steps)}]] 0]
        if {$sum < $least} {
            set least $sum
            set best $i
        }
    }
    if {$best == 0 || $best == $steps} {
        error "no settling within the data: the best time constant lies at the edge of [format %.3g [expr {exp($low)}]] s to [format %.3g [expr {exp($high)}]] s"
    }

    set a [expr {$low + ($high - $low)*($best - 1)/$steps}]
    set b [expr {$low + ($high - $low)*($best + 1)/$steps}]
    set golden [expr {0.5*(sqrt(5.0) - 1.0)}]
    for {set i 0} {$i < 60} {incr i} {
        set c [expr {$b - $golden*($b - $a)}]
        set d [expr {$a + $golden*($b - $a)}]
        if {[lindex [apply $residual [expr {exp($c)}]] 0] < [lindex [apply $residual [expr {exp($d)}]] 0]} {
            set b $d
        } else {
            set a $c
        }
    }
    set tau [expr {exp(0.5*($a + $b))}]
    lassign [apply $residual $tau] sum final amplitude
    return [dict create final $final amplitude $amplitude tau $tau t0 $t0]
}

proc measure::detrend {times values from to} {
    lassign [weighted_samples $times $values $from $to] times values weights
    set middle [expr {0.5*($from + $to)}]

    set total 0.0
    set first 0.0
    set second 0.0
    set sum 0.0
    set moment 0.0
    foreach t $times y $values w $weights {
        set u [expr {$t - $middle}]
        set total [expr {$total + $w}]
        set first [expr {$first + $w*$u}]
        set second [expr {$second + $w*$u*$u}]
        set sum [expr {$sum + $w*$y}]
        set moment [expr {$moment + $w*$u*$y}]
    }
    lassign [solve [list [list $total $first] [list $first $second]] [list $sum $moment]] level slope

    set low Inf
    set high -Inf
    foreach t $times y $values {
        set residual [expr {$y - $level - $slope*($t - $middle)}]
        set low [expr {min($low, $residual)}]
        set high [expr {max($high, $residual)}]
    }
    return [dict create slope $slope peak_to_peak [expr {$high - $low}]]
}

# peak-to-peak of the output less its running mean over one clock period, so that a slow
# drift does not count as ripple while every part of a periodic ripple does
proc measure::ripple {times values from to period} {
    check_series $times $values
    if {$period <= 0.0} {
        error "clock period must be positive, got $period"
    }
    set half [expr {0.5*$period}]
    if {$from - $half < [lindex $times 0] || $to + $half > [lindex $times end]} {
        error "window $from to $to s with half a period either side lies outside the data"
    }
    if {$to - $from < $period} {
        error "window $from to $to s is shorter than one clock period of $period s"
    }

    # integral of the linear interpolant up to each sample
    set area [list 0.0]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5*($t1 - $t0)*($y0 + $y1)}]
        lappend area $sum
    }

    set low Inf
    set high -Inf
    foreach t $times y $values {
        if {$t >= $from && $t <= $to} {
            set mean [expr {([integral_to $times $values $area [expr {$t + $half}]] - [integral_to $times $values $area [expr {$t - $half}]])/$period}]
            set residual [expr {$y - $mean}]
            set low [expr {min($low, $residual)}]
            set high [expr {max($high, $residual)}]
        }
    }
    return [expr {$high - $low}]
}

# running integral AREA of the linear interpolant, continued from the sample below x
proc measure::integral_to {times values area x} {
    set i [locate $times $x]
    set dx [expr {$x - [lindex $times $i]}]
    return [expr {[lindex $area $i] + 0.5*$dx*([lindex $values $i] + [value_at $times $values $x])}]
}

# excursion beyond the settled value, on the far side from the largest excursion and after
# it, as a percentage of that excursion; the settled value is the mean of the last
# twentieth of the window, so a loop that settles to its own offset shows no overshoot
proc measure::overshoot {times values from to} {
    set final [mean $times $values [expr {$to - 0.05*($to - $from)}] $to]
    lassign [window $times $values $from $to] times values
    set peak 0.0
    set index 0
    set i 0
    foreach y $values {
        set y [expr {$y - $final}]
        if {abs($y) > abs($peak)} {
            set peak $y
            set index $i
        }
        incr i
    }
    if {$peak == 0.0} {
        error "no excursion in the window $from to $to s"
    }
    set opposite 0.0
    foreach y [lrange $values $index end] {
        set opposite [expr {max($opposite, -($y - $final)*($peak > 0.0 ? 1.0 : -1.0))}]
    }
    return [expr {100.0*$opposite/abs($peak)}]
}

proc measure::settle_time {times values final tolerance from} {
    check_series $times $values
    if {$final == 0.0} {
        error "final value is zero, so a band relative to it is empty"
    }
    if {$tolerance <= 0.0} {
        error "tolerance must be positive, got $tolerance"
    }
    if {$from > [lindex $times end]} {
        error "start $from s lies after the data end [lindex $times end] s"
    }
    set band [expr {$tolerance*abs($final)}]
    if {abs([lindex $values end] - $final) > $band} {
        error "still outside $final +/- $band at the end ([lindex $values end] at [lindex $times end] s)"
    }

    set index -1
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $band} {
            set index $i
            break
        }
    }
    if {$index < 0} {
        return $from
    }

    # entry into the band between the last outside sample and the next
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set d0 [expr {[lindex $values $index] - $final}]
    set d1 [expr {[lindex $values $index+1] - $final}]
    set edge [expr {$d0 > 0.0 ? $band : -$band}]
    set entry [expr {$t0 + ($t1 - $t0)*($d0 - $edge)/($d0 - $d1)}]
    return [expr {max($entry, $from)}]
}

# first sample pair where the series rises to LEVEL, linear in time
proc measure::rise_time {times values level} {
    check_series $times $values
    if {[lindex $values 0] >= $level} {
        return [lindex $times 0]
    }
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] y1 [lrange $values 1 end] {
        if {$y1 >= $level} {
            return [expr {$t0 + ($t1 - $t0)*($level - $y0)/($y1 - $y0)}]
        }
        set t0 $t1
        set y0 $y1
    }
    error "never reaches $level"
}

proc measure::worst {mode values} {
    if {$mode ni {max min}} {
        error "worst takes max or min, got $mode"
    }
    if {[llength $values] == 0} {
        error "no values to pick a worst case from"
    }
    set pick [number [lindex $values 0] "value"]
    foreach value [lrange $values 1 end] {
        set value [number $value "value"]
        set pick [expr {$mode eq "max" ? max($pick, $value) : min($pick, $value)}]
    }
    return $pick
}

# frequency-domain figures

proc measure::crossing_point {freqs values level} {
    check_spectrum $freqs $values "crossing"
    set f0 [lindex $freqs 0]
    set v0 [lindex $values 0]
    set i 0
    foreach f1 [lrange $freqs 1 end] v1 [lrange $values 1 end] {
        if {$v0 >= $level && $v1 < $level} {
            set fraction [expr {($v0 - $level)/($v0 - $v1)}]
            return [list [expr {exp(log($f0) + $fraction*log($f1/$f0))}] $i $fraction]
        }
        set f0 $f1
        set v0 $v1
        incr i
    }
    error "values never fall through $level"
}

proc measure::crossing {freqs values level} {
    return [lindex [crossing_point $freqs $values $level] 0]
}

proc measure::phase_margin {freqs re im} {
    variable pi
    check_spectrum $freqs $re "loop gain"
    if {[llength $im] != [llength $re]} {
        error "loop gain: [llength $re] real parts but [llength $im] imaginary parts"
    }

    set magnitude_db {}
    set phase {}
    set previous {}
    foreach x $re y $im {
        set size [expr {hypot($x, $y)}]
        if {$size == 0.0} {
            error "loop gain is zero at one point"
        }
        lappend magnitude_db [expr {20.0*log10($size)}]
        set angle [expr {atan2($y, $x)*180.0/$pi}]
        if {$previous ne ""} {
            set angle [expr {$angle - 360.0*round(($angle - $previous)/360.0)}]
        }
        lappend phase $angle
        set previous $angle
    }
    if {abs([lindex $phase 0]) > 90.0} {
        error "loop gain at [lindex $freqs 0] Hz has phase [lindex $phase 0] deg; expected T real and positive at low frequency"
    }

    if {[catch {crossing_point $freqs $magnitude_db 0.0} point]} {
        error "loop gain magnitude never falls through 1"
    }
    lassign $point ugf i fraction
    set angle [expr {[lindex $phase $i] + $fraction*([lindex $phase $i+1] - [lindex $phase $i])}]

    # a leading phase at crossover means a flipped imaginary part, not a margin above 180
    if {$angle > 0.0} {
        error "loop gain leads by $angle deg at the unity-gain frequency $ugf Hz; check the sign of the imaginary part"
    }
    return [dict create ugf_hz $ugf pm_deg [expr {180.0 + $angle}]]
}

proc measure::fold_noise {freqs psd fclk band kmax} {
    variable pi
    check_psd $freqs $psd "noise density"
    if {$fclk <= 0.0} {
        error "clock frequency must be positive, got $fclk"
    }
    if {![string is integer -strict $kmax] || $kmax < 1} {
        error "highest harmonic must be a positive integer, got $kmax"
    }
    set top [expr {$kmax % 2 ? $kmax : $kmax - 1}]

    set tail 1.0
    for {set k 1} {$k <= $top} {incr k 2} {
        set tail [expr {$tail - 8.0/($k*$k*$pi*$pi)}]
    }
    set floor [loglog_at $freqs $psd [expr {$top*$fclk}]]

    set folded {}
    foreach f $band {
        if {$f <= 0.0 || $f >= $fclk} {
            error "band frequency $f Hz is not between 0 and the clock $fclk Hz"
        }
        set sum [expr {$tail*$floor}]
        for {set k 1} {$k <= $top} {incr k 2} {
            set weight [expr {4.0/($k*$k*$pi*$pi)}]
            set sum [expr {$sum + $weight*([loglog_at $freqs $psd [expr {$k*$fclk - $f}]] + [loglog_at $freqs $psd [expr {$k*$fclk + $f}]])}]
        }
        lappend folded $sum
    }
    return $folded
}

# exact for power laws between points, trapezoid where a value is zero
proc measure::integrate_psd {freqs psd fmin fmax} {
    check_psd $freqs $psd "noise density"
    if {$fmin >= $fmax} {
        error "integration from $fmin to $fmax Hz is empty"
    }
    lassign [clip $freqs $psd $fmin $fmax loglog_at] grid values

    set power 0.0
    set f0 [lindex $grid 0]
    set s0 [lindex $values 0]
    foreach f1 [lrange $grid 1 end] s1 [lrange $values 1 end] {
        if {$s0 > 0.0 && $s1 > 0.0} {
            set ratio [expr {log($f1/$f0)}]
            set exponent [expr {log($s1/$s0)/$ratio + 1.0}]
            set x [expr {$exponent*$ratio}]
            set growth [expr {abs($x) < 1e-6 ? 1.0 + 0.5*$x + $x*$x/6.0 : (exp($x) - 1.0)/$x}]
            set power [expr {$power + $s0*$f0*$ratio*$growth}]
        } else {
            set power [expr {$power + 0.5*($f1 - $f0)*($s0 + $s1)}]
        }
        set f0 $f1
        set s0 $s1
    }
    return [expr {sqrt($power)}]
}

# netlists and device tables

proc measure::read_lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# element lines of one subcircuit, continuation lines joined, names in lower case
proc measure::subckt_lines {path subckt} {
    set inside 0
    set found 0
    set lines {}
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {[string tolower $name] eq [string tolower $subckt]}]
            if {$inside} { set found 1 }
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation line before any element in $subckt"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    if {!$found} {
        error "$path: no subcircuit $subckt"
    }
    return [lmap line $lines {string tolower $line}]
}

# transistors of a flat subcircuit as {name drain gate source body}
proc measure::subckt_transistors {path subckt} {
    set devices {}
    foreach line [subckt_lines $path $subckt] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string index [lindex $fields 0] 0]
        if {$kind ni {x m}} continue
        if {[llength $fields] < 6 || ![string match *fet* [lindex $fields 5]]} {
            error "$path: $subckt holds [lindex $fields 0], which is not a transistor of the kit"
        }
        lappend devices [lrange $fields 0 4]
    }
    if {[llength $devices] == 0} {
        error "$path: no transistors in $subckt"
    }
    return $devices
}

# total capacitance of the capacitors in a subcircuit that touch net
proc measure::subckt_capacitance {path subckt net} {
    set total 0.0
    foreach line [subckt_lines $path $subckt] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [lindex $fields 0] 0] ne "c"} continue
        if {[llength $fields] < 4} {
            error "$path: capacitor line \"$line\" has no value"
        }
        if {$net in [lrange $fields 1 2]} {
            set total [expr {$total + [spice_number [lindex $fields 3] "capacitor [lindex $fields 0]"]}]
        }
    }
    return $total
}

# one parameter of every device in ngspice's "show" tables, by the device
# name as shown (ngspice cuts long names short)
proc measure::show_values {path parameter} {
    set values [dict create]
    set names {}
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "device"} {
            set names [lrange $fields 1 end]
        } elseif {[lindex $fields 0] eq $parameter && [llength $names]} {
            if {[llength $fields] - 1 != [llength $names]} {
                error "$path: [expr {[llength $fields] - 1}] values of $parameter for [llength $names] devices"
            }
            foreach name $names value [lrange $fields 1 end] {
                dict set values $name [number $value "$parameter of $name"]
            }
            set names {}
        }
    }
    if {[dict size $values] == 0} {
        error "$path: no $parameter table"
    }
    return $values
}

# command scripts

proc measure::command {usage minimum maximum body} {
    global argv argv0
    set name [file tail $argv0]
    if {[llength $argv] < $minimum || [llength $argv] > $maximum} {
        puts stderr "usage: tclsh $usage"
        exit 1
    }
    if {[catch {apply [list argv $body] $argv} figures]} {
        puts stderr "$name: $figures"
        exit 1
    }
    foreach {key value} $figures {
        puts [format "%s = %.6g" $key $value]
    }
    exit 0
}
