# usage: tclsh bench/count_edges.tcl WAVE LOG
# WAVE is ngspice wrdata of v(OSC) v(RAIL) v(WIN); LOG holds "counter_count = N"

proc fail {message} {
    puts stderr "count_edges: $message"
    exit 1
}

proc read_wave {path} {
    if {[catch {open $path} channel]} {
        fail "can't read $path"
    }
    set rows {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 6} {
            close $channel
            fail "$path: expected six columns, got: $line"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $channel
                fail "$path: not a number: $word"
            }
        }
        lassign $words time osc - rail - window
        lappend rows [list $time $osc $rail $window]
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
    if {![regexp -line {^counter_count\s*=\s*(\S+)\s*$} $text -> count] || ![string is double -strict $count]} {
        fail "$path: no counter_count"
    }
    return [expr {round($count)}]
}

# rising edges of osc through half the rail while the window is above half its own peak
proc window_edges {rows} {
    set peak 0.0
    foreach row $rows {
        set peak [expr {max($peak, [lindex $row 3])}]
    }
    if {$peak <= 0} {
        fail "window never opens"
    }
    set edges 0
    set opened 0
    set previous ""
    foreach row $rows {
        lassign $row time osc rail window
        set high [expr {$osc > 0.5 * $rail}]
        set open [expr {$window > 0.5 * $peak}]
        if {$open} {
            set opened 1
        }
        if {$open && $previous ne "" && $high && !$previous} {
            incr edges
        }
        set previous $high
    }
    if {!$opened} {
        fail "window never opens"
    }
    return $edges
}

if {$argc != 2} {
    fail "usage: count_edges.tcl WAVE LOG"
}
lassign $argv wave log
set reference [window_edges [read_wave $wave]]
set count [read_count $log]
puts "reference_edges = $reference"
if {$reference < 50} {
    puts "note: only $reference reference edges in the window, so no count_err"
} else {
    puts "count_err = [expr {abs($count - $reference)}]"
}
