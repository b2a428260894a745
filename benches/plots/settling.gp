# PNG of the settle bench's step on the extracted transistors and on the model, both fitted at tt
set terminal pngcairo size 800,500 font "sans,10"
set output "settling.png"
set datafile columnheaders
set grid
set xlabel "time (us)"
set ylabel "electrode (V)"
set key center right
set multiplot layout 1,2 title "Settling, tt, 3.3 V, 27 C, 0.2 V to 2.8 V and back into 1 nF with 200 ohm (extracted and model)"
set title "low-power"
set xrange [0:310]
plot "step_0_full.dat" using ($1*1e6):2 with lines lw 2 lc 1 title "transistors", \
     "model_full_0.dat" using ($1*1e6):2 with lines lw 2 lc 2 dt 2 title "model"
set title "fast"
set xrange [0:110]
plot "step_1_full.dat" using ($1*1e6):2 with lines lw 2 lc 1 title "transistors", \
     "model_full_1.dat" using ($1*1e6):2 with lines lw 2 lc 2 dt 2 title "model"
unset multiplot
