* ports: VIN:inout EN:in VREF:in FB:in VREG:out VSS:inout
.subckt kahtra_ldo_amp VIN EN VREF FB VREG VSS

* enable
* minimum, drives three gates
XIP ENB EN VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* halo length leaks least at fast_hot
XIN ENB EN EM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* stacked under xin to halve its leak
XIM EM EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bias
* weak inversion at the bias current
XB1 NB NB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* four times xb1, sets the ptat current with xr
XB2 PB NB BS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cuts the path of xb2 when off
XBS BS EN RS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 13 mohm, about 5 na a branch at tt
XR RS VSS VSS rhigh w=0.5u l=4000u m=1 b=0
* long for matching and low leakage
XB3 PB PB VIN VIN sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as xb3
XB4 NB PB VIN VIN sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch, minimum
XBE PB EN VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* switch, halo length for low leakage
XBF NB ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* start-up
* kick, minimum
XS1 PB SU SX VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* no kick while off
XS2 SX EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* off device, its leakage holds su high
XS3 SU VIN VIN VIN sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* copy of xb1, pulls su low once biased
XS4 SU NB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 37 ff, lifts su on a rise of en, also with en tied to a rising vin
XCS EN SU cap_cmim w=5u l=5u m=1

* error amplifier
* floor of the tail, about 1 na, keeps the pair alive when xd is off
XT0 TAIL NB TS VSS sg13_lv_nmos w=0.15u l=8u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* adaptive tail, four 0.3/2 um units on the two of xn1, twice the xd current
XTA TAIL NX TS VSS sg13_lv_nmos w=1.2u l=2u ng=4 m=1 as=0.255p ad=0.255p ps=3.6u pd=3.6u
* weak inversion up to about 1 ua, 8 um2 for offset
XI1 DM FB TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as xi1
XI2 X VREF TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* seven 0.3/1 um units; l 1 um halves the gate load on x against 2 um
XM1 DM DM VIN VIN sg13_lv_pmos w=2.1u l=1u ng=7 m=1 as=0.408p ad=0.408p ps=5.12u pd=5.12u
* six units, leaves one unit of current to xl
XM2 X DM VIN VIN sg13_lv_pmos w=1.8u l=1u ng=6 m=1 as=0.357p ad=0.357p ps=4.48u pd=4.48u
* one unit as a diode, keeps the gain at x low and its pole fast
XL X X VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pulls x to vin when off
XXE X EN VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* buffer and pass device
* seven units like xm1, so x sits at dm when xd carries the tail current
XD NX X DS VIN sg13_lv_pmos w=2.1u l=1u ng=7 m=1 as=0.408p ad=0.408p ps=5.12u pd=5.12u
* cuts the off leak of xd; 1 um keeps its drop under 5 mv at 1 ua
XDS DS ENB VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* two 0.3/2 um units; w/l 0.15 lifts nx above 3 vt at fast_hot, no load
XN1 NX NX VSS VSS sg13_lv_nmos w=0.6u l=2u ng=2 m=1 as=0.153p ad=0.153p ps=2.22u pd=2.22u
* one unit, half the xd current into the pass gate
XN2 PG NX PS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cuts the leak of xt0 and xta when off, 1 na at fast_hot without it
XTE TS EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cuts the leak of xn2 when off
XNS PS EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* about 5 na at tt, keeps xd on at no load and above the leak of xn2
XPU PG PB VIN VIN sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pass / 40, its gm sets the pole at pg
XPD PG PG VIN VIN sg13_lv_pmos w=0.25u l=2u ng=1 m=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
* switch, minimum
XPE PG EN VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* drive of a 10/1 um at a quarter of its gate area, so the pg pole moves up; 0.8 na off at fast_hot
XP VREG PG VIN VIN sg13_lv_pmos w=5.5u l=0.5u ng=1 m=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u
* ties fb to vreg when off, or gate leak charges fb and the divider caps hold it after en
XFV FB ENB VREG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* empties c_load and with xfv the divider while off, so en restarts from vss as at its first rise
XDV VREG ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
