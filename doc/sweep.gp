# called by doc/sweep.tcl with out (the doc folder) and data (its data folder)
set terminal pngcairo size 640,400 font ",10"
set grid
set logscale x
set format x '10^{%L}'

set output out.'/curve_frequency.png'
set title 'Output current against harvester frequency, tt, 0.6 V amplitude, V_{OUT} = 1.0 V (model)'
set xlabel 'harvester frequency (Hz)'
set ylabel 'output current (uA)'
set yrange [0:*]
plot data.'/iout_frequency.dat' using 1:2 with linespoints notitle
