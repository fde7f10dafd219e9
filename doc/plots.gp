# gain_frequency.png, start_sequence.png and startup.png are made by this script from
# the data that scripts/plots.tcl extracts from a sign-off run. Both run from the
# project's root.
if (!exists("data")) data = "build/plots"
if (!exists("out")) out = "doc"

set terminal pngcairo size 640,400 font "sans,9"
set grid
set style line 1 linecolor rgb "#1f77b4" linewidth 1.5 pointtype 7 pointsize 0.7
set style line 2 linecolor rgb "#d62728" linewidth 1.5 pointtype 5 pointsize 0.7
set style line 3 linecolor rgb "#2ca02c" linewidth 1.5 pointtype 9 pointsize 0.8
set style line 4 linecolor rgb "#555555" linewidth 1

# gain against frequency
set output out."/gain_frequency.png"
set logscale x
set xrange [800:25000]
set xtics ("1k" 1000, "2k" 2000, "5k" 5000, "10k" 10000, "20k" 20000)
set xlabel "Frequency (Hz)"
set ylabel "Gain (dB)"
set key bottom left
plot data."/gain_frequency.dat" using 1:2 with linespoints linestyle 1 title "tt", \
     "" using 1:3 with linespoints linestyle 2 title "ss", \
     "" using 1:4 with linespoints linestyle 3 title "ff"
unset logscale x
set autoscale x
set xtics autofreq

# start sequence
# The controls are drawn as stacked logic traces with offsets, so the y axis of the
# upper panel carries their names and no scale.
set output out."/start_sequence.png"
set multiplot
set lmargin at screen 0.12
set rmargin at screen 0.96
set xrange [0:*]

set tmargin at screen 0.97
set bmargin at screen 0.58
set format x ""
unset xlabel
set ylabel ""
set yrange [-0.2:4.0]
set ytics ("acquire" 0.4, "release" 1.4, "settle" 2.4, "clk" 3.4)
set grid noytics
unset key
plot data."/start_controls.dat" using 1:($2*0.8 + 3) with lines linestyle 4, \
     "" using 1:($3*0.8 + 2) with lines linestyle 2, \
     "" using 1:($4*0.8 + 1) with lines linestyle 3, \
     "" using 1:($5*0.8) with lines linestyle 1

set tmargin at screen 0.55
set bmargin at screen 0.12
set format x "%g"
set xlabel "Time (ms)"
set ylabel "out - vref (mV)"
set autoscale y
set ytics autofreq
set grid ytics
plot data."/start_output.dat" using 1:2 with lines linestyle 1
unset multiplot
set xrange [*:*]
set lmargin -1
set rmargin -1
set tmargin -1
set bmargin -1

# start-up
set output out."/startup.png"
set logscale x
set xrange [1:1250]
set xlabel "Time (us)"
set ylabel "Reference current (uA)"
set y2label "Supply (V)"
set ytics nomirror
set y2tics
set yrange [0:*]
set y2range [0:2]
set key at graph 0.72, graph 0.4 right
plot data."/startup.dat" using 1:3 with lines linestyle 1 title "current, 10 us ramp", \
     "" using 1:5 with lines linestyle 2 title "current, 1 ms ramp", \
     "" using 1:2 axes x1y2 with lines linestyle 1 dashtype 2 title "supply, 10 us ramp", \
     "" using 1:4 axes x1y2 with lines linestyle 2 dashtype 2 title "supply, 1 ms ramp"
