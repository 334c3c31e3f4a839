file mkdir build/layout
drc off
load kahtra_clkgen -silent
units microns

set pitch 0.88

# rows and channel
set vss_top 3.0
set n_bottom 4.0
set p_top 25.2
set well_bottom 16.5
set well_top 27.5
set rail_bottom 25.6
set rail_top 28.6
set ring_top 30.3

# channel tracks
set track_ck 13.2
set track_ckn 14.0
set track_link 14.0
set track_x(-1) 14.8
set track_x(1) 15.6

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# rectangle in half-local x (u), mirrored by side
proc shape {side layer u1 y1 u2 y2} {
    set x1 [expr {$side * $u1}]
    set x2 [expr {$side * $u2}]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

proc via_stack {side u y {top metal3}} {
    shape $side metal2 [expr {$u - 0.15}] [expr {$y - 0.25}] [expr {$u + 0.15}] [expr {$y + 0.25}]
    shape $side via1 [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
    if {$top eq "metal3"} {
        shape $side via2 [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
    }
}

proc metal3_track {side y u1 u2} {
    shape $side metal3 [expr {$u1 - 0.2}] [expr {$y - 0.15}] [expr {$u2 + 0.2}] [expr {$y + 0.15}]
}

# one device from the kit's generator with its origin at (side * u, y), which
# returns the stripe centres in u, innermost first
proc place_device {name type side u y w nf} {
    global pitch
    # the generator takes w per finger, the schematic the total
    set gate [expr {$type eq "sg13_lv_nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set params [dict merge [sg13g2::${type}_defaults] $gate \
        [list w [expr {double($w) / $nf}] l 0.5 nf $nf guard 0 conn_gates 1 doports 0 \
             viasrc 0 viadrn 0 viagate 0]]
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params

    # the instance lands with its corner at the box, so its origin comes from
    # the cell's own corner, and move to is taken from the box corner
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] llx lly
    load kahtra_clkgen
    select cell $name
    box values 0 0 0 0
    move to [on_grid [expr {$side * $u + $llx}]] [on_grid [expr {$y + $lly}]]
    select clear
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$u + ($i - $nf / 2.0) * $pitch}]
    }
    return $stripes
}

# stripes alternate from the outer end, which is a source when nf is even
proc split_stripes {stripes nf} {
    set sources {}
    set drains {}
    set n [llength $stripes]
    for {set i 0} {$i < $n} {incr i} {
        set j [expr {$n - 1 - $i}]
        if {($j + $nf) % 2} {
            lappend drains [lindex $stripes $i]
        } else {
            lappend sources [lindex $stripes $i]
        }
    }
    return [list $sources $drains]
}

proc to_rail {side stripes} {
    global p_top rail_bottom
    foreach u $stripes {
        shape $side metal1 [expr {$u - 0.15}] [expr {$p_top - 0.3}] [expr {$u + 0.15}] [expr {$rail_bottom + 0.1}]
    }
}

proc to_vss {side stripes} {
    global n_bottom vss_top
    foreach u $stripes {
        shape $side metal1 [expr {$u - 0.15}] [expr {$vss_top - 0.1}] [expr {$u + 0.15}] [expr {$n_bottom + 0.3}]
    }
}

# metal2 bar across a row, with via1 on the listed stripes
proc drain_bar {side stripes y1 y2 u1 u2} {
    shape $side metal2 $u1 $y1 $u2 $y2
    foreach u $stripes {
        shape $side via1 [expr {$u - 0.1}] [expr {$y1 + 0.06}] [expr {$u + 0.1}] [expr {$y2 - 0.06}]
    }
}

proc p_bar_span {w} {
    global p_top
    set y1 [expr {$p_top - $w + 0.1}]
    return [list $y1 [expr {$y1 + min(2.0, $w - 0.3)}]]
}

proc n_bar_span {w} {
    global n_bottom
    set y2 [expr {$n_bottom + $w - 0.1}]
    return [list [expr {$y2 - min(2.0, $w - 0.3)}] $y2]
}

# metal1 from the nMOS gate strip up to the pMOS gate strip
proc gate_riser {side u wn wp} {
    global n_bottom p_top
    shape $side metal1 [expr {$u - 0.15}] [expr {$n_bottom + $wn + 0.2}] \
        [expr {$u + 0.15}] [expr {$p_top - $wp - 0.14}]
}

# pMOS over nMOS with their drains joined by a metal2 riser at u_out
proc inverter {name side u wp nfp wn nfn u_out width} {
    global p_top n_bottom
    set finger_p [expr {double($wp) / $nfp}]
    set finger_n [expr {double($wn) / $nfn}]
    set p [place_device mp$name sg13_lv_pmos $side $u [expr {$p_top - $finger_p / 2.0 - 0.095}] $wp $nfp]
    set n [place_device mn$name sg13_lv_nmos $side $u [expr {$n_bottom + $finger_n / 2.0 + 0.095}] $wn $nfn]
    lassign [split_stripes $p $nfp] p_sources p_drains
    lassign [split_stripes $n $nfn] n_sources n_drains
    to_rail $side $p_sources
    to_vss $side $n_sources
    set half [expr {$width / 2.0}]
    lassign [p_bar_span $finger_p] py1 py2
    lassign [n_bar_span $finger_n] ny1 ny2
    drain_bar $side $p_drains $py1 $py2 [expr {[lindex $p_drains 0] - 0.15}] [expr {$u_out + $half}]
    drain_bar $side $n_drains $ny1 $ny2 [expr {[lindex $n_drains 0] - 0.15}] [expr {$u_out + $half}]
    shape $side metal2 [expr {$u_out - $half}] $ny1 [expr {$u_out + $half}] $py2
    gate_riser $side $u $finger_n $finger_p
}

# input inverter on the axis, output CKN to the CLK side
inverter 0 1 0 2 1 1 1 1.04 0.3
shape 1 via2 0.94 [expr {$track_ckn - 0.1}] 1.14 [expr {$track_ckn + 0.1}]
via_stack 1 0 $track_ck

# mirrored halves, X1 and CLK on the left, X2 and CLKB on the right
foreach side {-1 1} index {1 2} {
    set u_nand_a 3.0
    set u_nand_b 5.0
    set u_x 1.96

    # nand latch
    # the clock input sits at the inner gate so that its nMOS is the one next
    # to X in the series pair, as in the schematic
    set pa [place_device mp${index}a sg13_lv_pmos $side $u_nand_a [expr {$p_top - 2.095}] 4 1]
    set pb [place_device mp${index}b sg13_lv_pmos $side $u_nand_b [expr {$p_top - 2.095}] 4 1]
    set na [place_device mn${index}a sg13_lv_nmos $side $u_nand_a [expr {$n_bottom + 1.095}] 2 1]
    set nb [place_device mn${index}b sg13_lv_nmos $side $u_nand_b [expr {$n_bottom + 1.095}] 2 1]
    to_rail $side [list [lindex $pa 1] [lindex $pb 1]]
    to_vss $side [lrange $nb 1 1]
    lassign [p_bar_span 4] py1 py2
    lassign [n_bar_span 2] ny1 ny2
    drain_bar $side [list [lindex $pa 0] [lindex $pb 0]] $py1 $py2 [expr {$u_x - 0.15}] [expr {[lindex $pb 0] + 0.15}]
    drain_bar $side [lrange $na 0 0] $ny1 $ny2 [expr {$u_x - 0.15}] [expr {[lindex $na 0] + 0.15}]
    drain_bar $side [list [lindex $na 1] [lindex $nb 0]] $ny1 $ny2 [expr {[lindex $na 1] - 0.15}] [expr {[lindex $nb 0] + 0.15}]
    shape $side metal2 [expr {$u_x - 0.15}] $ny1 [expr {$u_x + 0.15}] $py2
    gate_riser $side $u_nand_a 2 4
    gate_riser $side $u_nand_b 2 4

    # latch and clock inputs
    set u_stage0 6.5
    shape $side via2 [expr {$u_x - 0.1}] [expr {$track_x($side) - 0.1}] [expr {$u_x + 0.1}] [expr {$track_x($side) + 0.1}]
    metal3_track 1 $track_x($side) [expr {min($side * $u_stage0, -$side * $u_nand_b)}] [expr {max($side * $u_stage0, -$side * $u_nand_b)}]
    via_stack $side $u_stage0 $track_x($side)
    via_stack [expr {-$side}] $u_nand_b $track_x($side)
    if {$side < 0} {
        via_stack $side $u_nand_a $track_ckn
        metal3_track 1 $track_ckn [expr {-$u_nand_a}] 1.04
    } else {
        via_stack $side $u_nand_a $track_ck
        metal3_track 1 $track_ck -3.3 $u_nand_a
    }

    # buffer and taper, the last riser wide for the plate current
    set u $u_stage0
    set stages {{2 1 1 1} {6 1 2 1} {24 3 8 1} {96 12 32 4} {384 48 128 16}}
    set last [expr {[llength $stages] - 1}]
    set step 0
    foreach stage $stages {
        lassign $stage wp nfp wn nfn
        set half [expr {$nfp * $pitch / 2.0 + 0.15}]
        set width [expr {$step == $last ? 3.0 : 0.3}]
        set u_out [expr {$u + $half + 0.3 + $width / 2.0}]
        inverter $index$step $side $u $wp $nfp $wn $nfn $u_out $width
        if {$step < $last} {
            lassign [lindex $stages [expr {$step + 1}]] next_wp next_nfp
            set next_half [expr {$next_nfp * $pitch / 2.0 + 0.15}]
            set u_next [expr {$u_out + $width / 2.0 + 0.6 + $next_half}]
            shape $side metal2 [expr {$u_out - 0.15}] [expr {$track_link - 0.2}] [expr {$u_next + 0.15}] [expr {$track_link + 0.2}]
            via_stack $side $u_next $track_link metal2
            set u $u_next
        }
        incr step
    }
    set u_clock($side) $u_out
    set u_edge [expr {$u_out + 1.5}]
}

# n-well on RAIL with its tap under the rail
set u_ring [expr {$u_edge + 1.5}]
shape 1 nwell [expr {-$u_ring + 2.0}] $well_bottom [expr {$u_ring - 2.0}] $well_top
shape 1 nsd [expr {-$u_ring + 2.6}] 25.8 [expr {$u_ring - 2.6}] 26.6
shape 1 nsc [expr {-$u_ring + 2.8}] 25.95 [expr {$u_ring - 2.8}] 26.45
shape 1 metal1 [expr {-$u_ring + 1.6}] $rail_bottom [expr {$u_ring - 1.6}] $rail_top

# substrate ring on VSS, wide on the bottom side
foreach {u1 y1 u2 y2} [list -$u_ring 0 $u_ring 1.0  -$u_ring [expr {$ring_top - 1.0}] $u_ring $ring_top \
        -$u_ring 0 [expr {-$u_ring + 1.0}] $ring_top  [expr {$u_ring - 1.0}] 0 $u_ring $ring_top] {
    shape 1 metal1 $u1 $y1 $u2 $y2
    shape 1 psd [expr {$u1 + 0.1}] [expr {$y1 + 0.1}] [expr {$u2 - 0.1}] [expr {$y2 - 0.1}]
    shape 1 psc [expr {$u1 + 0.3}] [expr {$y1 + 0.3}] [expr {$u2 - 0.3}] [expr {$y2 - 0.3}]
}
shape 1 metal1 -$u_ring 0 $u_ring $vss_top

# ports
proc pin {name layer u1 y1 u2 y2} {
    box values [on_grid $u1] [on_grid $y1] [on_grid $u2] [on_grid $y2]
    label $name c $layer
    port make
}
pin RAIL metal1 -2 [expr {$rail_bottom + 0.5}] 2 [expr {$rail_top - 0.5}]
pin CK metal3 -3.5 [expr {$track_ck - 0.15}] -2.5 [expr {$track_ck + 0.15}]
pin CLK metal2 [expr {-$u_clock(-1) - 1.5}] 14.0 [expr {-$u_clock(-1) + 1.5}] 15.0
pin CLKB metal2 [expr {$u_clock(1) - 1.5}] 14.0 [expr {$u_clock(1) + 1.5}] 15.0
pin VSS metal1 -2 0.5 2 2.5

select top cell
puts "kahtra_clkgen [box values]"
gds write build/layout/kahtra_clkgen.gds
quit -noprompt
