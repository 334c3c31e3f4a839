# fits of the model's parameters from the block runs, and the model's own output

# a deck under root with a corner's models and cells after its title; its
# relative includes are made absolute, and the header's supplies stand over its defaults
proc bench_deck {root source target header netlist {extra {}}} {
    set path [file join $root $source]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set body [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> include] && [file pathtype $include] eq "relative"} {
            set line ".include [file normalize [file join [file dirname $path] $include]]"
        }
        if {[regexp {^\.param\s} $line]} {
            regsub -all {\s(vdd|vdd_t)=\S+} $line {} line
            if {[string trim $line] eq ".param"} {
                continue
            }
        }
        if {$line eq ".end"} {
            lappend body {*}$extra
        }
        lappend body $line
    }
    set channel [open $target w]
    puts $channel [join $body \n]
    close $channel
}

# columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames,
# appended runs one after another
proc read_columns {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set names [regexp -all -inline {\S+} [gets $channel]]
    if {[llength $names] < 2} {
        close $channel
        error "no column names in $path"
    }
    foreach name $names {
        dict set columns $name {}
    }
    set rows 0
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        # appended runs repeat the header
        if {[llength $values] == 0 || $values eq $names} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            close $channel
            error "row [expr {$rows + 1}] of $path has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || !($value == $value && abs($value) < Inf)} {
                close $channel
                error "row [expr {$rows + 1}] of $path: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        incr rows
    }
    close $channel
    if {$rows < 2} {
        error "$path holds $rows rows"
    }
    return $columns
}

# one record per ring period, between rising crossings of half the local rail:
# start, period, mean rail, mean rail current, mean output current, and whether
# the period is full: OSC, CLK and CLKB each below 10 % and above 90 % of the mean
# rail, and CLK and CLKB never both above half of it
proc ring_periods {columns} {
    foreach name {time vrail vosc vclk vclkb qrail qout qv} {
        if {![dict exists $columns $name]} {
            error "ring run has no column $name"
        }
    }
    set time [dict get $columns time]
    set vrail [dict get $columns vrail]
    set vosc [dict get $columns vosc]
    set vclk [dict get $columns vclk]
    set vclkb [dict get $columns vclkb]
    set qrail [dict get $columns qrail]
    set qout [dict get $columns qout]
    set qv [dict get $columns qv]

    # rising crossings, each with its three integrals interpolated
    set crossings {}
    set above [expr {[lindex $vosc 0] > 0.5 * [lindex $vrail 0]}]
    for {set i 1} {$i < [llength $time]} {incr i} {
        set level [expr {0.5 * [lindex $vrail $i]}]
        set now [expr {[lindex $vosc $i] > $level}]
        if {$now && !$above} {
            set before [expr {[lindex $vosc [expr {$i - 1}]] - 0.5 * [lindex $vrail [expr {$i - 1}]]}]
            set after [expr {[lindex $vosc $i] - $level}]
            set share [expr {$before == $after ? 0.0 : $before / ($before - $after)}]
            set point [list $i]
            foreach series [list $time $qrail $qout $qv] {
                set a [lindex $series [expr {$i - 1}]]
                set b [lindex $series $i]
                lappend point [expr {$a + $share * ($b - $a)}]
            }
            lappend crossings $point
        }
        set above $now
    }

    set periods {}
    for {set n 1} {$n < [llength $crossings]} {incr n} {
        lassign [lindex $crossings [expr {$n - 1}]] i0 t0 qr0 qo0 qv0
        lassign [lindex $crossings $n] i1 t1 qr1 qo1 qv1
        set period [expr {$t1 - $t0}]
        if {$period <= 0} {
            continue
        }
        set mean [expr {($qv1 - $qv0) / $period}]
        set full 1
        foreach wave [list $vosc $vclk $vclkb] {
            set span [lrange $wave $i0 $i1]
            set low [tcl::mathfunc::min {*}$span]
            set high [tcl::mathfunc::max {*}$span]
            if {$low >= 0.1 * $mean || $high <= 0.9 * $mean} {
                set full 0
            }
        }
        foreach a [lrange $vclk $i0 $i1] b [lrange $vclkb $i0 $i1] {
            if {min($a, $b) > 0.5 * $mean} {
                set full 0
                break
            }
        }
        lappend periods [list $t0 $period $mean [expr {($qr1 - $qr0) / $period}] \
            [expr {($qo1 - $qo0) / $period}] $full]
    }
    return $periods
}

# the clock's start: the mean rail of the first full period that is followed
# by at least count more; empty when the clock never starts
proc start_voltage {periods {count 5}} {
    set run 0
    for {set n 0} {$n < [llength $periods]} {incr n} {
        if {[lindex $periods $n 5]} {
            incr run
            if {$run > $count} {
                return [lindex $periods [expr {$n - $count}] 2]
            }
        } else {
            set run 0
        }
    }
    return ""
}

