# PNG of phase margin against load from tt/ and ss_3v0_m20c/phase_margin.dat
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output "../../doc/phase_margin.png"
set datafile columnheaders
set grid
set logscale x
set xrange [90:1100]
set xtics (100, 150, 200, 300, 500, 700, 1000)
set yrange [20:110]
set xlabel "load capacitance, in series with 200 ohm (pF)"
set ylabel "phase margin (deg)"

set multiplot layout 1, 2 title "Phase margin of the unity-gain loop, tt (3.3 V, 27 C) and ss_3v0_m20c (3.0 V, -20 C) (schematic)"
set arrow 1 from graph 0, first 45 to graph 1, first 45 nohead lw 2 lc "red"
set label 1 "limit 45 deg" at 100, 47.5
set arrow 2 from graph 0, first 60 to graph 1, first 60 nohead lw 1 dt 2 lc "red"
set label 2 "own margin row 60 deg" at 100, 62.5 front

set title "low-power"
set key at graph 0.97, graph 0.27 right top
plot "tt/phase_margin.dat" using 1:2 with linespoints lw 1.5 lc 1 pt 7 ps 0.6 title "tt, VIN 0.2 V", \
     "tt/phase_margin.dat" using 1:3 with linespoints lw 1.5 lc 2 pt 7 ps 0.6 title "tt, VIN VDD/2", \
     "tt/phase_margin.dat" using 1:4 with linespoints lw 1.5 lc 3 pt 7 ps 0.6 title "tt, VIN VDD - 0.2 V", \
     "ss_3v0_m20c/phase_margin.dat" using 1:2 with linespoints lw 1.5 lc 1 dt 2 pt 6 ps 0.6 title "ss_3v0_m20c, VIN 0.2 V", \
     "ss_3v0_m20c/phase_margin.dat" using 1:3 with linespoints lw 1.5 lc 2 dt 2 pt 6 ps 0.6 title "ss_3v0_m20c, VIN VDD/2", \
     "ss_3v0_m20c/phase_margin.dat" using 1:4 with linespoints lw 1.5 lc 3 dt 2 pt 6 ps 0.6 title "ss_3v0_m20c, VIN VDD - 0.2 V"

set title "fast"
unset key
plot "tt/phase_margin.dat" using 1:5 with linespoints lw 1.5 lc 1 pt 7 ps 0.6, \
     "tt/phase_margin.dat" using 1:6 with linespoints lw 1.5 lc 2 pt 7 ps 0.6, \
     "tt/phase_margin.dat" using 1:7 with linespoints lw 1.5 lc 3 pt 7 ps 0.6, \
     "ss_3v0_m20c/phase_margin.dat" using 1:5 with linespoints lw 1.5 lc 1 dt 2 pt 6 ps 0.6, \
     "ss_3v0_m20c/phase_margin.dat" using 1:6 with linespoints lw 1.5 lc 2 dt 2 pt 6 ps 0.6, \
     "ss_3v0_m20c/phase_margin.dat" using 1:7 with linespoints lw 1.5 lc 3 dt 2 pt 6 ps 0.6
unset multiplot
