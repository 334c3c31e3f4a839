# tests of bench/logic.tcl: reading known logs, and runs that must fail
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root bench logic.tcl]
set cases [file join $here cases]
source [file join $here check.tcl]

proc run_script {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return none
}

proc expect_figures {name output status failures unknown} {
    set got [list [figure $output failures] [figure $output x_outputs]]
    check $name [expr {$status == 0 && $got eq [list $failures $unknown]}] \
        "expected failures = $failures and x_outputs = $unknown, got: $output"
}

proc expect_failure {name output status} {
    set printed [regexp -line {^(failures|x_outputs) = } $output]
    check $name [expr {$status != 0 && !$printed}] "expected a failure and no figure, got: $output"
}

# known logs
lassign [run_script $cases/logic_bench_clean.log $cases/logic_reset_clean.log] status output
expect_figures clean $output $status 0 0

lassign [run_script $cases/logic_bench_failures.log $cases/logic_reset_unknown.log] status output
expect_figures failures_and_unknown_bits $output $status 2 5

lassign [run_script $cases/logic_bench_clean.log $cases/logic_reset_unknown.log] status output
expect_figures unknown_bits_only $output $status 0 5

lassign [run_script $cases/logic_bench_failures.log $cases/logic_reset_clean.log] status output
expect_figures failures_only $output $status 2 0

# logs that must not give a figure
foreach {name bench reset} {
    bench_truncated  logic_bench_truncated.log  logic_reset_clean.log
    bench_garbled    logic_bench_garbled.log    logic_reset_clean.log
    bench_miscount   logic_bench_miscount.log   logic_reset_clean.log
    bench_stray_line logic_bench_stray.log      logic_reset_clean.log
    reset_truncated  logic_bench_clean.log      logic_reset_truncated.log
    reset_no_bits    logic_bench_clean.log      logic_reset_no_bits.log
    reset_after_end  logic_bench_clean.log      logic_reset_after_end.log
    reset_twice      logic_bench_clean.log      logic_reset_twice.log
    bench_as_reset   logic_bench_clean.log      logic_bench_clean.log
    reset_missing    logic_bench_clean.log      absent.log
} {
    lassign [run_script $cases/$bench $cases/$reset] status output
    expect_failure $name $output $status
}

lassign [run_script $cases/logic_bench_clean.log] status output
expect_failure one_argument $output $status

# testbenches that don't compile, stop early or stop with an error, in a copy
# of the project's bench and rtl folders
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_test.[pid]]
foreach {name source} {
    compile_error logic_tb_syntax.sv
    early_end     logic_tb_early_end.sv
    fatal_error   logic_tb_fatal.sv
} {
    set copy [file join $work $name]
    file mkdir [file join $copy bench] [file join $copy rtl]
    file copy $script [file join $copy bench logic.tcl]
    file copy [file join $root rtl counter_reset_tb.sv] [file join $copy rtl]
    file copy [file join $root rtl kahtra_counter.sv] [file join $copy rtl]
    file copy [file join $cases $source] [file join $copy rtl counter_tb.sv]
    set env(SIGNOFF_DIR) [file join $copy run]
    set status [catch {exec tclsh [file join $copy bench logic.tcl] 2>@1} output]
    expect_failure $name $output $status
}
unset env(SIGNOFF_DIR)
file delete -force $work

finish
