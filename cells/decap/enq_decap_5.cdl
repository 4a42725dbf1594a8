* enq_decap_5: hand-written schematic. Cross-fed pair: both gates on, gate oxide between the rails.
.SUBCKT enq_decap_5 VDD VSS
*.PININFO VDD:B VSS:B
MN0 lo hi VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 hi lo VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
