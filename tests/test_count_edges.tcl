# tests of bench/count_edges.tcl on synthetic waveforms with known answers
set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] bench count_edges.tcl]
source [file join $here cases count_edges_cases.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] count_edges_test.[pid]]
file mkdir $work
source [file join $here check.tcl]

proc square {t period delay} {
    set phase [expr {fmod($t - $delay + 1000.0 * $period, $period) / $period}]
    return [expr {$phase < 0.5}]
}

# writes a wave in wrdata's layout: a time column before each value
proc write_wave {path settings} {
    array set s {heights {0.5} win_start 10.25 win_end 100.75 test_start 110 test_end 130
                 ck follow clk follow clkb follow}
    array set s $settings
    set rail 0.5
    set channel [open $path w]
    for {set i 0} {$i <= 2700} {incr i} {
        set t [expr {$i * 0.05}]
        set k [expr {int(floor($t))}]
        set height [lindex $s(heights) [expr {$k % [llength $s(heights)]}]]
        set osc [expr {[square $t 1.0 0.0] ? $height : 0.0}]
        set win [expr {($t >= $s(win_start) && $t < $s(win_end)) ? 1.2 : 0.0}]
        set ten [expr {($t >= $s(test_start) && $t < $s(test_end)) ? 1.2 : 0.0}]
        set tclk_high [square $t 2.0 0.5]
        set tclk [expr {$tclk_high ? 1.2 : 0.0}]
        foreach name {ck clk clkb} {
            switch $s($name) {
                follow {set level [expr {$name eq "clkb" ? !$tclk_high : $tclk_high}]}
                dead {set level 0}
                ring {set level [square $t 1.0 0.0]}
            }
            set v($name) [expr {$level ? $rail : 0.0}]
        }
        set row {}
        foreach value [list $osc $rail $win $ten $tclk $v(ck) $v(clk) $v(clkb)] {
            lappend row [format %.6e [expr {$t * 1e-6}]] [format %.6e $value]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

proc run_script {wave log} {
    global script
    set status [catch {exec tclsh $script $wave $log 2>@1} output]
    return [list $status $output]
}

foreach case $cases {
    lassign $case name settings count expected
    set wave [file join $work $name.txt]
    set log [file join $work $name.log]
    write_wave $wave $settings
    set channel [open $log w]
    puts $channel "counter_count = $count"
    close $channel
    lassign [run_script $wave $log] status output
    set printed [regexp -line {^count_err = (\S+)$} $output -> err]
    switch $expected {
        fail {check $name [expr {$status != 0}] "expected a failure, got: $output"}
        none {check $name [expr {$status == 0 && !$printed}] "expected no count_err, got: $output"}
        default {
            check $name [expr {$status == 0 && $printed && $err == $expected}] \
                "expected count_err = $expected, got: $output"
        }
    }
}

# unreadable inputs must fail
set good_wave [file join $work known_answer.txt]
set good_log [file join $work known_answer.log]
foreach {name wave log} [list \
        missing_wave [file join $work absent.txt] $good_log \
        missing_log $good_wave [file join $work absent.log] \
        garbled_wave [file join $here cases cosim_garbled.txt] $good_log \
        short_row [file join $here cases cosim_short_row.txt] $good_log \
        no_count $good_wave [file join $here cases cosim_nocount.log]] {
    lassign [run_script $wave $log] status output
    check $name [expr {$status != 0 && ![regexp -line {^count_err} $output]}] "expected a failure, got: $output"
}
lassign [run_script $good_wave ""] status output
check no_arguments [expr {$status != 0}] "expected a failure, got: $output"

file delete -force $work
finish
