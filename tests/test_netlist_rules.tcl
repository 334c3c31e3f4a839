# tests of the netlisted leaf cells (make netlist) against the project's own device rules:
# every transistor carries as, ad, ps and pd, and no finger is wider than 10 um, past
# which the kit's PSP model gave a dead device in a first clock driver (design notes)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]
set cells {kahtra_fbr kahtra_rosc kahtra_lockout kahtra_tmux kahtra_clkgen kahtra_cp_stage}

proc si {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $value -> number unit]} {
        error "not a number: $value"
    }
    if {$unit eq ""} {return $number}
    return [expr {$number * [dict get $scale $unit]}]
}

# returns {device_count fault_list} for one netlist, or an error if it can't be read
proc netlist_faults {path} {
    set channel [open $path]
    set devices 0
    set faults {}
    while {[gets $channel line] >= 0} {
        if {![regexp {\msg13_lv_[np]mos\M} $line]} continue
        incr devices
        set name [lindex $line 0]
        foreach key {w l ng as ad ps pd} {
            if {![regexp "\\m$key=(\\S+)" $line -> value($key)]} {
                lappend faults "$name has no $key"
                set value($key) ""
            }
        }
        if {$value(w) ne "" && $value(ng) ne ""} {
            if {[catch {expr {[si $value(w)] / [si $value(ng)]}} finger]} {
                lappend faults "$name: $finger"
            } elseif {$finger > 10e-6 * 1.0001} {
                lappend faults "$name has fingers of [format %.3g [expr {$finger * 1e6}]] um"
            }
        }
    }
    close $channel
    return [list $devices $faults]
}

foreach cell $cells {
    set path [file join $root build $cell.spice]
    if {[catch {netlist_faults $path} result]} {
        check $cell 0 "can't read $path (run make netlist): $result"
        continue
    }
    lassign $result devices faults
    check $cell [expr {$devices > 0 && [llength $faults] == 0}] \
        "[expr {$devices == 0 ? {no transistors found} : [join $faults {; }]}]"
}

# the leak bench starts the stage's plates by name, and ngspice only warns about an
# .ic on a net that is gone, so the flying capacitors' top plates must be A and B
proc plate_nets {path} {
    set channel [open $path]
    set plates {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\S+\s+(\S+)\s+\S+\s+cap_cmim\M} $line -> plate]} {
            lappend plates $plate
        }
    }
    close $channel
    return [lsort $plates]
}
set path [file join $root build kahtra_cp_stage.spice]
if {[catch {plate_nets $path} plates]} {
    check stage_plates_a_b 0 "can't read $path (run make netlist): $plates"
} else {
    check stage_plates_a_b [expr {$plates eq {A B}}] "top plates of the flying capacitors: $plates"
}

# the rule on lines written here: a wide single finger, a missing pd and a garbled width
set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] netlist_rules.[pid].spice]
set channel [open $path w]
puts $channel "XM1 A B C C sg13_lv_pmos w=384u l=0.5u ng=1 m=1 as=1p ad=1p ps=1u pd=1u"
puts $channel "XM2 A B C C sg13_lv_nmos w=8u l=0.5u ng=1 m=1 as=1p ad=1p ps=1u"
puts $channel "XM3 A B C C sg13_lv_nmos w=8x l=0.5u ng=1 m=1 as=1p ad=1p ps=1u pd=1u"
puts $channel "XM4 A B C C sg13_lv_pmos w=80u l=0.5u ng=8 m=1 as=1p ad=1p ps=1u pd=1u"
close $channel
lassign [netlist_faults $path] devices faults
check rule_on_written_lines [expr {$devices == 4 && [llength $faults] == 3
    && [string match "*XM1 has fingers of 384 um*" $faults]
    && [string match "*XM2 has no pd*" $faults]
    && [string match "*XM3: not a number: 8x*" $faults]}] "found: $faults"
file delete $path
check missing_netlist_fails [catch {netlist_faults $path}] "an absent netlist was read"

# a renamed plate must show
set channel [open $path w]
puts $channel "XC1 TOP CLK cap_cmim w=51.6u l=51.6u m=1"
puts $channel "XC2 B CLKB cap_cmim w=51.6u l=51.6u m=1"
close $channel
set plates [plate_nets $path]
check renamed_plate_found [expr {$plates eq {B TOP}}] "found: $plates"
file delete $path

finish
