# tests of bench/crossings.tcl on a written sign-off output with known lines
set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
source [file join [file dirname $here] bench crossings.tcl]

set channel [open [file join $here cases crossings_output.txt]]
set text [read $channel]
close $channel
set found [parse $text {halfcycle cosim}]

set figures [lsearch -all -inline -index 0 $found figures]
set rows [lsearch -all -inline -index 0 $found row]
check figure_lines [expr {[llength $figures] == 2}] "found $figures"
check known_figure [expr {[lindex $figures 0] eq {figures halfcycle ss_bcs {iout_avg 4.0579e-07 iout_ua 0.40579 rail_peak_v 0.54602}}}] \
    "first: [lindex $figures 0]"
check sweep_kept [expr {[lindex $figures 1 2] eq {ss_bcs vout=1.5}}] "second: [lindex $figures 1]"
check row_lines [expr {[llength $rows] == 3}] "found $rows"
check missed_row [expr {[lindex $rows 1] eq {row iout_1v5 {ss_bcs vout=1.5} {missed on the schematic: 0.263231 uA (at least 1)}}}] \
    "second row: [lindex $rows 1]"
check unmeasured_row_kept [string match "*not measured*" [lindex $rows 2 3]] "third row: [lindex $rows 2]"

# a bench that printed no figures is written as such, never dropped
set table [table $found {halfcycle ss_bcs cosim ss_bcs}]
check silent_bench_listed [string match "*- cosim\n     - ss_bcs\n     - no figures printed*" $table] $table
check working_measure_left_out [expr {![string match "*iout_avg*" $table] && [string match "*iout_ua 0.40579, rail_peak_v 0.54602*" $table]}] $table
check both_halfcycle_runs [expr {[regexp -all {\- halfcycle\n} $table] == 2}] $table

# the drawn cells' own benches print a rate and a count of periods
set table [table [parse "rosc_freq ss_bcs: t_first=1.5e-05, fosc_mhz=0.71\ntmux_pass ss_bcs: osct_periods=3\nldo_dc tt_cold: line_mv=7.1" {rosc_freq tmux_pass ldo_dc}] {rosc_freq ss_bcs tmux_pass ss_bcs ldo_dc tt_cold}]
check rate_kept [expr {[string match "*fosc_mhz 0.71*" $table] && ![string match "*t_first*" $table]}] $table
check periods_kept [string match "*osct_periods 3*" $table] $table
check millivolts_kept [string match "*line_mv 7.1*" $table] $table

check garbled_fails [catch {parse "halfcycle tt: iout_ua=1.2, junk here" {halfcycle}}] "a garbled figure was read"
check missing_markers_fail [catch {replace_table [file join $here cases crossings_output.txt] x}] "a file without markers was written"

finish
