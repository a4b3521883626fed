# closed-loop gain over the +-10 mV range: the model between neighbouring levels, and the
# transistors' spot checks (model bench check and tran bench at 0-2 mV, fullscale bench over +-10 mV)
load dir.'/run.gp'
set terminal pngcairo size 720,420 font "Sans,10"
set output out
set termoption noenhanced
set grid
set xrange [-11:11]
set format y "%.3f"
set xlabel "input, centre of each 2 mV interval, mV"
set ylabel "gain, V/V"
set title "Closed-loop gain: model (lines) and transistors (points; +-10 mV plotted at 0)"
set key outside right top box
n = words(corners)
plot for [i=1:n] dir.'/gain_'.word(corners, i).'.dat' using 1:2 with lines lw 1.5 lc i title columnheader(1), \
     for [i=1:n] dir.'/gain_check_'.word(corners, i).'.dat' using 1:2 with points pt 7 ps 1.2 lc i title columnheader(1)
