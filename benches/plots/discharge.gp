# PNG of the model bench's discharge on the extracted transistors and on the model, both at tt
set terminal pngcairo size 760,360 font "sans,9"
set output "discharge.png"
set datafile columnheaders
set grid
set xlabel "time (us)"
set key top right
set xrange [0:400]
set arrow 1 from 20, graph 0 to 20, graph 1 nohead dt 3 lc rgb "gray40"
set multiplot layout 1,2 title "Discharge at tt, 3.3 V, 27 C: asleep, DIS rising at 20 us, 1 nF with 200 ohm from 2.8 V (extracted and model)"
set ylabel "electrode (V)"
set yrange [-0.1:3.0]
plot "discharge.dat" using ($1*1e6):2 with lines lw 2 lc 1 title "transistors", \
     "model_discharge.dat" using ($1*1e6):2 with lines lw 2 lc 2 dt 2 title "model"
set ylabel "electrode (V), log scale"
set logscale y
set yrange [1e-3:5]
set arrow 2 from graph 0, first 0.01 to graph 1, first 0.01 nohead dt 3 lc rgb "gray40"
plot "discharge.dat" using ($1*1e6):2 with lines lw 2 lc 1 title "transistors", \
     "model_discharge.dat" using ($1*1e6):2 with lines lw 2 lc 2 dt 2 title "model"
unset multiplot
