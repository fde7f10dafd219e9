package require Tcl 8.6

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh thd3sigma.tcl CORE_NETLIST OUT_NETLIST"
    exit 2
}
lassign $argv source target

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set core [slurp $source]
set kit [slurp $env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_global.spice]
regexp {\.subckt chopper .*?\n\.ends} $core chopper

# kit matching constants, V um for one device
proc matching {device} {
    regexp "sw_mm_vth0_sky130_fd_pr__$device = (\\S+)" $::kit -> value
    return $value
}

proc size {text name} {
    regexp -line "^$name \[^\n\]* L=(\\S+) W=(\\S+)" $text -> length width
    return [list $width $length]
}

# nfet_01v8 scales its mismatch term by these size factors; the lvt and pfet models do not
proc nfet_factor {width length} {
    expr {(0.008*8/$length + 0.992) * (0.035*7/$width + 0.965) * (0.001*56/($width*$length) + 0.999)}
}

# pair and mirror
set nfet [matching nfet_01v8]
lassign [size $core XM1] width length
set pair [expr {3 * sqrt(2) * [nfet_factor $width $length] * $nfet / sqrt($width * $length)}]
set stack [regexp -all -line {^XMM2} $core]
lassign [size $core XMM2a] width length
set mirror [expr {3 * sqrt(2) * [nfet_factor $width $length] * $nfet / sqrt($width * $length * $stack)}]

# input modulator, its summing node with the pair gate, and the lvt gate oxide
set node 2.0e-12
set gate_share [expr {0.33e-12 / $node}]
set cox_n [expr {3.9 * 8.854e-12 / 4.148e-9 * 1e-12}]
set cox_p [expr {3.9 * 8.854e-12 / 4.23e-9 * 1e-12}]

# A switch moves Cox W L dVt more charge at each edge. A dummy keeps it on its node and gives half as
# chopped offset; a main switch splits it between summing node and gate, which leaves the gate's share.
set sum 0.0
foreach {name cox device weight count} [list \
        XMN1 $cox_n nfet_01v8_lvt $gate_share 4 XMP1 $cox_p pfet_01v8_lvt $gate_share 4 \
        XMN1l $cox_n nfet_01v8_lvt 0.5 8 XMP1l $cox_p pfet_01v8_lvt 0.5 8] {
    lassign [size $chopper $name] width length
    set charge [expr {$cox * [matching $device] * sqrt($width * $length)}]
    set sum [expr {$sum + $count * pow($weight * $charge, 2)}]
}
set modulator [expr {3 * sqrt($sum) / $node}]

# offset sources in the core
# The pair's offset is chopped and comes out as the offset triangle at ota_out; the mirror's is not,
# and the servo trims its DC. Both signs of the pair and the mirror together are run, from the Makefile.
regsub -line {^(XM1 \S+) gp } $core {\1 gp_offset } core
regsub -all -line {^(XMM2\S* \S+) mir } $core {\1 mir_offset } core
set sources [format "vpair_offset gp_offset gp {offset_sign*%.4e}\nvmirror_offset mir_offset mir {-offset_sign*%.4e}\n" \
        [expr {$pair + $modulator}] $mirror]
set start [string first ".subckt core " $core]
set end [string first "\n.ends" $core $start]
set core [string replace $core $end $end "\n$sources"]

set channel [open $target w]
puts -nonewline $channel $core
close $channel
puts [format "3 sigma offsets: pair %.3f mV, input modulator %.3f mV, mirror %.3f mV" \
        [expr {$pair * 1e3}] [expr {$modulator * 1e3}] [expr {$mirror * 1e3}]]
