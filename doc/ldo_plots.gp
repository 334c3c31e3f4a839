# called by doc/ldo_plots.tcl with out (the doc folder) and data (its data folder)
set terminal pngcairo size 640,400 font ",10"
set grid
set key off

set output out.'/curve_ldo_psrr.png'
set title 'LDO ripple rejection from V_{IN} to VREG, tt, V_{IN} = 1.0 V, 10 uA, 1 nF (schematic)'
set logscale x
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
plot data.'/ldo_psrr.txt' using 1:2 with lines lw 2
unset logscale x
set format x '%g'

set output out.'/curve_ldo_step.png'
set title 'VREG for a load step from 0.1 to 10 uA at 20 us, tt, V_{IN} = 1.0 V, 1 nF (schematic)'
set xlabel 'time (us)'
set ylabel 'VREG (V)'
plot data.'/ldo_step.txt' using ($1*1e6):2 with lines lw 2
