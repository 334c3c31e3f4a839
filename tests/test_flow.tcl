# tests of flow/report.tcl on report excerpts with known answers
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here check.tcl]
source [file join $root flow report.tcl]

set cases [file join $here cases]
set folder [file join $cases flow_check]

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# known values
set slacks [flowreport::group_slacks [file join $folder setup_slow.rpt]]
check group_slacks [expr {$slacks eq {18.8806 3.9367}}] "read $slacks"
check drc_markers [expr {[flowreport::drc_markers [file join $folder drc.rpt]] == 3}] \
    "read [flowreport::drc_markers [file join $folder drc.rpt]]"
check drc_clean [expr {[flowreport::drc_markers [file join $cases flow_drc_clean.rpt]] == 0}] \
    "an empty report is not clean"
check antenna_nets [expr {[flowreport::antenna_nets [file join $folder check.log]] == 2}] \
    "read [flowreport::antenna_nets [file join $folder check.log]]"

# worst over both corners, in both orders
set slow [file join $folder setup_slow.rpt]
set fast [file join $folder setup_fast.rpt]
foreach order [list [list $slow $fast] [list $fast $slow]] {
    set worst [flowreport::worst_slack $order]
    check setup_worst [expr {$worst == 3.9367}] "picked $worst"
}
set slow [file join $folder hold_slow.rpt]
set fast [file join $folder hold_fast.rpt]
foreach order [list [list $slow $fast] [list $fast $slow]] {
    set worst [flowreport::worst_slack $order]
    check hold_worst [expr {$worst == 0.1241}] "picked $worst"
}

# a negative slack stays negative
set negative [file join $cases flow_hold_negative.rpt]
foreach order [list [list $slow $negative] [list $negative $slow]] {
    set worst [flowreport::worst_slack $order]
    check negative_kept [expr {$worst == -0.0520}] "picked $worst"
}

# the whole set
array set figures [flowreport::figures $folder]
check figures_violations [expr {$figures(violations) == 5}] "read $figures(violations)"
check figures_setup [expr {$figures(setup_slack_ns) == 3.9367}] "read $figures(setup_slack_ns)"
check figures_hold [expr {$figures(hold_slack_ns) == 0.1241}] "read $figures(hold_slack_ns)"

# missing reports
set missing [file join $cases flow_nokit.rpt]
check missing_slack [fails {flowreport::worst_slack [list $slow $missing]}] "a missing report was read"
check missing_drc [fails {flowreport::drc_markers $missing}] "a missing report was read"
check missing_antenna [fails {flowreport::antenna_nets $missing}] "a missing log was read"
check no_reports [fails {flowreport::worst_slack {}}] "no report gave a slack"
set partial [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow_test.[pid]]
file mkdir $partial
foreach name {setup_slow.rpt setup_fast.rpt hold_slow.rpt drc.rpt check.log} {
    file copy [file join $folder $name] $partial
}
check missing_corner [fails {flowreport::figures $partial}] "a folder without hold_fast.rpt was read"
file delete -force $partial

# garbled reports
check garbled_slack [fails {flowreport::worst_slack [list $slow [file join $cases flow_slack_garbled.rpt]]}] \
    "a garbled slack was read"
check no_paths [fails {flowreport::group_slacks [file join $cases flow_slack_nopaths.rpt]}] \
    "a report without paths gave a slack"
check garbled_drc [fails {flowreport::drc_markers [file join $cases flow_drc_garbled.rpt]}] \
    "a garbled marker was read"
check garbled_antenna [fails {flowreport::antenna_nets [file join $cases flow_antenna_garbled.log]}] \
    "a garbled antenna line was read"

# the script stops before the flow without a flow to run, and prints no figure
set status [catch {exec env FLOW_HOME=/nokit tclsh [file join $root flow run.tcl] 2>@1} output]
check run_without_flow [expr {$status != 0 && ![regexp -line {^\w+ = } $output]}] \
    "status $status, printed: $output"

finish
