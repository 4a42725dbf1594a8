* LDAVPM latch (Yan et al., TCAD 2023), reconstructed connectivity (docs/alg1.md).
* MUTANT: MCE17 reads N1 directly, its inverter bypassed (polarity fault), otherwise ldavpm.cdl.
* Only MCE13 is clock-gated, as the paper states; inverters: N11->MCE1, N22->MCE12,
* N1..N6 -> MCE17..MCE22 (1 in the outer square, 7 in the inner one).

.SUBCKT inv A Y VDD VSS
Mp Y A VDD VDD sg13_lv_pmos W=0.30u L=0.13u
Mn Y A VSS VSS sg13_lv_nmos W=0.15u L=0.13u
.ENDS

* 2-input Muller C-element, inverting (Fig. 2a)
.SUBCKT mce A B Y VDD VSS
Mp1 xp A VDD VDD sg13_lv_pmos W=0.30u L=0.13u
Mp2 Y B xp VDD sg13_lv_pmos W=0.30u L=0.13u
Mn2 Y B xn VSS sg13_lv_nmos W=0.15u L=0.13u
Mn1 xn A VSS VSS sg13_lv_nmos W=0.15u L=0.13u
.ENDS

* Clock-gated C-element (Fig. 2b): conducts in hold mode (CLK=0, NCK=1) only
.SUBCKT mcecg A B Y CLK NCK VDD VSS
Mp0 xp0 CLK VDD VDD sg13_lv_pmos W=0.30u L=0.13u
Mp1 xp1 A xp0 VDD sg13_lv_pmos W=0.30u L=0.13u
Mp2 Y B xp1 VDD sg13_lv_pmos W=0.30u L=0.13u
Mn2 Y B xn1 VSS sg13_lv_nmos W=0.15u L=0.13u
Mn1 xn1 A xn0 VSS sg13_lv_nmos W=0.15u L=0.13u
Mn0 xn0 NCK VSS VSS sg13_lv_nmos W=0.15u L=0.13u
.ENDS

* Transmission gate: on in transparent mode (CLK=1, NCK=0)
.SUBCKT tg A B CLK NCK VDD VSS
Mn A CLK B VSS sg13_lv_nmos W=0.15u L=0.13u
Mp A NCK B VDD sg13_lv_pmos W=0.30u L=0.13u
.ENDS

.SUBCKT ldavpm D CLK NCK Q VDD VSS
XMCE1 N11B N12 N1 VDD VSS / mce
XMCE2 N1 Q N2 VDD VSS / mce
XMCE3 N2 N14 N3 VDD VSS / mce
XMCE4 N3 N15 N4 VDD VSS / mce
XMCE5 N4 N16 N5 VDD VSS / mce
XMCE6 N5 N17 N6 VDD VSS / mce
XMCE7 N6 N18 N7 VDD VSS / mce
XMCE8 N7 N19 N8 VDD VSS / mce
XMCE9 N8 N20 N9 VDD VSS / mce
XMCE10 N9 N21 N10 VDD VSS / mce
XMCE11 N10 N22 N11 VDD VSS / mce
XMCE12 N22B N7 N12 VDD VSS / mce
XMCE13 N12 N8 Q CLK NCK VDD VSS / mcecg
XMCE14 Q N9 N14 VDD VSS / mce
XMCE15 N14 N10 N15 VDD VSS / mce
XMCE16 N15 N11 N16 VDD VSS / mce
XMCE17 N16 N1 N17 VDD VSS / mce
XMCE18 N17 N2B N18 VDD VSS / mce
XMCE19 N18 N3B N19 VDD VSS / mce
XMCE20 N19 N4B N20 VDD VSS / mce
XMCE21 N20 N5B N21 VDD VSS / mce
XMCE22 N21 N6B N22 VDD VSS / mce
XINV11 N11 N11B VDD VSS / inv
XINV22 N22 N22B VDD VSS / inv
XINV1 N1 N1B VDD VSS / inv
XINV2 N2 N2B VDD VSS / inv
XINV3 N3 N3B VDD VSS / inv
XINV4 N4 N4B VDD VSS / inv
XINV5 N5 N5B VDD VSS / inv
XINV6 N6 N6B VDD VSS / inv
XTGN1 D N1 CLK NCK VDD VSS / tg
XTGN9 D N9 CLK NCK VDD VSS / tg
XTGN11 D N11 CLK NCK VDD VSS / tg
XTGQ D Q CLK NCK VDD VSS / tg
XTGN15 D N15 CLK NCK VDD VSS / tg
.ENDS
