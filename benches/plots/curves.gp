# PNG plots from curves_lp.dat and curves_fast.dat
set terminal pngcairo size 640,400 font "sans,10"
set datafile columnheaders
set grid
set key top center
set xlabel "VIN (V)"

set output "../../doc/adaptive_tails.png"
set ylabel "tail current (uA)"
set title "Input pair tails against VIN, tt, 3.3 V, 27 C (schematic)"
plot "curves_lp.dat" using 1:2 with lines lw 2 title "NMOS tail, low-power", \
     "curves_lp.dat" using 1:3 with lines lw 2 title "PMOS tail, low-power"

set output "../../doc/output_quiescent.png"
set ylabel "current (uA)"
set logscale y
set key top left
set title "Output device and supply current against VIN, tt, 3.3 V, 27 C (schematic)"
plot "curves_lp.dat" using 1:4 with lines lw 2 title "MOP, low-power", \
     "curves_lp.dat" using 1:5 with lines lw 2 title "MON, low-power", \
     "curves_lp.dat" using 1:6 with lines lw 2 title "supply, low-power", \
     "curves_fast.dat" using 1:4 with lines lw 2 dt 2 title "MOP, fast", \
     "curves_fast.dat" using 1:5 with lines lw 2 dt 2 title "MON, fast", \
     "curves_fast.dat" using 1:6 with lines lw 2 dt 2 title "supply, fast"
