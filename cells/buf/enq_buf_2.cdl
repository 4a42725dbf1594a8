* enq_buf_2: hand-written schematic (kit CDL style). X = A: inverter 0.50/0.75 um into an output inverter of 2 finger(s) of 0.74/1.12 um.
.SUBCKT enq_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS
