# drafts an xschem sheet and symbol from a hand-written SPICE subcircuit: devices in
# columns, every pin wired to a net label, and each device's comment beside it
#
# usage: tclsh xschem/draft_sheet.tcl CELL.cir CELL.sch CELL.sym
# port directions come from a comment line "* ports: VIN:inout VREG:out ..."

set header "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}"

proc fail {message} {
    puts stderr "draft_sheet: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh xschem/draft_sheet.tcl CELL.cir CELL.sch CELL.sym"
}
lassign $argv source sheet symbol

# read the subcircuit, joining continuation lines and keeping each device's comment
set channel [open $source]
set lines [split [read $channel] \n]
close $channel
set cell ""
set ports {}
set directions {}
set devices {}
set note {}
foreach line $lines {
    set line [string trim $line]
    if {[regexp {^\*\s*ports:\s*(.*)$} $line -> list]} {
        foreach item $list {
            lassign [split $item :] name direction
            dict set directions $name $direction
        }
    } elseif {[regexp {^\*\s?(.*)$} $line -> text]} {
        lappend note $text
    } elseif {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell list]} {
        set ports $list
        set note {}
    } elseif {[regexp {^\+\s*(.*)$} $line -> more]} {
        if {[llength $devices] == 0} {fail "continuation before any device: $line"}
        set last [lindex $devices end]
        lset devices end 1 "[lindex $last 1] $more"
    } elseif {[regexp -nocase {^X(\S+)\s+(.*)$} $line -> name rest]} {
        lappend devices [list $name $rest [join $note \n]]
        set note {}
    } elseif {$line eq "" || [regexp -nocase {^\.ends} $line]} {
        set note {}
    } else {
        fail "unread line: $line"
    }
}
if {$cell eq "" || [llength $devices] == 0} {
    fail "$source holds no subcircuit with devices"
}
foreach port $ports {
    if {![dict exists $directions $port]} {fail "port $port has no direction"}
}

# pin offsets of the kit's symbols at rotation 0, and where each label sits
set pins(sg13_lv_nmos) {D 20 -30 0 -40 G -20 0 -40 0 S 20 30 0 40 B 20 0 40 0}
set pins(sg13_lv_pmos) {D 20 30 0 40 G -20 0 -40 0 S 20 -30 0 -40 B 20 0 40 0}
set pins(rhigh) {P 0 -30 0 -40 M 0 30 0 40}
set pins(cap_cmim) {c0 0 -30 0 -40 c1 0 30 0 40}
foreach device {sg13_lv_nmos sg13_lv_pmos rhigh cap_cmim} {
    set kit($device) 1
}

set body [list $header]
set label 0
proc wire_label {x1 y1 dx dy net} {
    upvar body body label label
    set x2 [expr {$x1 + $dx}]
    set y2 [expr {$y1 + $dy}]
    lappend body "N $x1 $y1 $x2 $y2 {lab=$net}"
    set flip [expr {$dx < 0 ? 0 : 1}]
    lappend body "C {lab_pin.sym} $x2 $y2 0 $flip {name=l[incr label] sig_type=std_logic lab=$net}"
}

# ports down the left edge
set y 0
set index 0
foreach port $ports {
    set direction [dict get $directions $port]
    set kind [dict get {in ipin out opin inout iopin} $direction]
    lappend body "C {$kind.sym} -400 $y 0 0 {name=p$index lab=$port}"
    incr index
    incr y 80
}

