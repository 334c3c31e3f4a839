# harvester-frequency sweep of the model, fitted at tt by the model bench, then
# gnuplot draws doc/curve_frequency.png

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root model model_fit.tcl]
set out [file join $root build sweep]
file delete -force $out
file mkdir $out
set amplitude 0.6
set vout 1.0

proc run {args} {
    puts "+ [join $args]"
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} message]} {
        puts stderr "sweep: [lindex $args 0] failed: $message"
        exit 1
    }
}

# the fit; the bench's rows are not judged here, so only its fit file is checked
puts "+ signoff sim signoff/kahtra.toml model --corner tt --samples 0"
catch {exec signoff sim signoff/kahtra.toml model --corner tt --samples 0 --out build/sweep/model >@ stdout 2>@ stderr}
set folder [file join $out model spec model tt]
if {![file exists $folder/fit.txt]} {
    puts stderr "sweep: no fit at tt"
    exit 1
}

# the model's step is a fixed share of the half-cycle, so it is built again at each frequency
set channel [open $out/iout_frequency.dat w]
puts $channel "# fin_hz iout_ua pin_uw rail_peak_v"
foreach fin {10 20 50 100 200 500 1e3 2e3 5e3 1e4 2e4 5e4 1e5} {
    set step [format %.6g [expr {0.5 / $fin / 2000.0}]]
    run iverilog -g2012 -Pkahtra_model_tb.STEP=$step -o $out/model.vvp \
        model/kahtra_model.sv model/kahtra_model_tb.sv
    cd $folder
    if {[catch {exec vvp -n $out/model.vvp +vdd=$amplitude +fin=$fin +vout=$vout +halfcycles=2 \
            > $out/model_$fin.log 2>@1} message]} {
        puts stderr "sweep: model at $fin Hz: $message"
        exit 1
    }
    cd $root
    set figures {}
    foreach name {iout_ua pin_uw rail_peak_v} {
        if {[catch {log_figure $out/model_$fin.log $name} value]} {
            puts stderr "sweep: $value"
            exit 1
        }
        lappend figures $value
    }
    puts "[format %g $fin] Hz: iout_ua = [lindex $figures 0]"
    puts $channel "[format %g $fin] [join $figures]"
}
close $channel

run gnuplot -e "out='$root/doc'; data='$out'" [file join $root doc sweep.gp]
