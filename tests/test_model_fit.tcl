# tests of model/model_fit.tcl on written runs with known answers
set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
source [file join [file dirname $here] model model_fit.tcl]

proc near {a b tolerance} {
    expr {[string is double -strict $a] && abs($a - $b) <= $tolerance * abs($b)}
}

# columns, appended runs and their repeated headers
set columns [read_columns [file join $here cases model_columns.txt]]
check columns_appended [expr {[dict get $columns vrail] eq {0.39 0.58 0.30 0.55}}] [dict get $columns vrail]
check garbled_value_fails [catch {read_columns [file join $here cases model_columns_garbled.txt]}] "a garbled value was read"
check short_row_fails [catch {read_columns [file join $here cases model_columns_short.txt]}] "a short row was read"
check missing_file_fails [catch {read_columns [file join $here cases no_such_run.txt]}] "a missing run was read"

# a ring of 1 us period on a 0.5 V rail, 10 uA into the rail and 1 uA out,
# sampled every 10 ns with a swing of 2 to 98 % of the rail; CLK high from 5 to
# 45 % of the period and CLKB from 55 to 95 %, or CLKB dead, or CLKB high from 40 %
proc ring_run {period rail irail iout {swing 0.96} {phases apart}} {
    set data [dict create time {} vrail {} vosc {} vclk {} vclkb {} qrail {} qout {} qv {}]
    set clkb_from [expr {$phases eq "overlap" ? 0.40 : 0.55}]
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$n * 10e-9}]
        set phase [expr {fmod($t / $period, 1.0)}]
        set vosc [expr {$rail * (0.5 + 0.5 * $swing * sin(2 * 3.14159265358979 * ($phase - 0.1)))}]
        set vclk [expr {$phase >= 0.05 && $phase < 0.45 ? $rail : 0.0}]
        set vclkb [expr {$phases ne "dead" && $phase >= $clkb_from && $phase < 0.95 ? $rail : 0.0}]
        dict lappend data time $t
        dict lappend data vrail $rail
        dict lappend data vosc $vosc
        dict lappend data vclk $vclk
        dict lappend data vclkb $vclkb
        dict lappend data qrail [expr {$irail * $t}]
        dict lappend data qout [expr {$iout * $t}]
        dict lappend data qv [expr {$rail * $t}]
    }
    return $data
}
set periods [ring_periods [ring_run 1e-6 0.5 10e-6 1e-6]]
lassign [lindex $periods 2] start period mean irail iout full
check ring_period_count [expr {[llength $periods] >= 18 && [llength $periods] <= 20}] "[llength $periods] periods in 20 us"
check ring_period [near $period 1e-6 0.01] "period $period"
check ring_mean_rail [near $mean 0.5 0.001] "mean $mean"
check ring_currents [expr {[near $irail 10e-6 0.001] && [near $iout 1e-6 0.001]}] "irail $irail, iout $iout"
check ring_full_swing [expr {$full == 1}] "full $full"
set slow [ring_periods [ring_run 2e-6 0.5 10e-6 1e-6]]
check ring_slower_period [near [lindex $slow 2 1] 2e-6 0.01] "period [lindex $slow 2 1]"
set small [ring_periods [ring_run 1e-6 0.5 10e-6 1e-6 0.7]]
check small_swing_not_full [expr {[lindex $small 2 5] == 0}] "full [lindex $small 2 5]"
check dead_phase_not_full [expr {[lindex [ring_periods [ring_run 1e-6 0.5 10e-6 1e-6 0.96 dead]] 2 5] == 0}] "a period without CLKB was full"
check overlap_not_full [expr {[lindex [ring_periods [ring_run 1e-6 0.5 10e-6 1e-6 0.96 overlap]] 2 5] == 0}] "a period with CLK and CLKB high together was full"
check missing_column_fails [catch {ring_periods [dict remove [ring_run 1e-6 0.5 1e-6 1e-6] qv]}] "a run without qv was read"
check missing_phase_fails [catch {ring_periods [dict remove [ring_run 1e-6 0.5 1e-6 1e-6] vclkb]}] "a run without CLKB was read"

# start: first full-swing period followed by five more
set records {}
foreach mean {0.20 0.21 0.22 0.23 0.24 0.25 0.26 0.27 0.28 0.29 0.30} full {0 1 0 1 1 1 1 1 1 1 1} {
    lappend records [list 0 1e-6 $mean 0 0 $full]
}
check start_after_glitch [expr {[start_voltage $records] == 0.23}] [start_voltage $records]
check never_starts [expr {[start_voltage [lrange $records 0 4]] eq ""}] [start_voltage [lrange $records 0 4]]

