# the tran bench's 2 mV step at each corner, means of v(outp,outn) over whole clock periods
load dir.'/run.gp'
set terminal pngcairo size 720,560 font "Sans,10"
set output out
set termoption noenhanced
set multiplot layout 2,1
set grid
set xrange [-0.3:3.5]
set key right bottom title "corner, settling time" box opaque
set ylabel "output, mV"
set title "2 mV input step, period-averaged output"
plot for [c in corners] dir.'/step_'.c.'.dat' using 1:2 with lines lw 1.5 title columnheader(1)
set key right top title "corner" box opaque
set xrange [0:3.5]
set yrange [-2:2]
set xlabel "time after the step, ms"
set ylabel "distance from final value, % of step"
set title "the same, against the 0.5 % band"
set arrow from graph 0, first 0.5 to graph 1, first 0.5 nohead dt 2 lc "black"
set arrow from graph 0, first -0.5 to graph 1, first -0.5 nohead dt 2 lc "black"
plot for [c in corners] dir.'/step_'.c.'.dat' using 1:3 with lines lw 1.5 title c
unset multiplot
