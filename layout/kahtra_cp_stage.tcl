# run from the project root: magic -dnull -noconsole -rcfile ... layout/kahtra_cp_stage.tcl
drc off
units microns
snap internal
load kahtra_cp_stage -silent
source layout/draw.tcl

set nmos [device sg13_lv_nmos w 1.75 l 0.5 nf 1 botc 0]
set pmos [device sg13_lv_pmos w 4 l 0.5 nf 1 topc 0]
# the generator stops a plate at 30 um unless told; one 51.6 um plate is well under MIM.g
set mim [device cap_cmim w 51.6 l 51.6 wmax 75 lmax 75]

# inverter columns, ABBA: 1 drives A from B, 2 drives B from A
# each entry: column x, name suffix, drain offset, drain rail, gate rail
# nmos row at y 0, pmos row at y 6
set columns {
    {-3.75 1A -0.44 A B}
    {-1.25 2A -0.44 B A}
    {1.25 2B 0.44 B A}
    {3.75 1B 0.44 A B}
}
set rails {A {1.6 2.2} B {2.6 3.2} IN {-2.6 -1.8} OUT {9.5 10.5}}

proc via3 {x net} {
    global rails
    lassign [dict get $rails $net] y1 y2
    rect via3 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
}

foreach column $columns {
    lassign $column x suffix offset drain_net gate_net
    place $nmos MN$suffix $x 0
    place $pmos MP$suffix $x 6
    set xd [expr {$x + $offset}]
    set xs [expr {$x - $offset}]

    # drain: nmos and pmos drains joined on metal3
    rect via2 [expr {$xd - 0.1}] -0.4 [expr {$xd + 0.1}] 0.4
    rect via2 [expr {$xd - 0.1}] 5.5 [expr {$xd + 0.1}] 6.5
    rect m3 [expr {$xd - 0.1}] -0.5 [expr {$xd + 0.1}] 6.6
    via3 $xd $drain_net

    # gate: the two gate pads joined on metal3, each pad grown to the metal2 area rule
    rect m2 [expr {$x - 0.14}] 0.855 [expr {$x + 0.14}] 1.4
    rect m2 [expr {$x - 0.14}] 3.45 [expr {$x + 0.14}] 4.02
    rect via2 [expr {$x - 0.1}] 0.9 [expr {$x + 0.1}] 1.1
    rect via2 [expr {$x - 0.1}] 3.775 [expr {$x + 0.1}] 3.975
    rect m3 [expr {$x - 0.1}] 0.8 [expr {$x + 0.1}] 4.075
    via3 $x $gate_net

    # sources: nmos down to IN, pmos up to OUT
    rect via2 [expr {$xs - 0.1}] -0.4 [expr {$xs + 0.1}] 0.4
    rect m3 [expr {$xs - 0.1}] -2.7 [expr {$xs + 0.1}] 0.5
    via3 $xs IN
    rect via2 [expr {$xs - 0.1}] 5.5 [expr {$xs + 0.1}] 6.5
    rect m3 [expr {$xs - 0.1}] 5.4 [expr {$xs + 0.1}] 10.6
    via3 $xs OUT
}

# metal4 rails
rect m4 -8.2 1.6 4.5 2.2
rect m4 -4.5 2.6 8.2 3.2
rect m4 -4.5 -2.6 4.5 -1.8
rect m4 -4.6 9.5 4.6 10.5

# one n-well for the four pmos and the tap
rect nwell -5.2 3.3 5.2 11.1

# n-well tap on OUT
rect nsd -4.5 9.5 4.5 10.5
rect nsc -4.3 9.82 4.3 10.18
rect m1 -4.5 9.6 4.5 10.4
foreach x {-4.2 4.2} {
    foreach via {via1 via2 via3} {rect $via [expr {$x - 0.2}] 9.8 [expr {$x + 0.2}] 10.2}
}

# flying capacitors, bottom plates on the clock
place $mim C1 -27.4 39.4
place $mim C2 27.4 39.4

# top plates down to the rails on topmetal1, mirrored; only the via4 moves
foreach {x y} {-7 1.6 7 2.6} {
    rect m6 [expr {$x - 1.2}] 4.08 [expr {$x + 1.2}] 15.8
    rect m5 [expr {$x - 1.2}] 1.5 [expr {$x + 1.2}] 6.22
    rect via5 [expr {$x - 0.75}] 4.4 [expr {$x + 0.75}] 5.9
    rect via4 [expr {$x - 0.6}] [expr {$y + 0.1}] [expr {$x + 0.6}] [expr {$y + 0.5}]
}

# clock tabs on the bottom plates
rect m5 -28.4 65.0 -26.4 68.0
rect m5 26.4 65.0 28.4 68.0

# substrate ring on VSS
foreach {x1 y1 x2 y2} {-56 -5 56 -4  -56 69 56 70  -56 -5 -55 70  55 -5 56 70} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {-55.68 -4.68 55.68 -4.32  -55.68 69.32 55.68 69.68  -55.68 -4.68 -55.32 69.68  55.32 -4.68 55.68 69.68} {
    rect psc $x1 $y1 $x2 $y2
}

# ports and inner nets
pin IN m4 -4.5 -2.6 4.5 -1.8 1
pin OUT m4 -4.6 9.5 4.6 10.5 2
pin CLK m5 -28.4 66.0 -26.4 68.0 3
pin CLKB m5 26.4 66.0 28.4 68.0 4
pin VSS m1 -56 -5 56 -4 5
pin A m4 -8.2 1.6 -5.8 2.2
pin B m4 5.8 2.6 8.2 3.2

file mkdir build/layout
select top cell
gds write build/layout/kahtra_cp_stage.gds
quit -noprompt
