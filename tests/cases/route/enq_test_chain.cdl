* enq_test_chain: router test case. Three x1 inverters: I0 and I1 in the lower half, I2 mirrored
* into the upper half; A -> I0 -> n1 -> {I1, I2}; Y1 and Y2 outputs.
.SUBCKT enq_test_chain A Y1 Y2 VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 Y1 n1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 Y1 n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN2 Y2 n1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 Y2 n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
