* enq_inv_4: hand-written schematic (kit CDL style). Y = !A, 4 finger(s) of 0.74/1.12 um.
.SUBCKT enq_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=4
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=4
.ENDS
