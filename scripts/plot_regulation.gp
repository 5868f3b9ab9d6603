set terminal pngcairo size 900,700 font ",10"
set output out
set multiplot layout 3,1
set lmargin 12
set xrange [0:12.1]
set grid

set ylabel "VOUT (V)"
set yrange [0.95:1.05]
plot data using ($1*1e6):2 with lines lw 1 title "VOUT", \
     0.9825 with lines dt 2 lc rgb "gray" title "window", 1.0182 with lines dt 2 lc rgb "gray" notitle

set ylabel "code"
set yrange [*:*]
plot data using ($1*1e6):4 with steps lw 1 title "units on"

set ylabel "VLO (V)"
set xlabel "time (us)"
plot data using ($1*1e6):3 with lines lw 1 title "VLO"
unset multiplot
