# model bench: fits the real-number model from block runs at one corner, then
# runs it at 100 Hz, and at 20 kHz against a transistor halfcycle run of its own

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model_fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set vout 1.0
cd $folder

# ngspice in batch, started beside other runs and waited for; a failed run or an
# error in its log stops the bench
proc spice_start {name} {
    return [open "|ngspice -b $name.sp > $name.log 2>@1" w]
}

proc spice_wait {name channel} {
    if {[catch {close $channel} message]} {
        puts stderr "model: ngspice $name failed: $message"
        exit 1
    }
    check_log $name
}

proc spice {name} {
    spice_wait $name [spice_start $name]
}

proc check_log {name} {
    set channel [open $name.log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted} $line]} {
            puts stderr "model: $name.log: [string trim $line]"
            exit 1
        }
    }
}

proc guarded {what script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "model: $what: $message"
        exit 1
    }
}

# the transistor halfcycle for the agreement runs beside the block runs, so that
# the bench takes the longer of the two and not their sum (two cores for a while)
bench_deck $root bench/halfcycle.sp halfcycle.sp $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
set halfcycle_run [spice_start halfcycle]

# block runs
bench_deck $root model/model_bridge.sp bridge.sp $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
spice bridge
bench_deck $root model/model_ring.sp ring.sp $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
spice ring

# lockout fall point
bench_deck $root model/model_lockout.sp lockout.sp $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
spice lockout
guarded "lockout fit" {
    set v_fall [log_figure lockout.log v_fall]
    if {$v_fall <= 0} {
        error "RUN fell at a rail of $v_fall V"
    }
    set n_off [expr {$vout / $v_fall}]
}

# fits
guarded "bridge fit" {
    lassign [bridge_grid [read_columns model_bridge.txt]] drop_cols drop_grid
}
guarded "capacitance" {
    set c_fly [mim_capacitance $env(SIGNOFF_NETLIST) kahtra_cp_stage]
    set c_rail [mim_capacitance $env(SIGNOFF_NETLIST) kahtra_fbr]
}
guarded "ring fit" {
    set periods [ring_periods [read_columns model_ring.txt]]
    set v_start [start_voltage $periods]
    if {$v_start ne ""} {
        set ring [ring_tables $periods $v_start]
        set k [k_table $periods $c_fly $vout [expr {$vout / $n_off}] $v_start]
    }
}

set channel [open fit.txt w]
puts $channel "c_fly $c_fly"
puts $channel "c_rail $c_rail"
puts $channel "drop_cols $drop_cols"
foreach point $drop_grid {
    puts $channel "drop [join $point]"
}
if {$v_start eq ""} {
    puts $channel "no_start"
} else {
    puts $channel "v_start $v_start"
    puts $channel "lockout_off $n_off"
    foreach point $k {
        puts $channel "k [join $point]"
    }
    foreach point $ring {
        lassign $point v f iq
        puts $channel "ring $v $f"
        puts $channel "quiescent $v $iq"
    }
}
close $channel

# the model, at 100 Hz and at the halfcycle bench's 20 kHz
proc model {fin} {
    global root vdd vout
    set step [expr {0.5 / $fin / 2000.0}]
    guarded "model at $fin Hz" {
        exec iverilog -g2012 -Pkahtra_model_tb.STEP=$step -o model.vvp \
            [file join $root model kahtra_model.sv] [file join $root model kahtra_model_tb.sv]
        exec vvp -n model.vvp +vdd=$vdd +fin=$fin +vout=$vout +halfcycles=2 > model_$fin.log 2>@1
        set iout [log_figure model_$fin.log iout_ua]
    }
    return $iout
}
set iout_100hz [model 100]
set iout_20khz [model 20000]

puts "iout_100hz_ua = [format %.4g $iout_100hz]"
puts "iout_20khz_ua = [format %.4g $iout_20khz]"
puts "lockout_fall_v = [format %.4g $v_fall]"
puts "lockout_n_off = [format %.4g $n_off]"
if {$v_start eq ""} {
    puts "note: the ring never reached full swing on the ramp, so the model delivers nothing"
} else {
    set top [lindex $ring end]
    puts "v_start_v = [format %.4g $v_start]"
    puts "note: k against the rail, [join [lmap point $k {format "%.4f V %.4g" {*}$point}] {, }]"
    puts "ring_top_mhz = [format %.4g [expr {[lindex $top 1] * 1e-6}]]"
    puts "quiescent_top_ua = [format %.4g [expr {[lindex $top 2] * 1e6}]]"
}

# agreement with the transistors
spice_wait halfcycle $halfcycle_run
guarded "halfcycle" {
    set iout_transistor [log_figure halfcycle.log iout_ua]
}
puts "iout_transistor_ua = [format %.4g $iout_transistor]"
puts "agree_pct = [format %.2f [expr {100.0 * abs($iout_20khz - $iout_transistor) / $iout_transistor}]]"
