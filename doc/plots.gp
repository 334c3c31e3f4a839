# called by doc/plots.tcl with out (the doc folder) and data (its data folder)
set terminal pngcairo size 640,400 font ",10"
set grid
set key top left

set output out.'/curve_halfcycle.png'
set title 'Rail and output current over the halfcycle run, lead-in and measured half-cycle, tt, V_{OUT} = 1.0 V (transistors)'
set xlabel 'time (us)'
set ylabel 'rail (V)'
set y2label 'output current (uA)'
set ytics nomirror
set y2tics
plot data.'/halfcycle_wave.dat' using ($1*1e6):2 with lines lw 1 title 'V_{RAIL}', \
     '' using ($1*1e6):3 axes x1y2 with lines lw 1 title 'I_{OUT}'
unset y2label
unset y2tics
set ytics mirror

set output out.'/curve_iout_vout.png'
set title 'Output current against V_{OUT}, 20 kHz half-cycle'
set xlabel 'V_{OUT} (V)'
set ylabel 'output current (uA)'
set key top right
plot data.'/iout_vout_tt.dat' with linespoints title 'tt, 0.6 V (model)', \
     data.'/iout_vout_slow_cold.dat' with linespoints title 'slow\_cold, 0.55 V (model)', \
     data.'/iout_vout_fast_hot.dat' with linespoints title 'fast\_hot, 0.7 V (model)', \
     data.'/iout_vout_transistor.dat' with points pt 7 ps 1.5 title 'tt, 0.6 V (transistors)'

set output out.'/curve_iout_amplitude.png'
set title 'Output current against harvester amplitude, tt, 20 kHz, V_{OUT} = 1.0 V (model)'
set xlabel 'amplitude (V)'
set ylabel 'output current (uA)'
set key top left
plot data.'/iout_amplitude.dat' with linespoints notitle

set output out.'/curve_ring.png'
set title 'Ring frequency against the rail, loaded ring on a ramped rail (transistors)'
set xlabel 'rail, mean over a period (V)'
set ylabel 'frequency (MHz)'
plot data.'/ring_tt.dat' with lines lw 2 title 'tt', \
     data.'/ring_slow_cold.dat' with lines lw 2 title 'slow\_cold', \
     data.'/ring_fast_hot.dat' with lines lw 2 title 'fast\_hot'
