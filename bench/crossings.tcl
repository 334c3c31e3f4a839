# make crossings: each block's shortest bench once at the crossings of the
# specification's ranges, and the table of what it printed in the design notes
#
# usage: tclsh bench/crossings.tcl [run|table LOG...]

set root [file dirname [file dirname [file normalize [info script]]]]
set notes [file join $root doc design_notes.rst]
set begin ".. crossings table, written by bench/crossings.tcl"
set end ".. end of the crossings table"

set corners_all {ss_cold_lowt ff_hot_low ss_bcs ff_wcs}
set plan [list \
    [list kahtra {halfcycle osc_start cosim leak clock_duty weak} $corners_all] \
    [list kahtra_cp_stage {stage_leak} [concat $corners_all sf fs]] \
    [list kahtra_clkgen {clkgen_gap} [concat $corners_all sf fs]] \
    [list kahtra_fbr {fbr_rail} [concat $corners_all sf fs]] \
    [list kahtra_rosc {rosc_freq} [concat $corners_all sf fs]] \
    [list kahtra_tmux {tmux_pass} [concat $corners_all sf fs]] \
    [list kahtra_lockout {lockout_draw} [concat $corners_all sf fs]] \
    [list kahtra_ldo {ldo_dc} {tt_cold tt_hot ss_hot ff_cold}]]

# one list per printed line: {figures BENCH WHERE {name value ...}} or {row NAME WHERE TEXT}
proc parse {text benches} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^row (\S+), (.+) at (\S+( \S+=\S+)*)$} $line -> row verdict where]} {
            lappend found [list row $row $where $verdict]
        } elseif {[regexp {^row (\S+), (.*)$} $line -> row verdict]} {
            lappend found [list row $row "" $verdict]
        } elseif {[regexp {^(\S+) (\S+( \S+=\S+)*): (.*)$} $line -> bench where -> list]
                  && [lsearch -exact $benches $bench] >= 0} {
            set figures {}
            foreach pair [split $list ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    if {[llength $figures] == 0} break
                    error "garbled figure in: $line"
                }
                lappend figures $name $value
            }
            if {[llength $figures] > 0} {
                lappend found [list figures $bench $where $figures]
            }
        }
    }
    return $found
}

# an rst list-table of the figures that carry a unit in their name (the others are
# a bench's working measures) and of every row verdict; a bench with no line shows
proc table {found expected} {
    set lines [list ".. list-table::" "   :header-rows: 1" "" "   * - Bench or row" "     - Corner" "     - Printed"]
    foreach {bench corner} $expected {
        set hit 0
        foreach item $found {
            lassign $item kind name where data
            if {$kind ne "figures" || $name ne $bench || [lindex $where 0] ne $corner} continue
            set hit 1
            set text {}
            foreach {figure value} $data {
                if {[regexp {_(ua|uw|na|ns|v|mv|pct|mhz|periods)$|^count} $figure]} {
                    lappend text "$figure $value"
                }
            }
            lappend lines "   * - $bench" "     - $where" "     - [join $text {, }]"
        }
        if {!$hit} {
            lappend lines "   * - $bench" "     - $corner" "     - no figures printed"
        }
    }
    foreach item $found {
        lassign $item kind name where data
        if {$kind ne "row"} continue
        lappend lines "   * - row $name" "     - $where" "     - $data"
    }
    return [join $lines \n]
}

proc replace_table {path table} {
    global begin end
    set channel [open $path]
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$path holds no crossings markers"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin]}]]\n$table\n\n[string range $text $last end]"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info script] eq $::argv0} {
    cd $root
    set mode [expr {[llength $argv] ? [lindex $argv 0] : "run"}]
    set expected {}
    set benches {}
    foreach step $plan {
        lassign $step config names corners
        foreach name $names {
            lappend benches $name
            foreach corner $corners {
                lappend expected $name $corner
            }
        }
    }
    set logs [lrange $argv 1 end]
    if {$mode eq "run"} {
        file mkdir build/crossings
        set logs {}
        foreach step $plan {
            lassign $step config names corners
            set log build/crossings/$config.log
            catch {exec signoff sim bench/crossings/$config.toml {*}$names --corner [join $corners ,] \
                --samples 0 -j 8 --out build/crossings/$config >& $log}
            lappend logs $log
        }
    }
    set output {}
    foreach log $logs {
        set channel [open $log]
        append output [read $channel]
        close $channel
    }
    replace_table $notes [table [parse $output $benches] $expected]
    puts "crossings table written to doc/design_notes.rst"
}
