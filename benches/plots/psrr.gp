# PNG of supply rejection from tt/psrr.dat
set terminal pngcairo size 800,500 font "sans,10"
set output "../../doc/psrr.png"
set datafile columnheaders
set grid
set logscale x
set format x "10^{%L}"
set xrange [10:1e7]
set yrange [30:90]
set xlabel "ripple frequency (Hz)"
set ylabel "rejection (dB)"
set key bottom left
set title "Supply rejection, tt, 3.3 V, 27 C, unity gain, 1 nF with 200 ohm, VIN = VDD/2 (schematic)"

# limit of the specification, 40 dB at 10 kHz
set arrow from 1e4, graph 0 to 1e4, 40 nohead dt 2 lw 1.5 lc "black"
set label "limit 40 dB at 10 kHz" at 1e4, 40 point pt 7 ps 1.2 lc "black" offset 1, -0.5

plot "tt/psrr.dat" using 1:2 with lines lw 2 lc 1 title "VDD, low-power", \
     "tt/psrr.dat" using 1:3 with lines lw 2 lc 2 title "VSS, low-power", \
     "tt/psrr.dat" using 1:4 with lines lw 2 lc 1 dt 2 title "VDD, fast", \
     "tt/psrr.dat" using 1:5 with lines lw 2 lc 2 dt 2 title "VSS, fast"
