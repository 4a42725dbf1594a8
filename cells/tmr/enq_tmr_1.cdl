* enq_tmr_1: hand-written schematic of the TMR latch for SG13G2: three transmission-gate
* latches (S1..S3) and a majority voter Q = maj(S1, S2, S3) (the enq_maj3_1 circuit).
* GATE high = transparent; GATE_N = !GATE is made inside and shared.
* Sizes: TGs and clocked feedback inverters 0.50/0.75 um, latch inverters 0.42/0.64 um,
* voter stacks 0.50/0.75 um, voter output inverter and clock inverter 0.60/0.90 um.

* One latch copy: TG D -> S, inverter S -> SB, clocked inverter SB -> S (on while GATE = 0),
* its clock devices next to S.
.SUBCKT enq_tmr_latch D S SB GATE GATE_N VDD VSS
MNT D GATE S VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPT D GATE_N S VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MNI SB S VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPI SB S VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MPF0 xp SB VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MPF1 S GATE xp VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MNF0 xn SB VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNF1 S GATE_N xn VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS

* Voter stack pair (C-element): series A (rail side), B.
.SUBCKT enq_tmr_stack A B Y VDD VSS
MP0 xp A VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MP1 Y B xp VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MN0 xn A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1 Y B xn VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS

.SUBCKT enq_tmr_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MNCK GATE_N GATE VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MPCK GATE_N GATE VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
XL1 D S1 SB1 GATE GATE_N VDD VSS enq_tmr_latch
XL2 D S2 SB2 GATE GATE_N VDD VSS enq_tmr_latch
XL3 D S3 SB3 GATE GATE_N VDD VSS enq_tmr_latch
X12 S1 S2 QN VDD VSS enq_tmr_stack
X23 S2 S3 QN VDD VSS enq_tmr_stack
X13 S1 S3 QN VDD VSS enq_tmr_stack
MNQ Q QN VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MPQ Q QN VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
