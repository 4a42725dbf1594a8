* enq_tielo: hand-written schematic. The PMOS drain (hi) holds the NMOS on; L_LO holds the PMOS on.
.SUBCKT enq_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO hi VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 hi L_LO VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
.ENDS
