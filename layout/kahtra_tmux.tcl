# run from the project root: magic -dnull -noconsole -rcfile ... layout/kahtra_tmux.tcl
drc off
units microns
snap internal
load kahtra_tmux -silent

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc pin {text layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $text c $layer
    port make
}

# one generated cell for each size, placed by origin
proc device {type args} {
    global made
    if {![info exists made($type$args)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type sample {*}$args
        set made($type$args) [instance list celldef sample]
        select cell sample
        delete
    }
    return $made($type$args)
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

proc mos {type w l} {
    set gate [expr {$type eq "sg13_lv_nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    return [device $type {*}[dict merge [sg13g2::${type}_defaults] $gate \
        [list w $w l $l nf 1 guard 0 conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 0]]]
}

# rows, channel and rails
set vss_top 3.0
set n_bottom 4.0
set track_base 9.2
set track_pitch 0.55
set p_top 22.0
set rail_bottom [expr {$p_top + 0.4}]
set rail_top [expr {$p_top + 3.4}]
set well_top [expr {$p_top + 2.3}]
set ring_top [expr {$p_top + 5.1}]

# channel tracks on metal3, shared where the spans leave room
set tracks {
    TEST_EN 0 SELO 0 CKMUXB 0 GATEB 0 OSCB 0
    ENB 1 TCLK 1 CKMUX 1 CK 1 LSP 1
    EN 2 RUN 2 LAT 2 LSN 2
    OSC 3
    SELT 4 LATB 4 OSC_T 4
}
set rails {RAIL VDD_T VSS}
set links {S3 S4 S5 S11 S14 S15 P11 P14}

proc track_y {net} {
    global tracks track_base track_pitch
    return [expr {$track_base + [dict get $tracks $net] * $track_pitch}]
}

proc to_track {net x} {
    global reach
    lappend reach($net) $x
    return [track_y $net]
}

# metal2 down from a pmos contact, metal4 up from an nmos one, so that the
# two rows never meet on one layer in the channel
proc drop {net x y} {
    set yt [to_track $net $x]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $yt) + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
}

proc climb {net x y} {
    set yt [to_track $net $x]
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    }
    foreach via {via1 via2 via3} {
        rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
}

# source or drain stripe to its rail, its link or its track
proc terminal {row net x y} {
    global rails links link_x p_top n_bottom vss_top rail_bottom
    if {$net in $rails} {
        if {$row eq "p"} {
            rect m1 [expr {$x - 0.15}] [expr {$p_top - 0.3}] [expr {$x + 0.15}] [expr {$rail_bottom + 0.1}]
        } else {
            rect m1 [expr {$x - 0.15}] [expr {$vss_top - 0.1}] [expr {$x + 0.15}] [expr {$n_bottom + 0.3}]
        }
    } elseif {$net in $links} {
        lappend link_x($row,$net) $x
    } elseif {$row eq "p"} {
        drop $net $x $y
    } else {
        climb $net $x $y
    }
}

# one column, a pmos over an nmos, each {name w l left right gate}
proc column {x pmos nmos} {
    global p_top n_bottom
    lassign $pmos name w l left right gate_p
    place [mos sg13_lv_pmos $w $l] $name $x [expr {$p_top - $w / 2.0 - 0.095}]
    set offset [expr {$l / 2.0 + 0.19}]
    terminal p $left [expr {$x - $offset}] [expr {$p_top - $w + 0.22}]
    terminal p $right [expr {$x + $offset}] [expr {$p_top - $w + 0.22}]
    set pad_p [expr {$p_top - $w - 0.22}]

    lassign $nmos name w l left right gate_n
    place [mos sg13_lv_nmos $w $l] $name $x [expr {$n_bottom + $w / 2.0 + 0.095}]
    set offset [expr {$l / 2.0 + 0.19}]
    terminal n $left [expr {$x - $offset}] [expr {$n_bottom + $w - 0.22}]
    terminal n $right [expr {$x + $offset}] [expr {$n_bottom + $w - 0.22}]
    set pad_n [expr {$n_bottom + $w + 0.22}]

    # a shared gate rises on metal1 and meets its track on the way
    if {$gate_p eq $gate_n} {
        rect m1 [expr {$x - 0.15}] [expr {$pad_n - 0.02}] [expr {$x + 0.15}] [expr {$pad_p + 0.02}]
        set y [to_track $gate_p $x]
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        return
    }

    # gate pads grown away from the stripes to hold a via
    rect m1 [expr {$x - 0.15}] [expr {$pad_p - 0.33}] [expr {$x + 0.15}] [expr {$pad_p + 0.08}]
    drop $gate_p $x [expr {$pad_p - 0.125}]
    rect m1 [expr {$x - 0.15}] [expr {$pad_n - 0.08}] [expr {$x + 0.15}] [expr {$pad_n + 0.33}]
    climb $gate_n $x [expr {$pad_n + 0.125}]
}

# test enable pull-down
# ten 20 um bars in series fit the cell's height, and lvs merges them into the
# schematic's one 200 um rhigh
set resistor [device rhigh {*}[dict merge [sg13g2::rhigh_defaults] {w 0.5 l 20 nx 1 guard 0 bar 0 vias 0}]]
set bar_y 14.0
set bar_x0 2.5
for {set i 0} {$i < 10} {incr i} {
    set x [expr {$bar_x0 + $i * 1.6}]
    place $resistor R1_$i $x $bar_y
    if {$i < 9} {
        set y [expr {$bar_y + ($i % 2 ? -10.28 : 10.28)}]
        rect m1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + 1.83}] [expr {$y + 0.145}]
    }
}
set bottom [expr {$bar_y - 10.28}]
rect m1 [expr {$bar_x0 - 0.23}] [expr {$vss_top - 0.1}] [expr {$bar_x0 + 0.23}] [expr {$bottom + 0.145}]
set x [expr {$bar_x0 + 9 * 1.6}]
rect m1 [expr {$x - 0.23}] [expr {$bottom - 0.2}] [expr {$x + 0.23}] [expr {$bottom + 0.2}]
drop TEST_EN $x $bottom

# columns: test enable, the two nands into the mux nand, the latch, the
# clock gate and driver, then the shifter, its nmos pair side by side and
# turned alike, and its buffer on VDD_T
set columns {
    {MP1 2 0.5 RAIL ENB TEST_EN} {MN1 1 0.5 VSS ENB TEST_EN} 0
    {MP2 2 0.5 RAIL EN ENB} {MN2 1 0.5 VSS EN ENB} 0
    {MP3A 4 0.5 RAIL SELO OSC} {MN3A 1 0.5 SELO S3 OSC} 0
    {MP3B 4 0.5 SELO RAIL ENB} {MN3B 1 0.5 S3 VSS ENB} 0
    {MP4A 2 0.5 RAIL SELT TCLK} {MN4A 1 0.5 SELT S4 TCLK} 0
    {MP4B 2 0.5 SELT RAIL EN} {MN4B 1 0.5 S4 VSS EN} 0
    {MP5A 4 0.5 RAIL CKMUX SELO} {MN5A 1 0.5 CKMUX S5 SELO} 0
    {MP5B 4 0.5 CKMUX RAIL SELT} {MN5B 1 0.5 S5 VSS SELT} 0
    {MP10 2 0.5 RAIL CKMUXB CKMUX} {MN10 0.5 0.5 VSS CKMUXB CKMUX} 0
    {MP11A 1 0.5 RAIL P11 RUN} {MN11A 0.5 0.5 VSS S11 RUN} 0
    {MP11B 1 0.5 P11 LATB CKMUX} {MN11B 0.5 0.5 S11 LATB CKMUXB} 0
    {MP13 1 0.5 RAIL LAT LATB} {MN13 0.5 0.5 VSS LAT LATB} 0
    {MP14B 1 0.5 LATB P14 LAT} {MN14B 0.5 0.5 LATB S14 LAT} 0
    {MP14A 1 0.5 P14 RAIL CKMUXB} {MN14A 0.5 0.5 S14 VSS CKMUX} 0
    {MP15A 2 0.5 RAIL GATEB CKMUX} {MN15A 1 0.5 GATEB S15 CKMUX} 0
    {MP15B 2 0.5 GATEB RAIL LAT} {MN15B 1 0.5 S15 VSS LAT} 0
    {MP16 8 0.5 RAIL CK GATEB} {MN16 1 0.5 VSS CK GATEB} 0
    {MP6 2 0.5 RAIL OSCB OSC} {MN6 1 0.5 VSS OSCB OSC} 0
    {MP8 0.5 2 VDD_T LSP LSN} {MN8 4 0.5 VSS LSP OSCB} 2.5
    {MP7 0.5 2 VDD_T LSN LSP} {MN7 4 0.5 VSS LSN OSC} 0
    {MP9 2 0.13 VDD_T OSC_T LSN} {MN9 1 0.13 VSS OSC_T LSN} 0
}

# gap to the previous column: half widths and 0.5 um, more between the wells
set x [expr {$bar_x0 + 9 * 1.6 + 2.0}]
set half_last 0
foreach {pmos nmos extra} $columns {
    set half [expr {max([lindex $pmos 2], [lindex $nmos 2]) / 2.0 + 0.59}]
    set x [expr {$x + $half_last + $half + $extra}]
    column $x $pmos $nmos
    set column_x([lindex $pmos 0]) $x
    set half_last $half
}
set x_end [expr {$x + $half_last}]

# links between neighbouring stripes
foreach key [array names link_x] {
    lassign [split $key ,] row net
    lassign [lsort -real $link_x($key)] x1 x2
    if {$row eq "p"} {
        rect m1 $x1 [expr {$p_top - 0.38}] $x2 [expr {$p_top - 0.12}]
    } else {
        rect m1 $x1 [expr {$n_bottom + 0.12}] $x2 [expr {$n_bottom + 0.38}]
    }
}

# tracks, at least 0.5 um long for the metal3 area rule
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {$x2 - $x1 < 0.5} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.25}]
        set x2 [expr {$x1 + 0.5}]
    }
    set y [track_y $net]
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set span($net) [list $x1 $x2]
}

