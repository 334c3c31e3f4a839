* ports: VIN:inout VREG:out EN:in VSS:inout
.subckt kahtra_ldo VIN VREG EN VSS
xref VIN EN VREF VSS kahtra_ldo_ref
xamp VIN EN VREF FB VREG VSS kahtra_ldo_amp
xfb VREG FB VSS kahtra_ldo_fb
.ends
