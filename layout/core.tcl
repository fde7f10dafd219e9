set outdir build/layout
file mkdir $outdir
cd $outdir

set pitch 0.9
set track_width 0.3
set column_width 0.4
set column_pitch 0.8
set unit_gap 0.6
set ring_clearance 0.7
set module_gap 2.0

proc on_grid {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { return [format %.3fum [on_grid $v]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# m1 to m2, cut centred at x y
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 to m3, cut centred at x y
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# device prototypes from the kit's generators

proc read_mag {name} {
    set strips {}
    set gates {}
    set bbox {1e9 1e9 -1e9 -1e9}
    set layer ""
    set file [open $name.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        if {$layer eq "checkpaint"} continue
        set tall [expr {$y2 - $y1 > $x2 - $x1}]
        foreach var {x1 y1 x2 y2} { set $var [expr {[set $var] / 200.0}] }
        lassign $bbox bx1 by1 bx2 by2
        set bbox [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                      [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        if {$layer ne "viali"} continue
        if {$tall} {
            lappend strips [list [expr {($x1 + $x2) / 2}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        } else {
            lappend gates [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
        }
    }
    close $file
    return [dict create strips [lsort -real -index 0 $strips] gates $gates bbox $bbox]
}

proc prototype {name device w l nf} {
    global proto
    load $name -force
    box 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    save $name
    set geometry [read_mag $name]

    # one m1 bar across the gate contacts
    set x1 1e9
    set x2 -1e9
    foreach gate [dict get $geometry gates] {
        lassign $gate gx1 gy1 gx2 gy2
        set x1 [expr {min($x1, $gx1)}]
        set x2 [expr {max($x2, $gx2)}]
    }
    rect m1 $x1 $gy1 $x2 $gy2
    save $name
    dict set geometry gate [list $x1 $gy1 $x2 $gy2]
    dict set geometry well [string match pfet* $device]
    set proto($name) $geometry
}

# rows and modules

# A row is a list of units {prototype strip_nets gate_net}, placed left to right
# about x = 0 with their gate bars level. Source and drain nets get m2 tracks
# across the strips, below the gate bars, and gate nets get tracks above them.
# Nets in pairs (one on each half) share a track, and the two nets of twist
# swap tracks at x = 0, so that both of each pair see the same neighbours.
proc row_plan {units {pairs {}} {twist {}}} {
    global proto pitch unit_gap
    set width 0
    foreach unit $units {
        lassign [dict get $proto([lindex $unit 0]) bbox] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $unit_gap}]
    }
    # room at x = 0 for the twist's jogs
    set axis_gap [expr {[llength $twist] ? 2.8 : 0.0}]
    set width [expr {$width - $unit_gap + $axis_gap}]

    set sd_nets {}
    set gate_nets {}
    foreach unit $units {
        foreach net [lindex $unit 1] {
            if {$net ni $sd_nets} { lappend sd_nets $net }
        }
        if {[lindex $unit 2] ni $gate_nets} { lappend gate_nets [lindex $unit 2] }
    }

    # rails last, so that every row's lowest track, which faces the next row's
    # gate tracks or the body track, is the same for both nets of a pair
    set rails [lmap net $sd_nets { expr {$net in {vdd vss} ? $net : [continue]} }]
    set sd_nets [concat [lmap net $sd_nets { expr {$net in {vdd vss} ? [continue] : $net} }] $rails]

    # local y = 0 at the gate bars' lower edge
    set top_strip 1e9
    set bottom 0
    foreach unit $units {
        set geometry $proto([lindex $unit 0])
        set shift [expr {-[lindex [dict get $geometry gate] 1]}]
        foreach strip [dict get $geometry strips] {
            set top_strip [expr {min($top_strip, [lindex $strip 2] + $shift)}]
        }
        set bottom [expr {min($bottom, [lindex [dict get $geometry bbox] 1] + $shift)}]
    }
    set tracks {}
    set y [expr {$top_strip - 0.35}]
    foreach net $sd_nets {
        if {[dict exists $tracks $net]} continue
        dict set tracks $net $y
        foreach {left right} $pairs {
            if {$net eq $left} { dict set tracks $right $y }
            if {$net eq $right} { dict set tracks $left $y }
        }
        set y [expr {$y - $pitch}]
    }
    set bottom [expr {min($bottom, $y + $pitch - 0.4)}]
    set gate_tracks {}
    set y 0.85
    foreach net $gate_nets {
        dict set gate_tracks $net $y
        set y [expr {$y + $pitch}]
    }
    set top [expr {$y - $pitch + 0.4}]
    return [dict create units $units width $width sd $tracks gate $gate_tracks \
        bottom $bottom top $top twist $twist axis_gap $axis_gap]
}

# Draws a row with its gate bar level at y0. Returns {net x_min x_max y reach}
# for every track, where reach says whether the track may run on to its column.
proc row_draw {plan y0} {
    global proto unit_gap
    set x [expr {-[dict get $plan width] / 2.0}]
    set twist [dict get $plan twist]
    set reach {}
    set units [dict get $plan units]
    set middle [expr {[llength $units] / 2}]
    foreach unit $units {
        if {[incr middle -1] == -1} {
            set x [expr {$x + [dict get $plan axis_gap]}]
        }
        lassign $unit name nets gate_net
        set geometry $proto($name)
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$y0 - [lindex [dict get $geometry gate] 1]}]
        box 0 0 0 0
        getcell $name child 0 0 parent [um $ox] [um $oy]

        foreach strip [dict get $geometry strips] net $nets {
            lassign $strip sx sy1 sy2
            set sx [expr {$sx + $ox}]
            set track_net $net
            if {$net in $twist && $sx > 0} {
                set track_net [lindex $twist [expr {1 - [lsearch $twist $net]}]]
            }
            set ty [expr {$y0 + [dict get $plan sd $track_net]}]
            if {$ty - 0.16 < $sy1 + $oy} {
                rect m1 [expr {$sx - 0.115}] [expr {$ty - 0.16}] [expr {$sx + 0.115}] [expr {$sy1 + $oy + 0.01}]
            }
            via1 $sx $ty
            dict lappend reach $net $sx
        }

        lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
        set gx [expr {$ox + ($gx1 + $gx2) / 2}]
        set ty [expr {$y0 + [dict get $plan gate $gate_net]}]
        rect m1 [expr {$gx - 0.13}] [expr {$gy2 + $oy - 0.01}] [expr {$gx + 0.13}] [expr {$ty + 0.1}]
        via1 $gx $ty
        dict lappend reach $gate_net $gx
        set x [expr {$x + $bx2 - $bx1 + $unit_gap}]
    }

    set tracks {}
    set sd [dict get $plan sd]
    foreach net [dict keys $sd] {
        set xs [lsort -real [dict get $reach $net]]
        set y [expr {$y0 + [dict get $sd $net]}]
        if {$net ni $twist} {
            lappend tracks [list $net [lindex $xs 0] [lindex $xs end] $y 1]
        }
    }
    if {[llength $twist]} {
        # the first net jogs over on m3, the second under on m1
        lassign $twist over under
        set y_over [expr {$y0 + [dict get $sd $over]}]
        set y_under [expr {$y0 + [dict get $sd $under]}]
        set xs [lsort -real [dict get $reach $over]]
        lappend tracks [list $over [lindex $xs 0] -1.0 $y_over 1] [list $over 1.0 [lindex $xs end] $y_under 0]
        via2 -1.0 $y_over
        via2 1.0 $y_under
        rect m3 -1.2 [expr {$y_over - 0.2}] 1.2 [expr {$y_over + 0.2}]
        rect m3 0.8 [expr {min($y_over, $y_under) - 0.2}] 1.2 [expr {max($y_over, $y_under) + 0.2}]
        set xs [lsort -real [dict get $reach $under]]
        lappend tracks [list $under [lindex $xs 0] 0.0 $y_under 0] [list $under 0.0 [lindex $xs end] $y_over 1]
        via1 0.0 $y_under
        via1 0.0 $y_over
        rect m1 -0.13 [expr {min($y_over, $y_under)}] 0.13 [expr {max($y_over, $y_under)}]
    }
    dict for {net y} [dict get $plan gate] {
        set xs [lsort -real [dict get $reach $net]]
        lappend tracks [list $net [lindex $xs 0] [lindex $xs end] [expr {$y0 + $y}] 1]
    }
    return $tracks
}

# A module is a stack of rows inside one guard ring, tied to its body net by a
# track on m2 across the ring's sides. Returns its tracks, its height and its
# half width.
proc module {rows body well y0} {
    global pitch ring_clearance
    set plans {}
    set width 0
    foreach row $rows {
        set plan [row_plan {*}$row]
        lappend plans $plan
        set width [expr {max($width, [dict get $plan width])}]
    }

    set ring_half [expr {$width / 2.0 + $ring_clearance + 0.2}]
    set y [expr {$y0 + 0.5 + $ring_clearance + $pitch}]
    set body_y [expr {$y - $pitch}]
    set tracks {}
    foreach plan $plans {
        set level [expr {$y - [dict get $plan bottom]}]
        lappend tracks {*}[row_draw $plan $level]
        set y [expr {$level + [dict get $plan top] + 0.3}]
    }
    set top [expr {$y + $ring_clearance + 0.2}]
    set bottom [expr {$y0 + 0.3}]

    # guard ring, centre line of its contacts
    set rules [dict merge $::sky130::ruleset \
        [dict create poly_type poly poly_contact_type pc viagl 100 viagr 100 viagt 0 viagb 0]]
    if {$well} {
        set rules [dict merge $rules [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]]
    } else {
        set rules [dict merge $rules [dict create plus_diff_type psd plus_contact_type psc sub_type psub]]
    }
    set cy [expr {($top + $bottom) / 2}]
    box [um 0] [um $cy] [um 0] [um $cy]
    sky130::guard_ring [on_grid [expr {2 * $ring_half}]] [on_grid [expr {$top - $bottom}]] $rules
    if {$well} {
        rect nwell [expr {-$ring_half - 0.6}] [expr {$bottom - 0.6}] [expr {$ring_half + 0.6}] [expr {$top + 0.6}]
    }
    via1 [expr {-$ring_half}] $body_y
    via1 $ring_half $body_y
    lappend tracks [list $body [expr {-$ring_half}] $ring_half $body_y 1]
    return [list $tracks [expr {$top + 0.6 - $y0}] [expr {$ring_half + 0.6}]]
}

proc plain {units} { return [list $units] }

# the modulator, mirror-symmetric about x = 0: a, ya, yb on the left half and
# b, yb, ya on the right, each switch between its two half-width dummies
proc modulator {switch dummy a b ya yb phase1 phase1b phase2 phase2b} {
    set left [list \
        [list $dummy [list $a $a] $phase2b] [list $switch [list $a $yb] $phase2] [list $dummy [list $yb $yb] $phase2b] \
        [list $dummy [list $a $a] $phase1b] [list $switch [list $a $ya] $phase1] [list $dummy [list $ya $ya] $phase1b]]
    set mirror [dict create $a $b $b $a $ya $yb $yb $ya]
    set right {}
    foreach unit [lreverse $left] {
        lassign $unit name nets gate
        set mirrored {}
        foreach net [lreverse $nets] {
            lappend mirrored [dict get $mirror $net]
        }
        lappend right [list $name $mirrored $gate]
    }
    return [list [list [concat $left $right] [list $a $b] [list $ya $yb]]]
}

# draw

prototype pair_unit sky130_fd_pr__nfet_01v8 10 0.5 2
prototype cascode_unit sky130_fd_pr__nfet_01v8_lvt 10 0.5 2
prototype tail_unit sky130_fd_pr__nfet_01v8 2 8 10
prototype source_unit sky130_fd_pr__pfet_01v8 4 8 3
prototype pcascode_unit sky130_fd_pr__pfet_01v8 8 8 1
prototype ncascode_unit sky130_fd_pr__nfet_01v8 4 4 1
prototype mirror_unit sky130_fd_pr__nfet_01v8 5 8 2
prototype nswitch sky130_fd_pr__nfet_01v8_lvt 3 0.15 1
prototype nswitch_dummy sky130_fd_pr__nfet_01v8_lvt 1.5 0.15 1
prototype pswitch sky130_fd_pr__pfet_01v8_lvt 3 0.35 1
prototype pswitch_dummy sky130_fd_pr__pfet_01v8_lvt 1.5 0.35 1

load core -force

set pair_dummy {pair_unit {vss vss vss} vss}
set m1 {pair_unit {tail dp tail} gp}
set m2 {pair_unit {tail dn tail} gn}
set mk_dummy {cascode_unit {vss vss vss} vss}
set mk1 {cascode_unit {dp fp dp} vcn}
set mk2 {cascode_unit {dn fn dn} vcn}

set modules [list \
    [list [modulator nswitch nswitch_dummy sum_p sum_n gp gn p1 p1b p2 p2b] vss 0] \
    [list [modulator pswitch pswitch_dummy sum_p sum_n gp gn p1b p1 p2b p2] vdd 1] \
    [list [list \
        [plain [list $pair_dummy $m1 $m2 $m2 $m1 $m1 $m2 $m2 $m1 $m1 $m2 $pair_dummy]] \
        [plain [list $pair_dummy $m2 $m1 $m1 $m2 $m2 $m1 $m1 $m2 $m2 $m1 $pair_dummy]]] vss 0] \
    [list [list \
        [plain {{tail_unit {vss tail vss tail vss tail vss tail vss tail vss} vbn}}] \
        [plain {{tail_unit {vss tail vss tail vss tail vss tail vss tail vss} vbn}}] \
        [plain {{tail_unit {vss tail vss tail vss tail vss tail vss tail vss} vbn}}] \
        [plain {{tail_unit {vss tail vss tail vss tail vss tail vss tail vss} vbn}}]] vss 0] \
    [list [list \
        [plain [list $mk_dummy $mk1 $mk2 $mk2 $mk1 $mk2 $mk_dummy]] \
        [plain [list $mk_dummy $mk2 $mk1 $mk1 $mk2 $mk1 $mk_dummy]]] vss 0] \
    [list [list \
        [plain {{ncascode_unit {trim_p mir} vcn} {ncascode_unit {ota_out trim_n} vcn}}] \
        [plain {{ncascode_unit {trim_n ota_out} vcn} {ncascode_unit {mir trim_p} vcn}}] \
        [plain {{mirror_unit {m1_1 trim_p m1_1} mir} {mirror_unit {m2_1 trim_n m2_1} mir}
                {mirror_unit {m2_2 m2_1 m2_2} mir} {mirror_unit {m1_2 m1_1 m1_2} mir}}] \
        [plain {{mirror_unit {m1_3 m1_2 m1_3} mir} {mirror_unit {m2_3 m2_2 m2_3} mir}
                {mirror_unit {vss m2_3 vss} mir} {mirror_unit {vss m1_3 vss} mir}}]] vss 0] \
    [list [modulator nswitch nswitch_dummy fp fn cp cn p1 p1b p2 p2b] vss 0] \
    [list [modulator pswitch pswitch_dummy fp fn cp cn p1b p1 p2b p2] vdd 1] \
    [list [list \
        [plain {{source_unit {vdd fp vdd fp} vbp} {source_unit {fn vdd fn vdd} vbp}}] \
        [plain {{source_unit {vdd fn vdd fn} vbp} {source_unit {fp vdd fp vdd} vbp}}] \
        [plain {{source_unit {vdd fp vdd fp} vbp} {source_unit {fn vdd fn vdd} vbp}}] \
        [plain {{source_unit {vdd fn vdd fn} vbp} {source_unit {fp vdd fp vdd} vbp}}]] vdd 1] \
    [list [list \
        [plain {{pcascode_unit {cp mir} vcp} {pcascode_unit {ota_out cn} vcp}}] \
        [plain {{pcascode_unit {cn ota_out} vcp} {pcascode_unit {mir cp} vcp}}]] vdd 1]]

set y 0
set tracks {}
set extents {}
foreach entry $modules {
    lassign $entry rows body well
    lassign [module $rows $body $well $y] module_tracks height half_width
    lappend tracks {*}$module_tracks
    lappend extents [list $y [expr {$y + $height}] $half_width]
    set y [expr {$y + $height + $module_gap}]
}

# m3 columns, mirrored about x = 0: left nets on the left, their mates on the
# right, shared nets on both sides, each as close to the modules as it can go
set left  {sum_p gp dp fp cp trim_p mir m1_1 m1_2 m1_3}
set right {sum_n gn dn fn cn trim_n ota_out m2_1 m2_2 m2_3}
set shared {vss vdd p1 p1b p2 p2b vbn vbp vcp vcn tail}
set ports {vdd vss sum_p sum_n ota_out p1 p1b p2 p2b vbn vbp vcp vcn trim_p trim_n}

set reaching {}
foreach track $tracks {
    lassign $track net x1 x2 y reach
    if {$reach} { dict lappend reaching $net $y }
}

set groups {}
foreach net [concat $shared $left] {
    set mate [expr {$net in $left ? [lindex $right [lsearch $left $net]] : $net}]
    set ys {}
    set needed 0
    foreach member [lsort -unique [list $net $mate]] {
        set member_ys [dict get $reaching $member]
        if {$member in $ports || [llength $member_ys] > 1} { set needed 1 }
        lappend ys {*}$member_ys
    }
    if {!$needed} continue
    set ys [lsort -real $ys]
    lappend groups [list $net $mate [lindex $ys 0] [expr {max([lindex $ys end], [lindex $ys 0] + 2.0)}]]
}

set columns {}
set placed {}
foreach group [lsort -command {apply {{a b} {
        expr {[lindex $a 3] - [lindex $a 2] < [lindex $b 3] - [lindex $b 2] ? -1 : 1}}}} $groups] {
    lassign $group net mate y1 y2
    set base 0
    foreach extent $extents {
        lassign $extent bottom top half_width
        if {$bottom < $y2 + 1.0 && $top > $y1 - 1.0} {
            set base [expr {max($base, $half_width)}]
        }
    }
    set x [expr {$base + 1.0 + $column_width / 2}]
    while 1 {
        set free 1
        foreach other $placed {
            lassign $other ox oy1 oy2
            if {abs($x - $ox) < $column_pitch - 0.01 && $oy1 < $y2 + 1.0 && $oy2 > $y1 - 1.0} { set free 0 }
        }
        if {$free} break
        set x [expr {$x + $column_pitch}]
    }
    lappend placed [list $x $y1 $y2]
    if {$net eq $mate} {
        dict set columns $net [list [expr {-$x}] $x]
    } else {
        dict set columns $net [list [expr {-$x}]]
        dict set columns $mate [list $x]
    }
    foreach member [lsort -unique [list $net $mate]] {
        foreach cx [dict get $columns $member] {
            rect m3 [expr {$cx - $column_width / 2}] [expr {$y1 - 0.2}] [expr {$cx + $column_width / 2}] [expr {$y2 + 0.2}]
        }
    }
}

foreach track $tracks {
    lassign $track net x1 x2 y reach
    if {$reach && [dict exists $columns $net]} {
        foreach cx [dict get $columns $net] {
            set x1 [expr {min($x1, $cx)}]
            set x2 [expr {max($x2, $cx)}]
            via2 $cx $y
        }
    }
    rect m2 [expr {$x1 - 0.16}] [expr {$y - $track_width / 2}] [expr {$x2 + 0.16}] [expr {$y + $track_width / 2}]
}

# inner nets named on one of their tracks
set named {}
foreach track $tracks {
    lassign $track net x1 x2 y reach
    if {$net in $ports || $net in $named} continue
    set x [expr {($x1 + $x2) / 2}]
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal2
    lappend named $net
}

# ports on the columns' upper ends
set index 1
foreach net $ports {
    set cx [lindex [dict get $columns $net] 0]
    foreach group $groups {
        if {$net in [lrange $group 0 1]} { set top [lindex $group 3] }
    }
    box [um [expr {$cx - 0.2}]] [um [expr {$top - 0.2}]] [um [expr {$cx + 0.2}]] [um [expr {$top + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "core: [box width] x [box height] internal units"
save core
gds write core.gds
quit -noprompt
