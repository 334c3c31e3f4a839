# overrange bench: the whole circuit with the harvester above its range, and the
# largest voltage of any transistor from gate to source or drain (the oxide over an
# inverted channel), from gate to bulk, and from drain to source

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model_fit.tcl]

# subcircuits of a netlist: name -> {ports lines}, continuation lines joined
proc read_subckts {paths} {
    set cells [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "no netlist $path"
        }
        set channel [open $path]
        set lines {}
        foreach line [split [read $channel] \n] {
            if {[string match "+*" $line] && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $channel
        set name ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {![string match *=* $word]} {
                        lappend ports $word
                    }
                }
                dict set cells $name [list $ports {}]
            } elseif {[regexp -nocase {^\.ends} [lindex $words 0]]} {
                set name ""
            } elseif {$name ne "" && [llength $words] > 0 && ![string match {[*.]*} [lindex $words 0]]} {
                lassign [dict get $cells $name] ports body
                lappend body $words
                dict set cells $name [list $ports $body]
            }
        }
    }
    return $cells
}

# every MOS under one instance, as {path drain gate source bulk} with the nets
# named as ngspice names them from the top (x1.x2.net); ground stays 0
proc transistors {cells instance cell nets {prefix ""}} {
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell"
    }
    lassign [dict get $cells $cell] ports body
    if {[llength $ports] != [llength $nets]} {
        error "$instance: [llength $nets] nets for the [llength $ports] ports of $cell"
    }
    set here [string tolower [expr {$prefix eq "" ? $instance : "$prefix.$instance"}]]
    set map [dict create]
    foreach port $ports net $nets {
        dict set map [string tolower $port] $net
    }
    set found {}
    foreach words $body {
        set first [string tolower [lindex $words 0]]
        if {![string match x* $first]} {
            continue
        }
        set pins {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                break
            }
            lappend pins $word
        }
        set model [lindex $pins end]
        set pins [lrange $pins 0 end-1]
        set mapped {}
        foreach pin $pins {
            set key [string tolower $pin]
            if {[dict exists $map $key]} {
                lappend mapped [dict get $map $key]
            } elseif {$key eq "0"} {
                lappend mapped 0
            } else {
                lappend mapped "$here.$key"
            }
        }
        if {[regexp -nocase {^sg13_lv_[np]mos$} $model]} {
            if {[llength $mapped] != 4} {
                error "$here.$first: a transistor with [llength $mapped] pins"
            }
            lappend found [list "$here.$first" {*}$mapped]
        } elseif {[dict exists $cells $model]} {
            lappend found {*}[transistors $cells $first $model $mapped $here]
        }
    }
    return $found
}

# ngspice lines that print, for every transistor, its largest gate-to-terminal and
# drain-to-source voltage over the run
proc stress_lines {devices} {
    set lines {}
    foreach device $devices {
        lassign $device path drain gate source bulk
        foreach {label a b} [list gs $gate $source gd $gate $drain gb $gate $bulk ds $drain $source] {
            lappend lines "let stress = vecmax(abs([vector $a] - [vector $b]))" \
                "echo \"stress $path $label \$&stress\""
        }
    }
    return $lines
}

proc vector {net} {
    return [expr {$net eq "0" ? "0" : "v($net)"}]
}

# worst gate-to-channel (gs, gd), gate-to-bulk and drain-source voltage from the
# stress lines of a log; every transistor must report all four
proc worst_stress {path count} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set seen [dict create]
    set worst [dict create oxide {0 ""} bulk {0 ""} drain {0 ""}]
    foreach line [split $text \n] {
        if {![string match "stress *" $line]} {
            continue
        }
        if {![regexp {^stress (\S+) (gs|gd|gb|ds) (\S+)$} $line -> device label value]
            || ![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
            error "garbled line in $path: $line"
        }
        dict set seen "$device $label" 1
        set kind [dict get {gs oxide gd oxide gb bulk ds drain} $label]
        if {$value > [lindex [dict get $worst $kind] 0]} {
            dict set worst $kind [list $value "$device $label"]
        }
    }
    if {[dict size $seen] != 4 * $count} {
        error "$path reports [dict size $seen] voltages for $count transistors"
    }
    return [list [dict get $worst oxide] [dict get $worst bulk] [dict get $worst drain]]
}

if {[info script] eq $::argv0} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "overrange: $name is not set"
            exit 1
        }
    }
    set settings {}
    foreach {name fallback} {AMP 1.0 VOUT 1.0 RCLAMP 1} {
        set value [expr {[info exists env(SIGNOFF_$name)] ? $env(SIGNOFF_$name) : $fallback}]
        lappend settings "[string tolower $name]=$value"
    }
    cd $env(SIGNOFF_DIR)
    if {[catch {
        set cells [read_subckts [list $env(SIGNOFF_NETLIST) [file join $root spice kahtra_core.spice]]]
        set devices [transistors $cells xcore kahtra_core {AC1 AC2 VOUT 0 VDD_T TEST_EN TCLK OSC_T}]
        set extra [list ".param [join $settings]" ".control" "run" {*}[stress_lines $devices] ".endc"]
        bench_deck $root bench/overrange.sp overrange.sp $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $extra
        exec ngspice -b overrange.sp > overrange.log 2>@1
        lassign [worst_stress overrange.log [llength $devices]] oxide bulk drain
    } message]} {
        puts stderr "overrange: $message"
        exit 1
    }
    puts "note: [join $settings], [llength $devices] transistors; worst gate to channel at [lindex $oxide 1], gate to bulk at [lindex $bulk 1], drain to source at [lindex $drain 1]"
    puts "oxide_max_v = [format %.4g [lindex $oxide 0]]"
    puts "gate_bulk_max_v = [format %.4g [lindex $bulk 0]]"
    puts "ds_max_v = [format %.4g [lindex $drain 0]]"
}
