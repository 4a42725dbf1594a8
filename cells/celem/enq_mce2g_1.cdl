* enq_mce2g_1: hand-written schematic (kit CDL style). Clock-gated inverting 2-input Muller
* C-element (paper Fig. 2b): Y = !A when A == B while GATE = 0 and GATE_N = 1 (latch hold);
* high-impedance while GATE = 1 and GATE_N = 0 (latch transparent), and when A != B.
* Two parallel stacks (lower / upper half), each rail-A-B-clock-Y, 0.74/1.12 um per device.
.SUBCKT enq_mce2g_1 A B GATE GATE_N Y VDD VSS
*.PININFO A:I B:I GATE:I GATE_N:I Y:O VDD:B VSS:B
MN0 n0 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 n1 B n0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 Y GATE_N n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 n3 B n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN5 Y GATE_N n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 p0 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 p1 B p0 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Y GATE p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP4 p3 B p2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP5 Y GATE p3 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
