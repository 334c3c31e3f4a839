# count_edges.tcl: the cosim bench's reference and the test-clock check
#
# usage: tclsh bench/count_edges.tcl WAVE LOG
#
# WAVE is ngspice wrdata of, in this order,
#   v(OSC) v(RAIL) v(WIN) v(TEST_EN) v(TCLK) v(CK) v(CLK) v(CLKB)
# (a time column before each value). LOG holds "counter_count = N".
#
# Count phase: the reference is the rising edges of OSC through half the rail
# while WIN is above half its own peak; count_err = |counter - reference|.
# Test phase: while TEST_EN is above half its peak, CK, CLK and CLKB must each
# rise as often as TCLK (at half its peak), within one edge at the phase's ends.
# count_err is printed only when the window holds 50 or more reference edges and
# all three clocks follow TCLK; otherwise a note says why. Any unreadable input
# exits non-zero.

set signals {OSC RAIL WIN TEST_EN TCLK CK CLK CLKB}

proc fail {message} {
    puts stderr "count_edges: $message"
    exit 1
}

# returns a list of rows: time followed by one value per signal
proc read_wave {path} {
    global signals
    set columns [expr {2 * [llength $signals]}]
    if {[catch {open $path} channel]} {
        fail "can't read $path"
    }
    set rows {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != $columns} {
            close $channel
            fail "$path: expected $columns columns, got: $line"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $channel
                fail "$path: not a number: $word"
            }
        }
        set row [list [lindex $words 0]]
        for {set i 1} {$i < $columns} {incr i 2} {
            lappend row [lindex $words $i]
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] < 2} {
        fail "$path: no waveform"
    }
    return $rows
}

proc read_count {path} {
    if {[catch {open $path} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^counter_count\s*=\s*(\S+)\s*$} $text -> count]
        || ![string is double -strict $count]} {
        fail "$path: no counter_count"
    }
    return [expr {round($count)}]
}

proc column {name} {
    global signals
    return [expr {1 + [lsearch -exact $signals $name]}]
}

proc peak {rows name} {
    set c [column $name]
    set top 0.0
    foreach row $rows {
        set top [expr {max($top, [lindex $row $c])}]
    }
    return $top
}

# rising edges of SIGNAL through half of LEVEL while GATE is above half its peak;
# LEVEL is "rail" (the rail at each point, for the rail domain) or "own" (the
# signal's own peak, for TCLK from the tester)
proc gated_edges {rows name gate level} {
    set g [column $gate]
    set s [column $name]
    set r [column RAIL]
    set gate_peak [peak $rows $gate]
    if {$gate_peak <= 0.05} {
        fail "$gate never rises"
    }
    set own_half [expr {0.5 * [peak $rows $name]}]
    set edges 0
    set opened 0
    set previous ""
    foreach row $rows {
        set threshold [expr {$level eq "own" ? $own_half : 0.5 * [lindex $row $r]}]
        set high [expr {[lindex $row $s] > $threshold}]
        set open [expr {[lindex $row $g] > 0.5 * $gate_peak}]
        if {$open} {
            set opened 1
            if {$previous ne "" && $high && !$previous} {
                incr edges
            }
        }
        set previous $high
    }
    if {!$opened} {
        fail "$gate never opens"
    }
    return $edges
}

if {$argc != 2} {
    fail "usage: count_edges.tcl WAVE LOG"
}
lassign $argv wave log
set rows [read_wave $wave]
set count [read_count $log]
set reference [gated_edges $rows OSC WIN rail]
puts "note: counter $count, reference $reference rising edges of OSC in the window"

set tclk [gated_edges $rows TCLK TEST_EN own]
if {$tclk < 5} {
    fail "only $tclk tester clock edges in the test phase"
}
set follows 1
foreach name {CK CLK CLKB} {
    set edges [gated_edges $rows $name TEST_EN rail]
    puts "note: test phase, $name $edges rising edges against TCLK $tclk"
    if {abs($edges - $tclk) > 1} {
        puts "note: $name does not follow TCLK, so no count_err"
        set follows 0
    }
}

if {$reference < 50} {
    puts "note: only $reference reference edges in the window, so no count_err"
} elseif {$follows} {
    puts "count_err = [expr {abs($count - $reference)}]"
}
