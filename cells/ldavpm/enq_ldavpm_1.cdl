* enq_ldavpm_1: hand-written schematic of the LDAVPM latch (Yan et al., TCAD 2023) for SG13G2.
* Connectivity: the reconstruction of the paper's Fig. 6 in docs/alg1.md. N13 is Q.
* GATE high = transparent (the paper's CLK); GATE_N = !GATE (the paper's NCK) is made inside.
* Sizes (why: cells/ldavpm/cell.py): the cascade's C-elements (all but those of the written
* nodes N1, N9, N11, N15) 0.64/1.12 um per series device, the written nodes' C-elements
* 0.50/0.75 um, the clock-gated C-element at Q 0.64/1.12 um, transmission gates 0.64/1.12 um,
* ring inverters 0.42/0.64 um except the one on N22 (0.64/1.12 um), clock inverter 0.64/1.12 um.

* 2-input inverting Muller C-element (Fig. 2a): series A (rail side), B. This size on the
* written nodes N1, N9, N11, N15, which the TGs overwrite.
.SUBCKT enq_ldavpm_mce A B Y VDD VSS
MP0 xp A VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MP1 Y B xp VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MN0 xn A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1 Y B xn VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS

* The same C-element at the cascade's size, on every other ring node but Q.
.SUBCKT enq_ldavpm_mcef A B Y VDD VSS
MP0 xp A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B xp VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN0 xn A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 Y B xn VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS

* Clock-gated C-element (Fig. 2b): drives Y only while GATE = 0 (hold); clock devices next to Y.
.SUBCKT enq_ldavpm_mceg A B Y GATE GATE_N VDD VSS
MP0 xp0 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 xp1 B xp0 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Y GATE xp1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN0 xn0 A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 xn1 B xn0 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 Y GATE_N xn1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS

* Transmission gate, on while GATE = 1.
.SUBCKT enq_ldavpm_tg A B GATE GATE_N VDD VSS
MN0 A GATE B VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 A GATE_N B VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

.SUBCKT enq_ldavpm_inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS

* Ring inverter at the cascade's size: N22 -> ~N22 -> N12 is the cascade's last stage.
.SUBCKT enq_ldavpm_invf A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

.SUBCKT enq_ldavpm_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MNCK GATE_N GATE VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPCK GATE_N GATE VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* Outer ring: MCEj = (N(j-1) or ~N11, N(j+11))
XMCE1 N11B N12 N1 VDD VSS enq_ldavpm_mce
XMCE2 N1 Q N2 VDD VSS enq_ldavpm_mcef
XMCE3 N2 N14 N3 VDD VSS enq_ldavpm_mcef
XMCE4 N3 N15 N4 VDD VSS enq_ldavpm_mcef
XMCE5 N4 N16 N5 VDD VSS enq_ldavpm_mcef
XMCE6 N5 N17 N6 VDD VSS enq_ldavpm_mcef
XMCE7 N6 N18 N7 VDD VSS enq_ldavpm_mcef
XMCE8 N7 N19 N8 VDD VSS enq_ldavpm_mcef
XMCE9 N8 N20 N9 VDD VSS enq_ldavpm_mce
XMCE10 N9 N21 N10 VDD VSS enq_ldavpm_mcef
XMCE11 N10 N22 N11 VDD VSS enq_ldavpm_mce
* Inner ring: MCE12 = (~N22, N7), MCE13..16 = (N(k-1), N(k-5)), MCE17..22 = (N(k-1), ~N(k-16))
XMCE12 N22B N7 N12 VDD VSS enq_ldavpm_mcef
XMCE13 N12 N8 Q GATE GATE_N VDD VSS enq_ldavpm_mceg
XMCE14 Q N9 N14 VDD VSS enq_ldavpm_mcef
XMCE15 N14 N10 N15 VDD VSS enq_ldavpm_mce
XMCE16 N15 N11 N16 VDD VSS enq_ldavpm_mcef
XMCE17 N16 N1B N17 VDD VSS enq_ldavpm_mcef
XMCE18 N17 N2B N18 VDD VSS enq_ldavpm_mcef
XMCE19 N18 N3B N19 VDD VSS enq_ldavpm_mcef
XMCE20 N19 N4B N20 VDD VSS enq_ldavpm_mcef
XMCE21 N20 N5B N21 VDD VSS enq_ldavpm_mcef
XMCE22 N21 N6B N22 VDD VSS enq_ldavpm_mcef
* Inverters: one in the outer square, seven in the inner square
XINV11 N11 N11B VDD VSS enq_ldavpm_inv
XINV22 N22 N22B VDD VSS enq_ldavpm_invf
XINV1 N1 N1B VDD VSS enq_ldavpm_inv
XINV2 N2 N2B VDD VSS enq_ldavpm_inv
XINV3 N3 N3B VDD VSS enq_ldavpm_inv
XINV4 N4 N4B VDD VSS enq_ldavpm_inv
XINV5 N5 N5B VDD VSS enq_ldavpm_inv
XINV6 N6 N6B VDD VSS enq_ldavpm_inv
* Switches from D onto N1, N9, N11, N13 (Q), N15
XTG1 D N1 GATE GATE_N VDD VSS enq_ldavpm_tg
XTG9 D N9 GATE GATE_N VDD VSS enq_ldavpm_tg
XTG11 D N11 GATE GATE_N VDD VSS enq_ldavpm_tg
XTG13 D Q GATE GATE_N VDD VSS enq_ldavpm_tg
XTG15 D N15 GATE GATE_N VDD VSS enq_ldavpm_tg
.ENDS
