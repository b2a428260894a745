# PNG of settling time and quiescent current against the reference current, from the values that
# signoff sim leaves for the settle and iq benches swept over iref (extracted)
set terminal pngcairo size 900,460 font "sans,10" noenhanced
set output "reference.png"
set datafile separator ","
set grid
set key top right font ",9"
set xlabel "reference current on IBIAS (uA)"

reference(where) = real(where[strstrt(where, "=") + 1:strlen(where) - 1])
corner(where) = where[1:strstrt(where, " ") - 1]
pick(row, wanted) = (strcol(1) eq row && corner(strcol(2)) eq wanted) ? reference(strcol(2)) : NaN
corners = "tt ss_3v0_85c ss_3v0_m20c ff_3v6_m20c"

set multiplot layout 1,2 title "Sensitivity to the reference current (extracted; limits dashed)"
set title "settling, 0.2 V to 2.8 V and back, 1 nF with 200 ohm"
set ylabel "settling time (us)"
set logscale y
set yrange [4:200]
set ytics (5, 10, 15, 20, 25, 40, 60, 100, 150)
plot for [i = 1:words(corners)] "settle.csv" using (pick("settle_lp", word(corners, i))):3 smooth unique \
         with linespoints lw 2 lc i title "low-power, ".word(corners, i), \
     for [i = 1:words(corners)] "settle.csv" using (pick("settle_fast", word(corners, i))):3 smooth unique \
         with linespoints lw 2 lc i dt 2 pt 6 title "fast", \
     100 with lines lc "black" dt 2 notitle, 25 with lines lc "black" dt 2 notitle
set title "quiescent current, VIN = 1.65 V"
set ylabel "supply current (uA)"
set key center right
set logscale y
set yrange [3:60]
set ytics (3, 4, 5, 6, 8, 10, 15, 20, 30, 40, 60)
plot for [i = 1:3] "iq.csv" using (pick("iq_lp", word(corners, i))):3 smooth unique \
         with linespoints lw 2 lc i title "low-power, ".word(corners, i), \
     for [i = 1:3] "iq.csv" using (pick("iq_fast", word(corners, i))):3 smooth unique \
         with linespoints lw 2 lc i dt 2 pt 6 title "fast", \
     8 with lines lc "black" dt 2 notitle, 40 with lines lc "black" dt 2 notitle
unset multiplot
