# the LDO's datasheet curves: ripple rejection and the load step at tt (schematic),
# drawn by gnuplot into doc/curve_ldo_psrr.png and doc/curve_ldo_step.png

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out build/ldo_plots
file delete -force $out
file mkdir $out

if {[catch {exec signoff sim signoff/kahtra.toml ldo_psrr ldo_step --corner tt --samples 0 -j 2 \
        --out $out >@ stdout 2>@ stderr} message]} {
    puts stderr "ldo_plots: signoff sim: $message"
}
foreach {bench file} {ldo_psrr ldo_psrr.txt ldo_step ldo_step.txt} {
    set path $out/spec/$bench/tt/$file
    if {![file readable $path]} {
        puts stderr "ldo_plots: $bench wrote no $file"
        exit 1
    }
    file copy -force $path $out/$file
}
if {[catch {exec gnuplot -e "out='$root/doc'; data='$root/$out'" doc/ldo_plots.gp >@ stdout 2>@ stderr} message]} {
    puts stderr "ldo_plots: gnuplot: $message"
    exit 1
}
