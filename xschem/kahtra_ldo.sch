v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VIN}
C {opin.sym} -400 80 0 0 {name=p1 lab=VREG}
C {ipin.sym} -400 160 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 240 0 0 {name=p3 lab=VSS}
C {kahtra_ldo_ref.sym} 0 0 0 0 {name=xref}
N -80 0 -120 0 {lab=VIN}
C {lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=VIN}
N -80 20 -120 20 {lab=EN}
C {lab_pin.sym} -120 20 0 0 {name=l2 sig_type=std_logic lab=EN}
N 80 0 120 0 {lab=VREF}
C {lab_pin.sym} 120 0 0 1 {name=l3 sig_type=std_logic lab=VREF}
N -80 40 -120 40 {lab=VSS}
C {lab_pin.sym} -120 40 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {kahtra_ldo_amp.sym} 0 320 0 0 {name=xamp}
N -80 320 -120 320 {lab=VIN}
C {lab_pin.sym} -120 320 0 0 {name=l5 sig_type=std_logic lab=VIN}
N -80 340 -120 340 {lab=EN}
C {lab_pin.sym} -120 340 0 0 {name=l6 sig_type=std_logic lab=EN}
N -80 360 -120 360 {lab=VREF}
C {lab_pin.sym} -120 360 0 0 {name=l7 sig_type=std_logic lab=VREF}
N -80 380 -120 380 {lab=FB}
C {lab_pin.sym} -120 380 0 0 {name=l8 sig_type=std_logic lab=FB}
N 80 320 120 320 {lab=VREG}
C {lab_pin.sym} 120 320 0 1 {name=l9 sig_type=std_logic lab=VREG}
N -80 400 -120 400 {lab=VSS}
C {lab_pin.sym} -120 400 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {kahtra_ldo_fb.sym} 0 640 0 0 {name=xfb}
N -80 640 -120 640 {lab=VREG}
C {lab_pin.sym} -120 640 0 0 {name=l11 sig_type=std_logic lab=VREG}
N 80 640 120 640 {lab=FB}
C {lab_pin.sym} 120 640 0 1 {name=l12 sig_type=std_logic lab=FB}
N -80 660 -120 660 {lab=VSS}
C {lab_pin.sym} -120 660 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {drafted by xschem/draft_sheet.tcl from kahtra_ldo.cir} -400 -120 0 0 0.3 0.3 {}
