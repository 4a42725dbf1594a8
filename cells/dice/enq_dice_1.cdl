* enq_dice_1: hand-written schematic of the DICE latch (Calin et al., IEEE TNS 1996) for SG13G2.
* Ring: Xi pulled up by a PMOS gated by X(i-1), pulled down by an NMOS gated by X(i+1).
* GATE high = transparent: TGs write D onto X1, X3 and DB = !D onto X2, X4. Q = !X2 = D.
* Sizes: ring 0.42/0.64 um, TGs 0.50/0.75 um, D inverter 0.42/0.64 um, Q inverter 0.60/0.90 um,
* clock inverter 0.50/0.75 um.

* DICE node driver: PMOS and NMOS with their own gates.
.SUBCKT enq_dice_node PG NG Y VDD VSS
MP0 Y PG VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN0 Y NG VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS

* Transmission gate, on while GATE = 1.
.SUBCKT enq_dice_tg A B GATE GATE_N VDD VSS
MN0 A GATE B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 A GATE_N B VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
.ENDS

.SUBCKT enq_dice_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MNCK GATE_N GATE VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPCK GATE_N GATE VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MND DB D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPD DB D VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
XN1 X4 X2 X1 VDD VSS enq_dice_node
XN2 X1 X3 X2 VDD VSS enq_dice_node
XN3 X2 X4 X3 VDD VSS enq_dice_node
XN4 X3 X1 X4 VDD VSS enq_dice_node
XTG1 D X1 GATE GATE_N VDD VSS enq_dice_tg
XTG2 DB X2 GATE GATE_N VDD VSS enq_dice_tg
XTG3 D X3 GATE GATE_N VDD VSS enq_dice_tg
XTG4 DB X4 GATE GATE_N VDD VSS enq_dice_tg
MNQ Q X2 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MPQ Q X2 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
