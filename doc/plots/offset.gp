# residual input offset of the mismatch samples at tt, in 2 uV bins
load dir.'/run.gp'
set terminal pngcairo size 720,380 font "Sans,10"
set output out
set termoption noenhanced
set xrange [-55:55]
set yrange [0:*]
set ytics 1
set grid ytics
set xlabel "residual input offset, uV"
set ylabel "samples"
set title sprintf("Offset at tt, %d mismatch samples: mean %.2f uV, sigma %.2f uV", samples, mean, sigma)
set style fill solid 0.6 border -1
set boxwidth 2
set arrow from -50, graph 0 to -50, graph 1 nohead lw 2 lc "red"
set arrow from 50, graph 0 to 50, graph 1 nohead lw 2 lc "red"
set arrow from mean - 3*sigma, graph 0 to mean - 3*sigma, graph 1 nohead dt 2 lc "black"
set arrow from mean + 3*sigma, graph 0 to mean + 3*sigma, graph 1 nohead dt 2 lc "black"
set label "limit" at -49, graph 0.92 tc "red"
set label "limit" at 41, graph 0.92 tc "red"
set label "mean +- 3 sigma" at mean + 3*sigma + 1, graph 0.92
plot dir.'/offset_hist.dat' using 1:2 with boxes lc rgb "steelblue" notitle
