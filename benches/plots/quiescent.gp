# PNG of quiescent current at each corner, with the spread of the tt mismatch samples
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output "../../doc/quiescent_current.png"
set datafile columnheaders
set grid ytics
set xrange [-0.5:3.5]
set offsets 0, 0, graph 0.1, graph 0.1
set ylabel "supply current including IBIAS (uA)"
set xtics scale 0 rotate by 25 right

stats "quiescent_samples.dat" using 2 name "lp" nooutput
stats "quiescent_samples.dat" using 3 name "fast" nooutput
print sprintf("tt samples, low-power: %d samples, min %.3f uA, mean %.3f uA, max %.3f uA, sigma %.3f uA", \
    lp_records, lp_min, lp_mean, lp_max, lp_ssd)
print sprintf("tt samples, fast: %d samples, min %.3f uA, mean %.3f uA, max %.3f uA, sigma %.3f uA", \
    fast_records, fast_min, fast_mean, fast_max, fast_ssd)

# the tt samples stand beside the nominal tt point
strip = 0.25

set multiplot layout 1, 2 title "Quiescent current at VIN = 1.65 V, four corners, and 20 mismatch samples at tt (schematic)"

set title "low-power"
set key bottom right
plot "quiescent_current.dat" using 0:2:xtic(1) with points pt 7 ps 1.2 lc 1 title "corner, nominal", \
     "quiescent_samples.dat" using (strip):2 with points pt 6 ps 0.7 lc 2 title "tt samples", \
     "+" using (strip):(lp_mean):(lp_min):(lp_max) every ::0::0 with yerrorbars pt 0 lw 1.5 lc 2 notitle, \
     8 with lines lw 2 lc "red" title "limit 8 uA at tt"

set title "fast"
plot "quiescent_current.dat" using 0:3:xtic(1) with points pt 7 ps 1.2 lc 1 title "corner, nominal", \
     "quiescent_samples.dat" using (strip):3 with points pt 6 ps 0.7 lc 2 title "tt samples", \
     "+" using (strip):(fast_mean):(fast_min):(fast_max) every ::0::0 with yerrorbars pt 0 lw 1.5 lc 2 notitle, \
     40 with lines lw 2 lc "red" title "limit 40 uA at tt"
unset multiplot