# tables: I_Q = I_RAIL - 5 I_OUT, binned by the rail
set records [list \
    [list 0 1e-6 0.301 10e-6 1e-6 1] \
    [list 1e-6 1e-6 0.305 12e-6 1e-6 1] \
    [list 2e-6 0.5e-6 0.412 20e-6 2e-6 1] \
    [list 3e-6 0.5e-6 0.250 1e-6 0 1] \
    [list 9e-6 0.5e-6 0.415 20e-6 2e-6 1]]
set table [ring_tables $records 0.28]
check table_rows [expr {[llength $table] == 2}] $table
lassign [lindex $table 0] v f iq
check table_low_bin [expr {[near $v 0.303 0.001] && [near $f 1e6 0.001] && [near $iq 6e-6 0.001]}] "v $v f $f iq $iq"
lassign [lindex $table 1] v f iq
check table_high_bin [expr {[near $v 0.4135 0.001] && [near $f 2e6 0.001] && [near $iq 10e-6 0.001]}] "v $v f $f iq $iq"

# k against the rail: one period a millivolt from 0.200 to 0.499 V, the clock
# at 2 MHz/V, 8 pF, and a pump of k = 6 + 40 (0.5 - V_RAIL) into 1.0 V
proc k_of {v} {
    expr {6.0 + 40.0 * (0.5 - $v)}
}
proc pump_periods {gain k_of} {
    set records {}
    set t 0.0
    for {set mv 200} {$mv < 500} {incr mv} {
        set v [expr {$mv * 1e-3}]
        set f [expr {2e6 * $v}]
        set iout [expr {($gain * $v - 1.0) * $f * 8e-12 / [$k_of $v]}]
        lappend records [list $t [expr {1.0 / $f}] $v 0 $iout 1]
        set t [expr {$t + 1.0 / $f}]
    }
    return $records
}

# an empty table where the fit fails, so that the checks below report it
proc fitted {args} {
    if {[catch {k_table {*}$args} table]} {
        return {}
    }
    return $table
}
set known [pump_periods 5.0 k_of]
set table [fitted $known 8e-12 1.0 0.25 0.2]
check k_table_bins [expr {[llength $table] == 10}] $table
check k_table_from_fall_point [expr {[lindex $table 0 0] >= 0.25 && [lindex $table 0 0] < 0.275}] [lindex $table 0]
set worst [expr {[llength $table] ? 0.0 : Inf}]
foreach point $table {
    lassign $point v k
    set error [expr {abs($k / [k_of $v] - 1.0)}]
    set worst [expr {max($worst, $error)}]
}
check k_table_known [expr {$worst < 0.02}] "worst error [format %.3g $worst] in $table"
set table [fitted $known 8e-12 1.0 0.25 0.4]
check k_table_from_start [expr {[lindex $table 0 0] >= 0.4}] [lindex $table 0]
check k_table_full_swing_only [expr {[llength [fitted [lmap record $known {lreplace $record 5 5 [expr {[lindex $record 2] < 0.45 ? 0 : 1}]}] 8e-12 1.0 0.25 0.2]] == 2}] \
    "periods that are not full swing were fitted"

# a real gain of 4.73 against the form's 5: k changes sign between a 0.200 V and
# a 0.2114 V rail, so only the bins above the fall point at V_OUT / 4.3 are kept
proc k_flat {v} {
    return 10.0
}
set breakeven [pump_periods 4.73 k_flat]
set fall [expr {1.0 / 4.3}]
set table [fitted $breakeven 8e-12 1.0 $fall 0.2]
check k_breakeven_above_fall_point [expr {[lindex $table 0 0] >= $fall && [lindex $table 0 0] < $fall + 0.025}] [lindex $table 0]
lassign [lindex $table 0] v k
check k_breakeven_lowest_point [expr {[llength $table] && [near $k [expr {10.0 * (5.0 * $v - 1.0) / (4.73 * $v - 1.0)}] 0.02]}] \
    "k $k at $v V"
check k_breakeven_positive [expr {[llength $table] && [tcl::mathfunc::min {*}[lmap point $table {lindex $point 1}]] > 0}] $table
set table [fitted $breakeven 8e-12 1.0 0.19 0.2]
check k_negative_bin_dropped [expr {[lindex $table 0 0] > 0.215}] [lindex $table 0]

