# run from the project root: magic -dnull -noconsole -rcfile ... layout/kahtra_rosc.tcl
drc off
units microns
snap internal
load kahtra_rosc -silent
source layout/draw.tcl

proc via2 {x y} {rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc via3 {x y} {rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc riser {x y1 y2} {rect m3 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]}
proc track {y x1 x2} {rect m4 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]}

# R1 is a serpentine of straight segments joined on metal1 at alternate ends,
# because the generator's snake mode leaves its far end open. LVS merges the
# segments into one l, and an even count puts both ends next to the transistors.
set length 2000
set segments 40
set segment [expr {double($length) / $segments}]
set pitch 0.98

# rows: mirror, nmos, pmos, then the resistor above the n-well
set y_mirror 2.6
set y_nmos 10.0
set y_pmos 15.2
set y_tap 17.6
set y_res [expr {19.8 + $segment / 2.0 + 0.61}]
set x_res 20.8
set x_right 41.5
set y_top [expr {$y_res + $segment / 2.0 + 1.61}]

# gap tracks on metal4, bias and tails below the nmos row, ring links above it
set track(NB) 4.0
set track(T1) 4.9
set track(T2) 5.8
set track(T3) 6.7
set track(T4) 7.6
set track(VSS) 8.5
set track(A) 11.6
set track(B) 12.5
set track(F) 13.4

set stage [device sg13_lv_pmos w 2 l 1 nf 1 topc 0]
set switch [device sg13_lv_nmos w 1 l 1 nf 1 botc 0]
set buffer_p [device sg13_lv_pmos w 2 l 0.5 nf 1 topc 0]
set buffer_n [device sg13_lv_nmos w 1 l 0.5 nf 1 botc 0]
set unit [device sg13_lv_nmos w 1 l 2 nf 1 botc 0]
set resistor [device rhigh w 0.5 l $segment nx $segments snake 0 bar 0 guard 0 vias 0]

# starving mirror, common centroid: each device is two w 1 units
set order {MS1 MS2 MS3 MS4 M1 M1 MS4 MS3 MS2 MS1}
set index 0
foreach name $order {
    set x [expr {3.0 + 3.4 * $index}]
    set half [expr {[info exists placed($name)] ? "b" : "a"}]
    set placed($name) 1
    place $unit ${name}$half $x $y_mirror
    set net [expr {$name eq "M1" ? "NB" : "T[string index $name 2]"}]

    # source down to the ring
    rect m1 [expr {$x + 1.04}] 0.5 [expr {$x + 1.34}] $y_mirror

    # drain up to its tail track, gate to the bias track
    via2 [expr {$x - 1.19}] [expr {$y_mirror + 0.1}]
    riser [expr {$x - 1.19}] [expr {$y_mirror + 0.1}] $track($net)
    via3 [expr {$x - 1.19}] $track($net)
    via2 $x [expr {$y_mirror + 0.625}]
    riser $x [expr {$y_mirror + 0.625}] $track(NB)
    via3 $x $track(NB)
    lappend ends($net) [expr {$x - 1.19}]
    lappend ends(NB) $x
    incr index
}

# stage columns in a row, each pmos over its nmos switch
# each entry: name suffix, source offset, track of the output link
set columns {{1 0.69 A} {2 0.69 B} {3 0.69 A} {4 0.69 B} {5 0.69 F} {6 0.44 {}}}
set x_columns {}
set column 0
foreach entry $columns {
    lassign $entry suffix offset link
    set x [expr {2.82 + 6.8 * $column}]
    lappend x_columns $x
    if {$suffix == 6} {
        place $buffer_p MP6 $x $y_pmos
        place $buffer_n MN6 $x $y_nmos
        # small gate pads grown to the metal2 area rule
        rect m2 [expr {$x - 0.14}] [expr {$y_nmos + 0.48}] [expr {$x + 0.14}] [expr {$y_nmos + 1.0}]
        rect m2 [expr {$x - 0.14}] [expr {$y_pmos - 1.5}] [expr {$x + 0.14}] [expr {$y_pmos - 0.98}]
    } else {
        place $stage MP$suffix $x $y_pmos
        place $switch MN$suffix $x $y_nmos
    }
    set xd [expr {$x - $offset}]
    set xs [expr {$x + $offset}]

    # drains joined on metal3
    via2 $xd [expr {$y_nmos + 0.1}]
    via2 $xd [expr {$y_pmos + 0.1}]
    riser $xd [expr {$y_nmos + 0.1}] [expr {$y_pmos + 0.1}]

    # gates joined on metal3
    via2 $x [expr {$y_nmos + 0.625}]
    via2 $x [expr {$y_pmos - 1.125}]
    riser $x [expr {$y_nmos + 0.625}] [expr {$y_pmos - 1.125}]

    # pmos source up to the rail
    rect m1 [expr {$xs - 0.15}] [expr {$y_pmos + 0.9}] [expr {$xs + 0.15}] $y_tap

    # nmos source down to its tail, or to VSS for the unstarved stages
    set tail [expr {$suffix <= 4 ? "T$suffix" : "VSS"}]
    via2 $xs [expr {$y_nmos - 0.2}]
    riser $xs $track($tail) [expr {$y_nmos - 0.2}]
    via3 $xs $track($tail)
    lappend ends($tail) $xs

    if {$link ne ""} {
        via3 $xd $track($link)
        lappend output($suffix) $xd
    }
    incr column
}

