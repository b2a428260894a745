# PNG of the wake bench's wake-up on the extracted transistors and on the model, both fitted at tt
set terminal pngcairo size 760,360 font "sans,9"
set output "wake.png"
set datafile columnheaders
set grid
set xlabel "time (us)"
set ylabel "electrode (V)"
set key bottom right
set yrange [-0.1:3.0]
set arrow 1 from 20, graph 0 to 20, graph 1 nohead dt 3 lc rgb "gray40"
set multiplot layout 1,2 title "Wake-up at tt, 3.3 V, 27 C: EN rising at 20 us, electrode from 0 V to VIN = 2.8 V (extracted and model)"
set title "low-power"
set xrange [0:80]
plot "wake_0.dat" using ($1*1e6):2 with lines lw 2 lc 1 title "transistors", \
     "model_wake_0.dat" using ($1*1e6):2 with lines lw 2 lc 2 dt 2 title "model"
set title "fast"
set xrange [0:40]
plot "wake_1.dat" using ($1*1e6):2 with lines lw 2 lc 1 title "transistors", \
     "model_wake_1.dat" using ($1*1e6):2 with lines lw 2 lc 2 dt 2 title "model"
unset multiplot
