# run from the project root: magic -dnull -noconsole -rcfile ... layout/kahtra_fbr.tcl
drc off
units microns
snap internal
load kahtra_fbr -silent
source layout/draw.tcl

# rectangle in half-local x (u), mirrored by side: -1 is the AC1 half, 1 the AC2 half
proc shape {side layer u1 y1 u2 y2} {
    set x1 [expr {$side * $u1}]
    set x2 [expr {$side * $u2}]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 $y1 $x2 $y2
}

# metals from metal1 up to the top via grown 0.1 um around the cuts
proc stack {x1 y1 x2 y2 top} {
    for {set level 1} {$level <= $top} {incr level} {
        rect m$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level 1} {$level < $top} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# the generator takes w per finger; gate strips face the channel
set common {l 0.5 guard 0 conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 0}
set nmos [device sg13_lv_nmos w 5 nf 4 topc 1 botc 0 {*}$common]
set pmos [device sg13_lv_pmos w 8 nf 10 topc 0 botc 1 {*}$common]
set mim [device cap_cmim w 75 l 75 wmax 75 lmax 75]

set pitch 0.88
set column 5.5
set y_nmos 6.595
set y_pmos 17.705
set r1 10.6
set r2 13.6
set track(-1) 10.6
set track(1) 12.0

foreach side {-1 1} index {1 2} {
    place $nmos MN$index [expr {$side * $column}] $y_nmos
    place $pmos MP$index [expr {$side * $column}] $y_pmos

    # sources from the outer stripe in, nmos down to the ring, pmos up to RAIL
    foreach k {-2 0 2} {
        set u [expr {$column + $k * $pitch}]
        shape $side m1 [expr {$u - 0.13}] 2.9 [expr {$u + 0.13}] 4.2
    }
    foreach k {-5 -3 -1 1 3 5} {
        set u [expr {$column + $k * $pitch}]
        shape $side m1 [expr {$u - 0.13}] 21.6 [expr {$u + 0.13}] 22.5
    }

    # drains: metal2 bars out to the riser, which carries the port
    shape $side m2 [expr {$column - 0.88 - 0.15}] 6.8 $r2 8.8
    foreach k {-1 1} {
        set u [expr {$column + $k * $pitch}]
        shape $side via1 [expr {$u - 0.1}] 6.86 [expr {$u + 0.1}] 8.74
    }
    shape $side m2 [expr {$column - 3.52 - 0.15}] 13.9 $r2 15.9
    foreach k {-4 -2 0 2 4} {
        set u [expr {$column + $k * $pitch}]
        shape $side via1 [expr {$u - 0.1}] 13.96 [expr {$u + 0.1}] 15.84
    }
    shape $side m2 $r1 6.8 $r2 15.9

    # gate riser, and a metal3 track across the axis to the other half's riser
    shape $side m1 [expr {$column - 0.15}] 9.14 [expr {$column + 0.15}] 13.66
    set y $track($side)
    shape $side m2 [expr {$column - 0.15}] [expr {$y - 0.25}] [expr {$column + 0.15}] [expr {$y + 0.25}]
    shape $side via1 [expr {$column - 0.1}] [expr {$y - 0.1}] [expr {$column + 0.1}] [expr {$y + 0.1}]
    shape $side via2 [expr {$column - 0.1}] [expr {$y - 0.1}] [expr {$column + 0.1}] [expr {$y + 0.1}]
    shape $side m3 [expr {$column + 0.3}] [expr {$y - 0.2}] [expr {-$r2}] [expr {$y + 0.2}]
    shape $side via2 [expr {-$r1 - 0.2}] [expr {$y - 0.1}] [expr {-$r2 + 0.2}] [expr {$y + 0.1}]
}

# one n-well for both pmos, tapped under RAIL
rect nwell -11 13.2 11 24.4
rect nsd -10.4 22.6 10.4 23.4
rect nsc -10.2 22.75 10.2 23.25
rect m1 -11 22.4 11 25.4

# RAIL up to topmetal1 and on to the top plates
stack -10.8 23.7 10.8 25.2 5
rect via5 -10.5 23.6 10.5 25.0
rect m6 -11 22.4 11 31.0

# c_rail, four columns of three, plates joined on metal5 and topmetal1
set columns {-117 -39 39 117}
set rows {68.1 146.1 224.1}
set count 0
foreach y $rows {
    foreach x $columns {
        place $mim C[incr count] $x $y
    }
}
rect m5 -155.1 30.0 155.1 262.2
rect m6 -154.3 30.8 154.3 261.4

# bottom plates down to the ring in straps of 20 um, because metal5 wider than
# 30 um outside a MIM needs slits (Slt.c)
foreach x $columns {
    rect m5 [expr {$x - 10}] 0.2 [expr {$x + 10}] 30.0
}
stack -156.8 0.4 -16.2 2.6 5
stack 16.2 0.4 156.8 2.6 5

# substrate ring on VSS, wide along the nmos sources
set ring_x 158
set ring_top 265
foreach {x1 y1 x2 y2} [list -$ring_x 0 $ring_x 1  -$ring_x [expr {$ring_top - 1}] $ring_x $ring_top \
        -$ring_x 0 [expr {-$ring_x + 1}] $ring_top  [expr {$ring_x - 1}] 0 $ring_x $ring_top] {
    rect m1 $x1 $y1 $x2 $y2
    rect psd [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}
rect m1 -$ring_x 0 $ring_x 3

# ports
pin AC1 m2 -13.6 6.8 -10.6 15.9 1
pin AC2 m2 10.6 6.8 13.6 15.9 2
pin RAIL m6 -11 25.4 11 30.0 3
pin VSS m1 -15 0.5 15 2.5 4

file mkdir build/layout
select top cell
gds write build/layout/kahtra_fbr.gds
quit -noprompt