# n-wells, the rail's and the test supply's, each with its tap under its bar
set wells [list RAIL [expr {$column_x(MP1) - 1.0}] [expr {$column_x(MP6) + 1.0}] [expr {$p_top - 8.4}] \
    VDD_T [expr {$column_x(MP8) - 1.75}] [expr {$column_x(MP9) + 1.0}] [expr {$p_top - 2.4}]]
foreach {net x1 x2 y1} $wells {
    rect nwell $x1 $y1 $x2 $well_top
    rect nsd [expr {$x1 + 0.6}] [expr {$p_top + 0.6}] [expr {$x2 - 0.6}] [expr {$p_top + 1.4}]
    rect nsc [expr {$x1 + 0.8}] [expr {$p_top + 0.75}] [expr {$x2 - 0.8}] [expr {$p_top + 1.25}]
    rect m1 [expr {$x1 + 0.4}] $rail_bottom [expr {$x2 - 0.4}] $rail_top
    set bar($net) [list [expr {$x1 + 0.4}] [expr {$x2 - 0.4}]]
}

# substrate ring on VSS, wide on the bottom side
set x_ring [expr {$x_end + 3.0}]
foreach {x1 y1 x2 y2} [list 0 0 $x_ring 1.0  0 [expr {$ring_top - 1.0}] $x_ring $ring_top \
        0 0 1.0 $ring_top  [expr {$x_ring - 1.0}] 0 $x_ring $ring_top] {
    rect m1 $x1 $y1 $x2 $y2
    rect psd [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}
rect m1 0 0 $x_ring $vss_top

# ports
foreach net {RAIL VDD_T} {
    lassign $bar($net) x1 x2
    pin $net m1 [expr {$x1 + 0.5}] [expr {$rail_bottom + 0.5}] [expr {$x2 - 0.5}] [expr {$rail_top - 0.5}]
}
foreach net {OSC RUN TEST_EN TCLK CK OSC_T} {
    lassign $span($net) x1 x2
    set y [track_y $net]
    pin $net m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
pin VSS m1 1.0 0.5 [expr {$x_ring - 1.0}] 2.5

file mkdir build/layout
select top cell
puts "kahtra_tmux [box values]"
gds write build/layout/kahtra_tmux.gds
quit -noprompt
