* enq_maj3_1: hand-written schematic of the majority voter Y = maj(A, B, C) for SG13G2.
* Three 2-input C-element stacks (A-B, B-C, A-C) on YN = !maj(A, B, C), then an inverter.
* Sizes: stacks 0.50/0.75 um per device, output inverter 0.60/0.90 um.

* Inverting 2-input stack pair (C-element): series A (rail side), B.
.SUBCKT enq_maj_stack A B Y VDD VSS
MP0 xp A VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MP1 Y B xp VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MN0 xn A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1 Y B xn VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS

.SUBCKT enq_maj3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XAB A B YN VDD VSS enq_maj_stack
XBC B C YN VDD VSS enq_maj_stack
XAC A C YN VDD VSS enq_maj_stack
MNY Y YN VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MPY Y YN VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
