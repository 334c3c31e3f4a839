# tests of the overrange bench's netlist walk and its reading of the stress lines
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]
set argv0 ""
source [file join $root bench overrange.tcl]
set cases [file join $root tests cases]

# known walk: two leaves, ports mapped to the top's nets, inner nets prefixed
set cells [read_subckts [list [file join $cases overrange_netlist.spice]]]
set devices [transistors $cells xtop top {P Q 0}]
check walk_count [expr {[llength $devices] == 4}] "found [llength $devices] transistors: $devices"
set expected [list \
    {xtop.x1.xmn xtop.mid P 0 0} \
    {xtop.x1.xmp xtop.mid P Q Q} \
    {xtop.x2.xmn P xtop.mid 0 0} \
    {xtop.x2.xmp P xtop.mid Q Q}]
check walk_nets [expr {$devices eq $expected}] "got $devices"
check walk_continuation [expr {[lindex [dict get $cells leaf] 1 1] eq {XMP OUT IN CLK CLK sg13_lv_pmos w=2u l=0.5u}}] \
    "joined line: [lindex [dict get $cells leaf] 1 1]"

# a wrong port count and a missing cell fail
check walk_port_count [catch {transistors $cells xtop top {P Q}}] "two nets for three ports passed"
check walk_missing_cell [catch {transistors $cells xtop nocell {P Q 0}}] "an unknown cell passed"
check walk_missing_file [catch {read_subckts [list [file join $cases no_such.spice]]}] "a missing netlist passed"

# known worst: gate to channel is the larger of gs and gd, gate to bulk and
# drain-source apart
set log [file join $cases overrange_log.txt]
lassign [worst_stress $log 2] oxide bulk drain
check worst_oxide [expr {$oxide eq {1.25 {x.m1 gd}}}] "oxide $oxide"
check worst_bulk [expr {$bulk eq {0.625 {x.m2 gb}}}] "gate-bulk $bulk"
check worst_drain [expr {$drain eq {1.5 {x.m2 ds}}}] "drain-source $drain"

# the same lines in the other order pick the same worst
set channel [open $log]
set lines [split [string trim [read $channel]] \n]
close $channel
set reversed [file join $root build overrange_reversed.txt]
file mkdir [file dirname $reversed]
set channel [open $reversed w]
puts $channel [join [lreverse $lines] \n]
close $channel
lassign [worst_stress $reversed 2] oxide bulk drain
check worst_reversed [expr {$oxide eq {1.25 {x.m1 gd}} && $bulk eq {0.625 {x.m2 gb}} && $drain eq {1.5 {x.m2 ds}}}] \
    "oxide $oxide, gate-bulk $bulk, drain-source $drain"

# a transistor short of a line, a garbled value and a missing log fail
check count_short [catch {worst_stress $log 3}] "three transistors passed on two"
set garbled [file join $root build overrange_garbled.txt]
set channel [open $garbled w]
puts $channel [join [lreplace $lines 3 3 "stress x.m1 gb nan"] \n]
close $channel
check garbled_value [catch {worst_stress $garbled 2}] "a garbled value passed"
check missing_log [catch {worst_stress [file join $cases no_such.txt] 2}] "a missing log passed"

# the ngspice lines name every pin pair, ground as 0
set lines [stress_lines {{x.m1 d g 0 b}}]
check lines_count [expr {[llength $lines] == 8}] "[llength $lines] lines"
check lines_ground [expr {[lindex $lines 0] eq {let stress = vecmax(abs(v(g) - 0))}}] "first line: [lindex $lines 0]"

finish
