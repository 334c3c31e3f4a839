* ports: VIN:inout EN:in VREF:out VSS:inout
.subckt kahtra_ldo_ref VIN EN VREF VSS

* enable
* 1 um keeps the off leak at 33 pA, ff 70 c
XMIP ENB EN VIN VIN sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* minimum gate for tunnelling, stacked for leak
XMIN1 ENB EN NS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the stack leaks 0.09 na at ff 70 c, 1.5 v
XMIN2 NS EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* header, carries 2i only; long for off leak
XMH VP ENB VIN VIN sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pmos mirror
* long for output resistance, weak inversion at 7 na
XMP2 PG PG VP VIN sg13_lv_pmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as mp2
XMP1 B PG VP VIN sg13_lv_pmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode
* sets the cascode gate one vgs above vref
XMD B B VREF VSS sg13_lv_nmos w=1u l=5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8 fingers of md, so m2 sees the drain voltage of m1
XMC PG B X VSS sg13_lv_nmos w=8u l=5u ng=8 m=1 as=1.7p ad=1.36p ps=3.74u pd=2.72u

* threshold and ptat
* l 20 um halves the corner spread of l 5 um; area for mismatch
XM1 VREF VREF S VSS sg13_lv_nmos w=2u l=20u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* k = 8 as fingers of m1; wide single fingers are 4x stronger
XM2 X VREF T VSS sg13_lv_nmos w=16u l=20u ng=8 m=1 as=3.4p ad=2.72p ps=7.48u pd=5.44u
* 8.6 mohm, i = vt ln 8 / r1, 6.7 na at tt 27 c
XR1 T S VSS rhigh w=0.5u l=2700u m=1 b=0
* 2i across r2 is the ptat term; ratio to r1 sets the tilt
XR2 S VSS VSS rhigh w=0.5u l=5100u m=1 b=0

* start-up
* 24 fF lifts kick with en or the ramp over the parasitics
XCS EN KICK cap_cmim w=4u l=4u m=1
* pushes current from en into b; vgs -0.57 v once running
XMS EN KICK B VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* drains kick once vref is up; slow enough for the kick to act
XMK KICK VREF VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
