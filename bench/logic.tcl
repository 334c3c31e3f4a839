# usage: tclsh bench/logic.tcl [BENCH_LOG RESET_LOG]
# runs the counter's testbenches in $SIGNOFF_DIR (or build/logic), or reads the
# two logs of an earlier run

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# figures that each testbench prints, and the one that becomes ours
set expected(bench) {windows resets near_edges checks failed_checks}
set expected(reset) {checks unknown_bits}

# returns a dict of the log's figures, with fail_lines and fail_bits added;
# any line of another form, a repeated figure or a missing end fails
proc read_log {path kind} {
    global expected
    if {[catch {open $path} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel

    set figures [dict create fail_lines 0 fail_bits 0]
    set ended 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} continue
        if {$ended} {
            fail "$path: output after the end of test: $line"
        }
        if {[regexp {^FAIL \S.*$} $line]} {
            dict incr figures fail_lines
            if {[regexp {, (\d+) unknown bits$} $line -> bits]} {
                dict incr figures fail_bits $bits
            } elseif {$kind eq "reset"} {
                fail "$path: failure without a bit count: $line"
            }
        } elseif {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
            if {$name ni $expected($kind)} {
                fail "$path: unknown figure: $line"
            }
            if {[dict exists $figures $name]} {
                fail "$path: $name printed twice"
            }
            dict set figures $name $value
        } elseif {$line eq "end of test"} {
            set ended 1
        } else {
            fail "$path: unexpected line: $line"
        }
    }

    if {!$ended} {
        fail "$path: the testbench did not reach its end"
    }
    foreach name $expected($kind) {
        if {![dict exists $figures $name]} {
            fail "$path: no $name"
        }
    }
    if {[dict get $figures checks] == 0} {
        fail "$path: no checks ran"
    }
    return $figures
}

proc bench_failures {path} {
    set figures [read_log $path bench]
    set failures [dict get $figures failed_checks]
    if {[dict get $figures windows] == 0 || [dict get $figures checks] < [dict get $figures windows]} {
        fail "$path: fewer checks than windows"
    }
    if {$failures != [dict get $figures fail_lines]} {
        fail "$path: failed_checks = $failures against [dict get $figures fail_lines] FAIL lines"
    }
    if {$failures > [dict get $figures checks]} {
        fail "$path: more failures than checks"
    }
    puts "note: [dict get $figures windows] windows, [dict get $figures checks] checks,\
        [dict get $figures near_edges] edges near a clock edge, [dict get $figures resets] resets"
    return $failures
}

proc reset_unknown_bits {path} {
    set figures [read_log $path reset]
    set bits [dict get $figures unknown_bits]
    if {$bits != [dict get $figures fail_bits]} {
        fail "$path: unknown_bits = $bits against [dict get $figures fail_bits] in its FAIL lines"
    }
    if {$bits > 16 * [dict get $figures checks]} {
        fail "$path: more unknown bits than checked"
    }
    puts "note: reset test, [dict get $figures checks] checks"
    return $bits
}

# compiles one testbench with the counter and runs it, returning its log
proc simulate {folder top} {
    global root
    set program [file join $folder $top.vvp]
    set log [file join $folder $top.log]
    file delete -force $program $log
    set sources [list [file join $root rtl $top.sv] [file join $root rtl kahtra_counter.sv]]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} output]} {
        fail "compiling $top failed: $output"
    }
    if {[catch {exec vvp -n $program >& $log} output]} {
        fail "simulating $top failed: $output"
    }
    return $log
}

switch [llength $argv] {
    0 {
        if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
            set folder $env(SIGNOFF_DIR)
        } else {
            set folder [file join $root build logic]
        }
        file mkdir $folder
        set bench_log [simulate $folder counter_tb]
        set reset_log [simulate $folder counter_reset_tb]
    }
    2 {
        lassign $argv bench_log reset_log
    }
    default {
        fail "usage: logic.tcl \[BENCH_LOG RESET_LOG\]"
    }
}

set failures [bench_failures $bench_log]
set unknown [reset_unknown_bits $reset_log]
puts "failures = $failures"
puts "x_outputs = $unknown"
