# figures of the finished block, read from the reports that check.tcl leaves

namespace eval flowreport {
    variable number {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
}

proc flowreport::read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# group table of report_checks -format slack_only
proc flowreport::group_slacks {path} {
    variable number
    set slacks {}
    set header 0
    foreach line [split [read_report $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]} {
            continue
        }
        if {[regexp {^Group\s+Slack$} $line]} {
            incr header
            continue
        }
        if {$header != 1 || ![regexp {^(\S+)\s+(\S+)$} $line -> group slack]
                || ![regexp $number $slack]} {
            error "$path: unread line '$line'"
        }
        lappend slacks $slack
    }
    if {[llength $slacks] == 0} {
        error "$path: no slack"
    }
    return $slacks
}

proc flowreport::worst_slack {paths} {
    if {[llength $paths] == 0} {
        error "no slack report"
    }
    set worst {}
    foreach path $paths {
        foreach slack [group_slacks $path] {
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return $worst
}

# markers of drt::check_drc, each a type line and its indented srcs and bbox
proc flowreport::drc_markers {path} {
    set markers 0
    set boxes 0
    foreach line [split [read_report $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr markers
        } elseif {[regexp {^\s+bbox = \(} $line]} {
            incr boxes
        } elseif {![regexp {^\s+srcs:} $line]} {
            error "$path: unread line '$line'"
        }
    }
    if {$boxes != $markers} {
        error "$path: $markers markers but $boxes boxes"
    }
    return $markers
}

# net count of check_antennas, printed exactly once in the log
proc flowreport::antenna_nets {path} {
    set found [regexp -all -inline -line {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} \
        [read_report $path]]
    if {[llength $found] != 2} {
        error "$path: expected one antenna summary, found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

# violations: check_drc markers plus nets that break the antenna rule, both on 6_final.odb
proc flowreport::figures {folder} {
    set setup {}
    set hold {}
    foreach corner {slow fast} {
        lappend setup [file join $folder setup_$corner.rpt]
        lappend hold [file join $folder hold_$corner.rpt]
    }
    set violations [expr {[drc_markers [file join $folder drc.rpt]]
        + [antenna_nets [file join $folder check.log]]}]
    return [list violations $violations \
        setup_slack_ns [worst_slack $setup] \
        hold_slack_ns [worst_slack $hold]]
}