# devices in columns of six
set column 0
set row 0
foreach device $devices {
    lassign $device name rest note
    set words [regexp -all -inline {\S+} $rest]
    set model ""
    foreach candidate [array names kit] {
        set at [lsearch -exact $words $candidate]
        if {$at >= 0} {
            set model $candidate
            break
        }
    }
    if {$model eq ""} {
        # a cell of the project, with its symbol beside this sheet
        set at [expr {[llength $words] - 1}]
        set model [lindex $words end]
        set path [file join [file dirname $sheet] $model.sym]
        if {![file readable $path]} {fail "X$name uses no known device or symbol"}
        if {![info exists pins($model)]} {
            set channel [open $path]
            set pins($model) {}
            foreach line [split [read $channel] \n] {
                if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line -> x1 y1 x2 y2 pin]} {
                    set px [expr {round(($x1 + $x2) / 2.0)}]
                    set py [expr {round(($y1 + $y2) / 2.0)}]
                    lappend pins($model) $pin $px $py [expr {$px < 0 ? -40 : 40}] 0
                }
            }
            close $channel
        }
    }
    set nets [lrange $words 0 [expr {$at - 1}]]
    set params {}
    foreach pair [lrange $words [expr {$at + 1}] end] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {fail "X$name: parameter '$pair'"}
        dict set params $key $value
    }
    set x [expr {$column * 600}]
    set y [expr {$row * 320}]
    switch $model {
        sg13_lv_nmos - sg13_lv_pmos {
            if {[llength $nets] != 4} {fail "X$name needs four nets"}
            foreach key {w l ng m as ad ps pd} {
                if {![dict exists $params $key]} {fail "X$name has no $key"}
            }
            set text "name=$name l=[dict get $params l] w=[dict get $params w] ng=[dict get $params ng] m=[dict get $params m] model=$model spiceprefix=X\nformat=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd\"\nas=[dict get $params as] ad=[dict get $params ad] ps=[dict get $params ps] pd=[dict get $params pd]"
        }
        rhigh {
            if {[llength $nets] != 3} {fail "X$name needs three nets"}
            set text "name=$name w=[dict get $params w] l=[dict get $params l] model=rhigh body=[lindex $nets 2] spiceprefix=X b=[dict get $params b] m=[dict get $params m]"
            set nets [lrange $nets 0 1]
        }
        cap_cmim {
            if {[llength $nets] != 2} {fail "X$name needs two nets"}
            set text "name=$name model=cap_cmim w=[dict get $params w] l=[dict get $params l] m=[dict get $params m] spiceprefix=X"
        }
        default {
            if {[llength $nets] * 5 != [llength $pins($model)]} {fail "X$name: nets do not match $model's pins"}
            set text "name=x[string tolower $name]"
        }
    }
    set library [expr {[info exists ::kit($model)] ? "sg13g2_pr/" : ""}]
    lappend body "C {$library$model.sym} $x $y 0 0 {$text}"
    foreach {pin px py dx dy} $pins($model) net $nets {
        wire_label [expr {$x + $px}] [expr {$y + $py}] $dx $dy $net
    }
    if {$note ne ""} {
        lappend body "T {$note} [expr {$x + 90}] [expr {$y - 60}] 0 0 0.2 0.2 {}"
    }
    if {[incr row] == 6} {
        set row 0
        incr column
    }
}
lappend body "T {drafted by xschem/draft_sheet.tcl from [file tail $source]} -400 -120 0 0 0.3 0.3 {}"

set channel [open $sheet w]
puts $channel [join $body \n]
close $channel

# symbol: inputs on the left, outputs on the right, a box around them
set left {}
set right {}
foreach port $ports {
    if {[dict get $directions $port] eq "out"} {
        lappend right $port
    } else {
        lappend left $port
    }
}
set rows [expr {max([llength $left], [llength $right])}]
set bottom [expr {$rows * 20}]
set lines [list "v {xschem version=3.4.8RC file_version=1.3}" "G {}" \
    "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}" \
    "L 4 -60 -20 60 -20 {}" "L 4 -60 $bottom 60 $bottom {}" "L 4 -60 -20 -60 $bottom {}" "L 4 60 -20 60 $bottom {}"]
foreach port $ports {
    set direction [dict get $directions $port]
    if {$direction eq "out"} {
        set y [expr {[lsearch -exact $right $port] * 20}]
        lappend lines "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$port dir=$direction}" \
            "L 4 60 $y 80 $y {}" "T {$port} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}"
    } else {
        set y [expr {[lsearch -exact $left $port] * 20}]
        lappend lines "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$port dir=$direction}" \
            "L 4 -80 $y -60 $y {}" "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
    }
}
lappend lines "T {@symname} 0 [expr {$bottom + 5}] 0 0 0.2 0.2 {hcenter=true}" "T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}"
set channel [open $symbol w]
puts $channel [join $lines \n]
close $channel