# ring frequency and quiescent current I_Q = I_RAIL - 5 I_OUT against the rail,
# averaged in bins of the mean rail, from the start on
proc ring_tables {periods v_start {bin 0.01}} {
    set bins [dict create]
    foreach record $periods {
        lassign $record start period mean irail iout full
        if {!$full || $mean < $v_start} {
            continue
        }
        set key [expr {int(floor($mean / $bin))}]
        dict lappend bins $key [list $period $mean [expr {$irail - 5.0 * $iout}]]
    }
    set table {}
    foreach key [lsort -integer [dict keys $bins]] {
        set time 0.0
        set volt 0.0
        set charge 0.0
        foreach entry [dict get $bins $key] {
            lassign $entry period mean iq
            set time [expr {$time + $period}]
            set volt [expr {$volt + $mean * $period}]
            set charge [expr {$charge + $iq * $period}]
        }
        set count [llength [dict get $bins $key]]
        lappend table [list [expr {$volt / $time}] [expr {$count / $time}] [expr {$charge / $time}]]
    }
    return $table
}

# k = (5 V_RAIL - V_OUT) f C / I_OUT against the rail, from the lockout's fall
# point up, in bins of the mean rail; each bin's k is its mean drive over its mean
# current times its mean frequency, and a bin whose k is not positive and finite is
# dropped. Below break-even k changes sign, so nothing under the fall point is fitted.
proc k_table {periods c_fly vout v_off v_start {bin 0.025}} {
    set bins [dict create]
    foreach record $periods {
        lassign $record start period mean irail iout full
        if {!$full || $mean < $v_off || $mean < $v_start} {
            continue
        }
        set key [expr {int(floor(($mean - $v_off) / $bin))}]
        dict lappend bins $key [list $period $mean $iout]
    }

    set table {}
    foreach key [lsort -integer [dict keys $bins]] {
        set time 0.0
        set volt 0.0
        set charge 0.0
        set drive 0.0
        foreach entry [dict get $bins $key] {
            lassign $entry period mean iout
            set time [expr {$time + $period}]
            set volt [expr {$volt + $mean * $period}]
            set charge [expr {$charge + $iout * $period}]
            set drive [expr {$drive + (5.0 * $mean - $vout) * $period}]
        }
        if {$charge == 0} {
            continue
        }
        set count [llength [dict get $bins $key]]
        set k [expr {$drive / $charge * $count / $time * $c_fly}]
        if {$k > 0 && $k < 1e300} {
            lappend table [list [expr {$volt / $time}] $k]
        }
    }
    if {[llength $table] == 0} {
        error "no bin above the fall point [format %.4g $v_off] V has a positive k"
    }
    return $table
}

# bridge drop grid: drop = |v_h| - V_RAIL - 500 I at each dc level and load,
# rows by level, the same loads in every row
proc bridge_grid {columns {source 500.0}} {
    foreach name {vh vrail iload} {
        if {![dict exists $columns $name]} {
            error "bridge run has no column $name"
        }
    }
    set rows [dict create]
    foreach vh [dict get $columns vh] vrail [dict get $columns vrail] load [dict get $columns iload] {
        set key [format %.4f $vh]
        dict lappend rows $key [list $load [expr {$vh - $vrail - $source * $load}]]
    }
    set grid {}
    set loads ""
    foreach key [lsort -real [dict keys $rows]] {
        set row [lsort -real -index 0 [dict get $rows $key]]
        set these [lmap entry $row {lindex $entry 0}]
        if {$loads eq ""} {
            set loads $these
        } elseif {$these ne $loads} {
            error "bridge run: level $key has loads {$these}, not {$loads}"
        }
        foreach entry $row {
            lappend grid [list $key {*}$entry]
        }
    }
    if {[llength $loads] < 2 || [dict size $rows] < 2} {
        error "bridge run: grid of [dict size $rows] levels by [llength $loads] loads"
    }
    return [list [llength $loads] $grid]
}

# sum of the MIM areas in one subcircuit of a netlist, times the kit's
# nominal 1.5 fF/um2
proc mim_capacitance {path cell} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set body {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            incr found $inside
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$found != 1} {
        error "$path holds $found subcircuits $cell"
    }
    set area 0.0
    set count 0
    foreach line $body {
        if {![regexp -nocase {\scap_cmim\s} $line]} {
            continue
        }
        if {![regexp -nocase {\sw=([0-9.eE+-]+)u} $line -> w] || ![regexp -nocase {\sl=([0-9.eE+-]+)u} $line -> l]} {
            error "cap_cmim without w and l in um: $line"
        }
        set area [expr {$area + $w * $l}]
        incr count
    }
    if {$count == 0} {
        error "no cap_cmim in $cell"
    }
    return [expr {$area * 1.5e-15}]
}

# one figure printed as 'name = value' in a log; exactly one, and a number
proc log_figure {path name} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "$path holds [expr {[llength $found] / 2}] lines of $name"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$path: $name is '$value'"
    }
    return $value
}
