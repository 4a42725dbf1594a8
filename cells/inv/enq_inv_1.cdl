* enq_inv_1: hand-written schematic (kit CDL style). Y = !A, 1 finger(s) of 0.74/1.12 um.
.SUBCKT enq_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
