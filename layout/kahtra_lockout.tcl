# run from the project root: magic -dnull -noconsole -rcfile ... layout/kahtra_lockout.tcl
drc off
units microns
snap internal
load kahtra_lockout -silent
source layout/draw.tcl

# the generator's guard ring, contacts and ports are asked for device by device
proc bare {type args} {
    return [device $type guard 0 viasrc 100 viadrn 100 viagate 0 doports 0 {*}$args]
}

# one cut with its pads, from metal n to n+1
proc via {n x y} {
    set upper [expr {$n + 1}]
    rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m$upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
}

# topmetal1 down to metal5 on an island
proc top_via {x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc hwire {layer y x1 x2} {rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}
proc vwire {layer x y1 y2} {rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}

# substrate ring and the tap row under the comparator
set width 107.2
set height 43.6
foreach {x1 y1 x2 y2} [list 0 0 $width 1  0 [expr {$height - 1}] $width $height \
        0 0 1 $height  [expr {$width - 1}] 0 $width $height  0 18.4 $width 19.4] {
    rect m1 $x1 $y1 $x2 $y2
    rect psd [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# divider pmos, one strip each in its own well with a tap ring on its bulk
# D1 at the bottom on VOUT up to D4 at the top on VT; the chain turns at
# each end, so VT is on the left next to the capacitors
set diode [bare sg13_lv_pmos w 0.15 l 100 nf 1 guard 1 topc 1 botc 1 viasrc 0 viadrn 0]
set xd 53.6
foreach name {D1 D2 D3 D4} y {3.3 7.5 11.7 15.9} side {-1 1 -1 1} {
    place $diode $name $xd $y
    set yd($name) $y
    # gate and source joined at the tie end, drain and ring at the other
    set outer [expr {$xd + $side * 50.35}]
    set inner [expr {$xd + $side * 49.9}]
    rect m1 [expr {min($outer, $inner)}] [expr {$y - 0.385}] [expr {max($outer, $inner)}] [expr {$y + 0.385}]
    set pad [expr {$xd - $side * 50.09}]
    set ring [expr {$xd - $side * 50.81}]
    rect m1 [expr {min($pad, $ring)}] [expr {$y - 0.08}] [expr {max($pad, $ring)}] [expr {$y + 0.08}]
    set xtie($name) [expr {$xd + $side * 50.12}]
    via 1 $xtie($name) $y
}

# each tie end up to the next ring
foreach {lower upper} {D1 D2 D2 D3 D3 D4} {
    set x $xtie($lower)
    set y [expr {$yd($upper) - 0.85}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$yd($upper) - 0.595}]
    via 1 $x $y
    vwire m2 $x $yd($lower) $y
}

# D4's gate and source to the ring's right side
hwire m2 $yd(D4) $xtie(D4) [expr {$width - 0.5}]
via 1 [expr {$width - 0.5}] $yd(D4)

# capacitive divider, CT in the lower left corner of a 2 x 2 array:
# bottom plates on metal5, top plates on topmetal1
set mim [bare cap_cmim w 8 l 8]
foreach name {CT CB1 CB2 CB3} x {7 7 19 19} y {25.2 37.2 37.2 25.2} {
    place $mim $name $x $y
}

# CB bottoms joined over the top and right gaps, and to the ring on the left
rect m5 11.6 35.2 14.4 39.2
rect m5 17 29.8 21 32.6
rect m5 0.3 36.8 2.4 37.6
stack 0.5 37.2 1 5

# VT: CB tops joined on topmetal1, and CT's bottom plate up to them in the lower gap
rect m6 10.8 36.2 15.2 38.2
rect m6 18 29 20 33.4
rect m5 11.6 24.7 13.62 25.7
top_via 13.31 25.2
rect m6 12.49 24.38 15.2 26.02

# VT down from CT to D4's ring
rect m5 3.6 19.8 4.4 20.6
stack 4 20 2 5
vwire m2 4 16.7 20
rect m1 3.85 16.495 4.15 16.9
via 1 4 16.7

# VT to the comparator, one exit for the nmos gates and one for ST
rect m6 22.8 22.18 25.42 23.82
top_via 24.6 23
stack 24.6 23 3 5
rect m6 20 31.88 25.42 33.6
top_via 24.6 32.7
stack 24.6 32.7 2 5

# VOUT from CT's top plate along D1 to its drain end
rect m6 5 2.48 7 21.4
rect m6 5 2.48 105.83 4.12
rect m1 104.25 3 105.6 3.6
stack 105.2 3.3 1 5
top_via 105.2 3.3

# comparator, second stage and output inverters
set yb 33.2
set track(Y) 29.0
set track(X) 29.8
set track(Z) 30.6
set track(RUN) 31.4

proc source_up {x} {
    global yb
    rect m1 [expr {$x - 0.15}] [expr {$yb + 0.1}] [expr {$x + 0.15}] 40.0
}

proc drain_down {x net} {
    global yb track
    vwire m2 $x $track($net) [expr {$yb + 0.3}]
    via 2 $x $track($net)
}

proc gate_down {x net} {
    global yb track
    rect m1 [expr {$x - 0.15}] [expr {$yb - 0.75}] [expr {$x + 0.15}] [expr {$yb - 0.14}]
    via 1 $x [expr {$yb - 0.5}]
    if {$net ne ""} {
        vwire m2 $x $track($net) [expr {$yb - 0.5}]
        via 2 $x $track($net)
    }
}

# long nmos, the pair on top with its gates facing away from each other
set xc 45
place [bare sg13_lv_nmos w 0.3 l 24 nf 1 topc 1 botc 0] MR $xc 28.0
place [bare sg13_lv_nmos w 0.3 l 24 nf 1 topc 0 botc 1] MV $xc 26.8
place [bare sg13_lv_nmos w 0.6 l 20 nf 1 topc 1 botc 0] MT $xc 25.4
place [bare sg13_lv_nmos w 0.3 l 20 nf 1 topc 1 botc 0] M7 $xc 24.0

# their end pads grown outwards to the metal1 area rule
foreach {half y1 y2} {12.34 27.8 28.01  12.34 26.79 27.0  10.34 23.8 24.01} {
    foreach side {-1 1} {
        set end [expr {$xc + $side * $half}]
        set x2 [expr {$end + $side * 0.25}]
        set x1 [expr {$end - $side * 0.3}]
        rect m1 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
    }
}

# pmos row on one line of active bottoms, the loads as one comb:
# PY PX PX PY, two fingers each
set st_x 33.5
set m6_x 38.25
set load_x 47.83
set ph_x 56.03
set ps_x 59.15
place [bare sg13_lv_pmos w 0.3 l 1 nf 1 topc 0 botc 1] ST $st_x [expr {$yb + 0.055}]
place [bare sg13_lv_pmos w 2 l 1 nf 4 topc 0 botc 1 conn_gates 1] M6 $m6_x [expr {$yb + 0.905}]
place [bare sg13_lv_pmos w 2 l 1 nf 8 topc 0 botc 1 conn_gates 1] PYX $load_x [expr {$yb + 0.905}]
place [bare sg13_lv_pmos w 6 l 1 nf 2 topc 0 botc 1 conn_gates 1] PH $ph_x [expr {$yb + 2.905}]
place [bare sg13_lv_pmos w 1 l 0.5 nf 1 topc 0 botc 1] PS $ps_x [expr {$yb + 0.405}]

# pair and tail
vwire m2 [expr {$xc - 12.19}] 27.8 $track(X)
via 2 [expr {$xc - 12.19}] $track(X)
hwire m2 26.9 31.8 [expr {$xc - 12.09}]
vwire m2 31.9 26.75 $track(Y)
via 2 31.9 $track(Y)
hwire m2 25.4 [expr {$xc + 10.09}] [expr {$xc + 12.29}]
vwire m2 [expr {$xc + 12.19}] 25.25 28.05
vwire m2 [expr {$xc - 10.19}] 18.9 25.5
via 1 [expr {$xc - 10.19}] 18.9

# VT to the gates of MV, MT and M7
hwire m3 23 24.4 37.15
via 2 37 23
vwire m2 37 22.8 26.3
rect m1 36.85 24.195 37.15 24.6
via 1 37 24.4
rect m1 36.8 25.745 37.2 26.605
via 1 37 26.1

# MR's gate on RAIL
rect m1 34.69 28.195 34.99 28.65
via 1 34.84 28.45
vwire m2 34.84 28.3 40.6
via 1 34.84 40.6

# M7's drain out past the tail
hwire m2 24.0 [expr {$xc + 10.09}] 58.4
vwire m2 58.3 23.85 $track(Z)
via 2 58.3 $track(Z)

# ST, its small pads grown to the area rules
source_up [expr {$st_x - 0.69}]
vwire m2 [expr {$st_x - 0.69}] $yb [expr {$yb + 0.75}]
drain_down [expr {$st_x + 0.69}] Z
rect m1 [expr {$st_x + 0.54}] [expr {$yb + 0.045}] [expr {$st_x + 0.84}] [expr {$yb + 0.5}]
gate_down $st_x ""
hwire m2 [expr {$yb - 0.5}] 24.4 [expr {$st_x + 0.2}]

# M6, the loads and PH

foreach offset {-2.76 0 2.76} {source_up [expr {$m6_x + $offset}]}
foreach offset {-1.38 1.38} {drain_down [expr {$m6_x + $offset}] Z}
gate_down $m6_x X

foreach offset {-5.52 -2.76 0 2.76 5.52} {source_up [expr {$load_x + $offset}]}
foreach offset {-4.14 4.14} {drain_down [expr {$load_x + $offset}] Y}
foreach offset {-1.38 1.38} {drain_down [expr {$load_x + $offset}] X}
gate_down $load_x Y

drain_down $ph_x X
gate_down [expr {$ph_x - 0.73}] Y

# S joined above PH
rect m1 [expr {$ph_x - 1.53}] 39.35 [expr {$ps_x - 0.29}] 39.65
foreach offset {-1.38 1.38} {
    rect m1 [expr {$ph_x + $offset - 0.15}] [expr {$yb + 5.5}] [expr {$ph_x + $offset + 0.15}] 39.65
}
rect m1 [expr {$ps_x - 0.59}] [expr {$yb + 0.5}] [expr {$ps_x - 0.29}] 39.65
source_up [expr {$ps_x + 0.44}]
gate_down $ps_x RUN

# output inverters, Z to ZB to RUN
set n_y 21.0
foreach name {I1 I2} x {62 65} {
    place [bare sg13_lv_pmos w 2 l 0.5 nf 1 topc 0 botc 1] ${name}P $x [expr {$yb + 0.905}]
    # no generator cuts here: with them the pads come too close to the gate contact
    place [bare sg13_lv_nmos w 0.15 l 0.5 nf 1 topc 1 botc 0 viasrc 0 viadrn 0] ${name}N $x $n_y
    source_up [expr {$x - 0.44}]
    rect m1 [expr {$x - 0.6}] 19.2 [expr {$x - 0.34}] [expr {$n_y - 0.02}]
    rect m1 [expr {$x + 0.34}] [expr {$n_y - 0.55}] [expr {$x + 0.6}] [expr {$n_y - 0.02}]
    via 1 [expr {$x + 0.47}] [expr {$n_y - 0.35}]
    rect m2 [expr {$x + 0.37}] [expr {$n_y - 0.55}] [expr {$x + 0.57}] [expr {$yb + 0.5}]
    rect m1 [expr {$x - 0.15}] [expr {$n_y + 0.125}] [expr {$x + 0.15}] [expr {$yb - 0.14}]
}

# Z onto I1's gate; the cut is kept narrow beside the ZB riser
rect m2 61.9 30.2 62.1 30.95
rect via1 61.9 30.5 62.1 30.7
rect via2 61.9 30.5 62.1 30.7

# ZB onto I2's gate
hwire m2 27 62.37 65.1
rect via1 64.9 26.9 65.1 27.1

# RUN up to its track
via 2 65.47 $track(RUN)

# tracks
hwire m3 $track(Y) 31.7 55.5
hwire m3 $track(X) 32.6 56.23
hwire m3 $track(Z) 33.99 62.1
hwire m3 $track(RUN) 58.95 68

# RAIL rail with the well tap
rect nwell 30.9 32.45 67.1 41.7
rect m1 31.2 40.0 66.8 41.2
rect nsd 31.4 40.1 66.6 41.1
rect nsc 31.6 40.3 66.4 40.9

# ports
pin RAIL m1 44 40.0 48 41.2 1
pin VOUT m6 50 2.48 54 4.12 2
pin RUN m3 67 31.25 68 31.55 3
pin VSS m1 50 0 54 1 4

file mkdir build/layout
select top cell
gds write build/layout/kahtra_lockout.gds
quit -noprompt
