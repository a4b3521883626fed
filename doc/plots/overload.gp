# the fullscale bench at each corner: +10 mV, a 20 mV overload, then -10 mV; period means
load dir.'/run.gp'
set terminal pngcairo size 720,560 font "Sans,10"
set output out
set termoption noenhanced
set multiplot layout 2,1
set grid
set xrange [0:4]
set key right top title "corner, recovery" box opaque
set ylabel "output, V"
set title "+10 mV, 20 mV overload held 0.5 ms, -10 mV: period-averaged output"
set object 1 rect from first tover, graph 0 to first trelease, graph 1 behind fc rgb "gray90" fs solid noborder
plot for [c in corners] dir.'/overload_'.c.'.dat' using 1:2 with lines lw 1.5 title columnheader(1)
unset object 1
set key right top title "corner" box opaque
set xrange [trelease:4]
set yrange [-2:2]
set xlabel sprintf("time, ms (release at %g ms)", trelease)
set ylabel "distance from -10 mV output, %"
set title "after the release, against the 0.5 % band"
set arrow from graph 0, first 0.5 to graph 1, first 0.5 nohead dt 2 lc "black"
set arrow from graph 0, first -0.5 to graph 1, first -0.5 nohead dt 2 lc "black"
plot for [c in corners] dir.'/overload_'.c.'.dat' using 1:3 with lines lw 1.5 title c
unset multiplot