# ring links
foreach {from to} {1 2 2 3 3 4 4 5} {
    set x_to [lindex $x_columns [expr {$to - 1}]]
    set link [lindex [lindex $columns [expr {$from - 1}]] 2]
    via3 $x_to $track($link)
    track $track($link) $output($from) $x_to
}
set x_first [lindex $x_columns 0]
set x_last [lindex $x_columns end]
via3 $x_first $track(F)
via3 $x_last $track(F)
track $track(F) $x_first $x_last

# bias and tail tracks
lappend ends(NB) 1.05
lappend ends(VSS) [expr {$x_right + 0.5}]
foreach net {NB T1 T2 T3 T4 VSS} {
    set span [lsort -real $ends($net)]
    track $track($net) [lindex $span 0] [lindex $span end]
}

# bias resistor
place $resistor R1 $x_res $y_res
set x_first_segment [expr {$x_res - ($segments - 1) / 2.0 * $pitch}]
set y_head [expr {$segment / 2.0 + 0.24}]
for {set i 0} {$i < $segments - 1} {incr i} {
    set x [expr {$x_first_segment + $i * $pitch}]
    set y [expr {$i % 2 ? $y_res - $y_head : $y_res + $y_head}]
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + $pitch + 0.23}] [expr {$y + 0.145}]
}

# first segment to the bias track on the left, last one down to the rail
set y_bottom [expr {$y_res - $y_head}]
rect m1 [expr {$x_first_segment - 0.23}] [expr {$y_bottom - 0.25}] [expr {$x_first_segment + 0.23}] [expr {$y_bottom + 0.25}]
rect m2 [expr {$x_first_segment - 0.2}] [expr {$y_bottom - 0.2}] [expr {$x_first_segment + 0.2}] [expr {$y_bottom + 0.2}]
rect via1 [expr {$x_first_segment - 0.1}] [expr {$y_bottom - 0.1}] [expr {$x_first_segment + 0.1}] [expr {$y_bottom + 0.1}]
via2 $x_first_segment $y_bottom
rect m3 0.9 [expr {$y_bottom - 0.15}] [expr {$x_first_segment + 0.15}] [expr {$y_bottom + 0.15}]
rect m3 0.9 [expr {$track(NB) - 0.15}] 1.2 [expr {$y_bottom + 0.15}]
via3 1.05 $track(NB)
set x_last_segment [expr {$x_first_segment + ($segments - 1) * $pitch}]
rect m1 [expr {$x_last_segment - 0.23}] [expr {$y_tap - 0.4}] [expr {$x_last_segment + 0.23}] $y_bottom

# n-well with its tap under the rail
rect nwell 1.4 13.9 38.6 18.6
rect nsd 1.9 [expr {$y_tap - 0.5}] 38.1 [expr {$y_tap + 0.5}]
rect nsc 2.1 [expr {$y_tap - 0.18}] 37.9 [expr {$y_tap + 0.18}]
rect m1 1.7 [expr {$y_tap - 0.4}] [expr {$x_last_segment + 0.23}] [expr {$y_tap + 0.4}]

# substrate ring on VSS
set x_outer [expr {$x_right + 1}]
set y_outer [expr {$y_top + 1}]
foreach {x1 y1 x2 y2} [list -1 0 $x_outer 1  -1 $y_top $x_outer $y_outer \
        -1 0 0 $y_outer  $x_right 0 $x_outer $y_outer] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]
}
foreach via {via1 via2 via3} {
    rect $via [expr {$x_right + 0.3}] [expr {$track(VSS) - 0.2}] [expr {$x_right + 0.7}] [expr {$track(VSS) + 0.2}]
}

# ports
set x_osc [expr {$x_last - 0.44}]
pin RAIL m1 1.7 [expr {$y_tap - 0.4}] 38.1 [expr {$y_tap + 0.4}] 1
pin OSC m3 [expr {$x_osc - 0.1}] [expr {$y_nmos + 1.0}] [expr {$x_osc + 0.1}] [expr {$y_pmos - 1.0}] 2
pin VSS m1 -1 0 $x_outer 1 3

set gds build/layout/kahtra_rosc.gds
file mkdir build/layout
select top cell
puts "kahtra_rosc [box values]"
gds write $gds

quit -noprompt
