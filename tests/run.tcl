# runs every tests/test_*.tcl and sums their closing lines
set passed 0
set failed 0
foreach file [lsort [glob -nocomplain [file join [file dirname [info script]] test_*.tcl]]] {
    if {[catch {exec tclsh $file 2>@1} output]} {
        set status fail
    } else {
        set status ok
    }
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> p f]} {
        puts "FAIL [file tail $file]: no closing count"
        incr failed
        continue
    }
    incr passed $p
    incr failed $f
    if {$status eq "fail" && $f == 0} {
        puts "FAIL [file tail $file]: exited non-zero"
        incr failed
    }
}
if {$passed + $failed == 0} {
    puts "FAIL no tests found"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
