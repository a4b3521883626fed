# input noise density in each setting at tt, up to the -3 dB corner, as meas/noise.tcl composes it
load dir.'/run.gp'
set terminal pngcairo size 720,420 font "Sans,10"
set output out
set termoption noenhanced
set logscale x
set grid xtics mxtics ytics
set xrange [10:2000]
set xlabel "frequency, Hz"
set ylabel "input noise density, nV/rtHz"
set title "Input noise at tt, each setting (.noise, modulators parked)"
set key outside right top title "setting, floor,\nrms over 10 Hz to f3dB" box
plot for [s in settings] dir.'/noise_set_'.s.'.dat' using 1:2 with linespoints pt 7 ps 0.5 lw 1.5 title columnheader(1)
