# test of the leak bench's balance count: with its .ic lines taken out, the
# stages settle on the balanced solution and the bench must count them.
# Runs the bench through signoff at fast_hot on the netlists in build/ (make netlist).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests check.tcl]

set channel [open bench/leak.sp]
set deck [read $channel]
close $channel
set kept {}
set dropped 0
foreach line [split $deck \n] {
    if {[string match -nocase ".ic *" $line]} {
        incr dropped
    } else {
        lappend kept $line
    }
}
check leak_has_ic [expr {$dropped >= 2}] "bench/leak.sp holds $dropped .ic lines"

# the copy sits in build/ so that its ../spice include still resolves
set channel [open build/leak_no_ic.sp w]
puts -nonewline $channel [join $kept \n]
close $channel

# a log left by an earlier run must not stand in for this one
set folder build/signoff/leak_no_ic.sim.leak_no_ic
file delete -force $folder
set status [catch {exec signoff sim tests/cases/leak_no_ic.toml leak_no_ic --corner fast_hot --samples 0 2>@1} output]
set log $folder/spec/leak_no_ic/fast_hot/run.log
if {[catch {open $log} channel]} {
    check no_ic_ran 0 "no run log; signoff said: $output"
} else {
    set text [read $channel]
    close $channel
    set ops [regexp -all -line {^polarity [01]: } $text]
    check no_ic_ran [expr {$ops == 2}] "expected both polarities solved, found $ops; signoff said: $output"
    check no_ic_prints_current [regexp -line {^ileak_na\s*=\s*\S+} $text] "no ileak_na printed"
    if {[regexp -line {^balanced_stages\s*=\s*(\S+)} $text -> count] && [string is double -strict $count]} {
        check no_ic_counts_balanced [expr {$count >= 1}] "balanced_stages = $count"
    } else {
        check no_ic_counts_balanced 0 "no balanced_stages printed"
    }
}

finish