# nothing left to fit, and garbled records
check k_nothing_above_fall_point_fails [catch {k_table [lrange $known 0 40] 8e-12 1.0 0.25 0.2}] "a table below the fall point"
check k_reverse_current_fails [catch {k_table [pump_periods -1.0 k_of] 8e-12 1.0 0.25 0.2}] "a table from a reverse current"
check k_no_current_fails [catch {k_table [lmap record $known {lreplace $record 4 4 0}] 8e-12 1.0 0.25 0.2}] "a table from no current"
check k_no_full_period_fails [catch {k_table [lmap record $known {lreplace $record 5 5 0}] 8e-12 1.0 0.25 0.2}] "a table without a full-swing period"
check k_garbled_fails [catch {k_table [lreplace $known 150 150 {0 1e-6 0.35o 0 1e-6 1}] 8e-12 1.0 0.25 0.2}] "a garbled record was fitted"
check nan_in_run_fails [catch {read_columns [file join $here cases model_ring_nan.txt]}] "a run holding nan was read"

# bridge: drop = |v_h| - V_RAIL - 500 I
lassign [bridge_grid $columns] loads grid
check bridge_loads [expr {$loads == 2}] $loads
set point [lsearch -inline -index 0 [lsearch -all -inline -index 1 $grid 1.0e-05] 0.6000]
check bridge_drop_known [near [lindex $point 2] 0.045 1e-6] $point
set point [lsearch -inline -index 0 [lsearch -all -inline -index 1 $grid 2.0e-06] 0.4000]
check bridge_drop_small_load [near [lindex $point 2] 0.009 1e-6] $point
set uneven [dict create vh {0.4 0.6 0.4} vrail {0.3 0.5 0.2} iload {1e-6 1e-6 2e-6}]
check bridge_uneven_grid_fails [catch {bridge_grid $uneven}] "an uneven grid was fitted"

# capacitance from the netlist's MIM areas
set netlist [file join $here cases model_netlist.spice]
check mim_stage [near [mim_capacitance $netlist kahtra_cp_stage] [expr {(51.6 * 51.6 + 40 * 20) * 1.5e-15}] 1e-9] \
    [mim_capacitance $netlist kahtra_cp_stage]
check mim_one_cell_only [near [mim_capacitance $netlist kahtra_fbr] 8.4375e-12 1e-9] [mim_capacitance $netlist kahtra_fbr]
check mim_missing_cell_fails [catch {mim_capacitance $netlist kahtra_clkgen}] "a missing cell gave a capacitance"
check mim_no_capacitor_fails [catch {mim_capacitance $netlist kahtra_rosc}] "a cell without MIM gave a capacitance"

# figures from a log
set log [file join $here cases model_log.txt]
check log_known [expr {[log_figure $log iout_ua] == 1.2345}] [log_figure $log iout_ua]
check log_twice_fails [catch {log_figure $log twice_ua}] "a figure printed twice was read"
check log_garbled_fails [catch {log_figure $log garbled_ua}] "a garbled figure was read"
check log_missing_fails [catch {log_figure $log agree_pct}] "a missing figure was read"

# decks: the corner's models and cells after the title, the bench's supplies dropped
set root [file join $here cases deck_root]
set target [file join [file dirname $here] build deck_case.sp]
file mkdir [file dirname $target]
bench_deck $root bench/deck_case.sp $target /corner/header.spice /corner/cells.spice {".control" ".endc"}
set channel [open $target]
set lines [split [string trim [read $channel]] \n]
close $channel
check deck_title_first [string match "* deck case*" [lindex $lines 0]] [lindex $lines 0]
check deck_corner_after_title [expr {[lrange $lines 1 2] eq {{.include /corner/header.spice} {.include /corner/cells.spice}}}] [lrange $lines 1 2]
check deck_include_absolute [expr {[lindex $lines 3] eq ".include [file join $root spice kahtra_core.spice]"}] [lindex $lines 3]
check deck_supplies_dropped [expr {[lindex $lines 4] eq ".param vout=1.0" && [lindex $lines 5] eq "r1 a 0 1k"}] [lrange $lines 4 5]
check deck_extra_before_end [expr {[lrange $lines end-2 end] eq {.control .endc .end}}] [lrange $lines end-2 end]
check deck_missing_fails [catch {bench_deck $root bench/no_such.sp $target h n}] "a missing deck was written"

finish
