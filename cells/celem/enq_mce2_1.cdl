* enq_mce2_1: hand-written schematic (kit CDL style). Inverting 2-input Muller C-element,
* Y = !A when A == B, else Y holds (static: a weak keeper, unlike paper Fig. 2a).
* Two parallel stacks (lower / upper half of the cell), each rail-A-B-Y, 0.74/1.12 um per device.
* Keeper: inverter Y -> YB (0.30/0.30 um, L 0.13) and a weak long-channel inverter YB -> Y
* (0.30/0.30 um, L 0.90) that every stack overpowers.
.SUBCKT enq_mce2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n0 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 Y B n0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 Y B n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 p0 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B p0 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3 Y B p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN4 YB Y VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 YB Y VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN5 Y YB VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.9u ng=1
MP5 Y YB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.9u ng=1
.ENDS
