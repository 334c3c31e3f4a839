# datasheet curves: the model bench at the three corners, the transistor
# halfcycle at tt, the model's sweeps, then gnuplot draws doc/*.png

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root model model_fit.tcl]
set config signoff/kahtra.toml
set corners {tt slow_cold fast_hot}
set out [file join $root build plots]
file delete -force $out
file mkdir $out

proc run {args} {
    puts "+ [join $args]"
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} message]} {
        puts stderr "plots: [lindex $args 0] failed: $message"
        exit 1
    }
}

# fits at every corner, and the transistor output at three output levels; the
# runs' rows are not judged here, so only their files are checked
proc sim {args} {
    puts "+ signoff sim [join $args]"
    catch {exec signoff sim {*}$args >@ stdout 2>@ stderr}
}
sim $config model --corner [join $corners ,] --samples 0 -j 3 --out build/plots/model
sim $config halfcycle --corner tt --samples 0 --at vout=0.5,1.0,1.5 -j 3 --out build/plots/halfcycle

# transistor output against V_OUT at tt, from the sweep's table
set channel [open build/plots/halfcycle/spec/values.csv]
set lines [lrange [split [string trim [read $channel]] \n] 1 end]
close $channel
set points {}
foreach line $lines {
    lassign [split $line ,] row where value unit netlist
    if {$row eq "iout" && [regexp {vout=([0-9.]+)} $where -> level]} {
        dict set points $level $value
    }
}
if {[dict size $points] != 3} {
    puts stderr "plots: the halfcycle sweep gave [dict size $points] output levels"
    exit 1
}
set channel [open $out/iout_vout_transistor.dat w]
foreach level [lsort -real [dict keys $points]] {
    puts $channel "$level [dict get $points $level]"
}
close $channel

# the model's own curves, from each corner's fit
set vvp $out/model_20k.vvp
run iverilog -g2012 -Pkahtra_model_tb.STEP=12.5e-9 -o $vvp model/kahtra_model.sv model/kahtra_model_tb.sv
proc model_iout {folder vdd vout} {
    set here [pwd]
    cd $folder
    if {[catch {exec vvp -n $::vvp +vdd=$vdd +fin=20000 +vout=$vout +halfcycles=2 > sweep.log 2>@1} message]} {
        puts stderr "plots: model in $folder: $message"
        exit 1
    }
    cd $here
    return [log_figure [file join $folder sweep.log] iout_ua]
}
set amplitude {tt 0.6 slow_cold 0.55 fast_hot 0.7}
foreach corner $corners {
    set folder [file join $root build plots model spec model $corner]
    if {![file exists $folder/fit.txt]} {
        puts stderr "plots: no fit at $corner"
        exit 1
    }

    set channel [open $out/iout_vout_$corner.dat w]
    foreach vout {0.5 0.625 0.75 0.875 1.0 1.125 1.25 1.375 1.5} {
        puts $channel "$vout [model_iout $folder [dict get $amplitude $corner] $vout]"
    }
    close $channel

    set channel [open $out/ring_$corner.dat w]
    set fit [open $folder/fit.txt]
    while {[gets $fit line] >= 0} {
        if {[lindex $line 0] eq "ring"} {
            puts $channel "[lindex $line 1] [expr {[lindex $line 2] * 1e-6}]"
        }
    }
    close $fit
    close $channel
}
set channel [open $out/iout_amplitude.dat w]
foreach vdd {0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80} {
    puts $channel "$vdd [model_iout [file join $root build plots model spec model tt] $vdd 1.0]"
}
close $channel

# rail and output current over the half-cycle at tt, on transistors
set folder [file join $root build plots model spec model tt]
bench_deck $root bench/halfcycle.sp $out/halfcycle_wave.sp $folder/header.spice $folder/cells.spice [list \
    ".control" "run" "let vrail = v(xcore.rail)" "let iout = i(vout) * 1e6" "linearize vrail iout" \
    "set wr_singlescale" "wrdata $out/halfcycle_wave.dat vrail iout" ".endc"]
set env(SPICE_USERINIT_DIR) [file join $root build plots model spice]
run ngspice -b $out/halfcycle_wave.sp -o $out/halfcycle_wave.log

# figures of a transistor run, each read once from its log by the model bench's reader
proc printed {log names} {
    foreach name $names {
        if {[catch {log_figure $log $name} value]} {
            puts stderr "plots: $value"
            exit 1
        }
        puts "$name = $value"
    }
}

# n-well to substrate leakage of the stage wells at fast_hot, beside the simulated leak
set folder [file join $root build plots model spec model fast_hot]
bench_deck $root bench/nwell_leak.sp $out/nwell_leak.sp $folder/header.spice $folder/cells.spice
run ngspice -b $out/nwell_leak.sp -o $out/nwell_leak.log
printed $out/nwell_leak.log nwell_pa

# clock duty at each corner, and the power by block at tt, on transistors
foreach corner $corners {
    set folder [file join $root build plots model spec model $corner]
    bench_deck $root bench/clock_duty.sp $out/clock_duty_$corner.sp $folder/header.spice $folder/cells.spice
    run ngspice -b $out/clock_duty_$corner.sp -o $out/clock_duty_$corner.log
    puts "clock duty at $corner:"
    printed $out/clock_duty_$corner.log {vrail period_ns osc_duty_pct clk_high_ns clkb_high_ns clk_duty_pct clkb_duty_pct}
}
set folder [file join $root build plots model spec model tt]
bench_deck $root bench/power_blocks.sp $out/power_blocks.sp $folder/header.spice $folder/cells.spice
run ngspice -b $out/power_blocks.sp -o $out/power_blocks.log
puts "power by block at tt:"
printed $out/power_blocks.log {pin_uw rosc_uw lockout_uw tmux_uw clkgen_uw stage1_uw fbr_uw pout_uw}

run gnuplot -e "out='$root/doc'; data='$out'" [file join $root doc plots.gp]
