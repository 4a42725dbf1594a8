* enq_tiehi: hand-written schematic. The NMOS drain (lo) holds the PMOS on; L_HI holds the NMOS on.
.SUBCKT enq_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 lo L_HI VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 L_HI lo VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
.ENDS
