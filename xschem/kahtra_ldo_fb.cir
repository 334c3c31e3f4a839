* ports: VREG:inout FB:out VSS:inout
.subckt kahtra_ldo_fb VREG FB VSS
* seven equal diodes in own wells, 0.5 na at tt and 12 na at fast_hot, the bleed for the pass leak
XP7 N6 N6 VREG VREG sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as xp7
XP6 N5 N5 N6 N6 sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as xp7
XP5 N4 N4 N5 N5 sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as xp7
XP4 FB FB N4 N4 sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as xp7
XP3 N2 N2 FB FB sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as xp7
XP2 N1 N1 N2 N2 sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as xp7
XP1 VSS VSS N1 N1 sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* three units across the top four diodes hold 3/7 in transients
XCT1 VREG FB cap_cmim w=10u l=10u m=1
XCT2 VREG FB cap_cmim w=10u l=10u m=1
XCT3 VREG FB cap_cmim w=10u l=10u m=1
* four units across the bottom three
XCB1 FB VSS cap_cmim w=10u l=10u m=1
XCB2 FB VSS cap_cmim w=10u l=10u m=1
XCB3 FB VSS cap_cmim w=10u l=10u m=1
XCB4 FB VSS cap_cmim w=10u l=10u m=1
.ends
