* LDAVPM latch, extracted-style netlist for the Algorithm 1 reader tests.
* Derived from ldavpm.cdl: flat X subckt calls of the kit devices (klayout-pex / Magic
* style), routed nets split into pieces joined by parasitic resistors, coupling and
* ground capacitors, every 4th device as two fingers, even MCEs with the pull-up stack
* in swapped order.
.subckt ldavpm d clk nck q vdd vss
xxmce1_mp1 a_107_321# n11b.1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce1_mp2 n1.1 n12.1 a_107_321# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce1_mn2 n1.2 n12.2 a_114_342# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce1_mn1_f1 a_114_342# n11b.2 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce1_mn1_f2 a_114_342# n11b.2 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce2_mp1 a_121_363# q.1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce2_mp2 n2.1 n1.3 a_121_363# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce2_mn2 n2.2 q.2 a_128_384# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce2_mn1_f1 a_128_384# n1.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce2_mn1_f2 a_128_384# n1.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce3_mp1 a_135_405# n2.3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce3_mp2 n3.1 n14.1 a_135_405# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce3_mn2 n3.2 n14.2 a_142_426# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce3_mn1_f1 a_142_426# n2.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce3_mn1_f2 a_142_426# n2.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce4_mp1 a_149_447# n15.1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce4_mp2 n4.1 n3.3 a_149_447# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce4_mn2 n4.2 n15.2 a_156_468# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce4_mn1_f1 a_156_468# n3.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce4_mn1_f2 a_156_468# n3.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce5_mp1 a_163_489# n4.3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce5_mp2 n5.1 n16.1 a_163_489# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce5_mn2 n5.2 n16.2 a_170_510# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce5_mn1_f1 a_170_510# n4.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce5_mn1_f2 a_170_510# n4.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce6_mp1 a_177_531# n17.1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce6_mp2 n6.1 n5.3 a_177_531# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce6_mn2 n6.2 n17.2 a_184_552# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce6_mn1_f1 a_184_552# n5.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce6_mn1_f2 a_184_552# n5.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce7_mp1 a_191_573# n6.3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce7_mp2 n7.1 n18.1 a_191_573# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce7_mn2 n7.2 n18.2 a_198_594# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce7_mn1_f1 a_198_594# n6.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce7_mn1_f2 a_198_594# n6.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce8_mp1 a_205_615# n19.1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce8_mp2 n8.1 n7.3 a_205_615# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce8_mn2 n8.2 n19.2 a_212_636# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce8_mn1_f1 a_212_636# n7.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce8_mn1_f2 a_212_636# n7.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce9_mp1 a_219_657# n8.3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce9_mp2 n9.1 n20.1 a_219_657# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce9_mn2 n9.2 n20.2 a_226_678# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce9_mn1_f1 a_226_678# n8.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce9_mn1_f2 a_226_678# n8.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce10_mp1 a_233_699# n21.1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce10_mp2 n10.1 n9.3 a_233_699# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce10_mn2 n10.2 n21.2 a_240_720# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce10_mn1_f1 a_240_720# n9.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce10_mn1_f2 a_240_720# n9.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce11_mp1 a_247_741# n10.3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce11_mp2 n11.1 n22.1 a_247_741# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce11_mn2 n11.2 n22.2 a_254_762# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce11_mn1_f1 a_254_762# n10.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce11_mn1_f2 a_254_762# n10.4 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce12_mp1 a_261_783# n7.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce12_mp2 n12.3 n22b.1 a_261_783# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce12_mn2 n12.4 n7.6 a_268_804# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce12_mn1_f1 a_268_804# n22b.2 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce12_mn1_f2 a_268_804# n22b.2 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce13_mp0 a_275_825# clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce13_mp1 a_282_846# n12.5 a_275_825# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce13_mp2 q.3 n8.5 a_282_846# vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce13_mn2_f1 q.4 n8.6 a_289_867# vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce13_mn2_f2 q.4 n8.6 a_289_867# vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce13_mn1 a_289_867# n12.6 a_296_888# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce13_mn0 a_296_888# nck vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce14_mp1 a_303_909# n9.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce14_mp2_f1 n14.3 q.5 a_303_909# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce14_mp2_f2 n14.3 q.5 a_303_909# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce14_mn2 n14.4 n9.6 a_310_930# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce14_mn1 a_310_930# q.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce15_mp1 a_317_951# n14.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce15_mp2_f1 n15.3 n10.5 a_317_951# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce15_mp2_f2 n15.3 n10.5 a_317_951# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce15_mn2 n15.4 n10.6 a_324_972# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce15_mn1 a_324_972# n14.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce16_mp1 a_331_993# n11.3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce16_mp2_f1 n16.3 n15.5 a_331_993# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce16_mp2_f2 n16.3 n15.5 a_331_993# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce16_mn2 n16.4 n11.4 a_338_17# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce16_mn1 a_338_17# n15.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce17_mp1 a_345_38# n16.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce17_mp2_f1 n17.3 n1b.1 a_345_38# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce17_mp2_f2 n17.3 n1b.1 a_345_38# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce17_mn2 n17.4 n1b.2 a_352_59# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce17_mn1 a_352_59# n16.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce18_mp1 a_359_80# n2b.1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce18_mp2_f1 n18.3 n17.5 a_359_80# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce18_mp2_f2 n18.3 n17.5 a_359_80# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce18_mn2 n18.4 n2b.2 a_366_101# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce18_mn1 a_366_101# n17.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce19_mp1 a_373_122# n18.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce19_mp2_f1 n19.3 n3b.1 a_373_122# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce19_mp2_f2 n19.3 n3b.1 a_373_122# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce19_mn2 n19.4 n3b.2 a_380_143# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce19_mn1 a_380_143# n18.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce20_mp1 a_387_164# n4b.1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce20_mp2_f1 n20.3 n19.5 a_387_164# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce20_mp2_f2 n20.3 n19.5 a_387_164# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce20_mn2 n20.4 n4b.2 a_394_185# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce20_mn1 a_394_185# n19.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce21_mp1 a_401_206# n20.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce21_mp2_f1 n21.3 n5b.1 a_401_206# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce21_mp2_f2 n21.3 n5b.1 a_401_206# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce21_mn2 n21.4 n5b.2 a_408_227# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce21_mn1 a_408_227# n20.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce22_mp1 a_415_248# n6b.1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxmce22_mp2_f1 n22.3 n21.5 a_415_248# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce22_mp2_f2 n22.3 n21.5 a_415_248# vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxmce22_mn2 n22.4 n6b.2 a_422_269# vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxmce22_mn1 a_422_269# n21.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxinv11_mp n11b.3 n11.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxinv11_mn_f1 n11b.4 n11.6 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxinv11_mn_f2 n11b.4 n11.6 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxinv22_mp n22b.3 n22.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxinv22_mn n22b.4 n22.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxinv1_mp n1b.3 n1.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxinv1_mn_f1 n1b.4 n1.6 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxinv1_mn_f2 n1b.4 n1.6 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxinv2_mp n2b.3 n2.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxinv2_mn n2b.4 n2.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxinv3_mp n3b.3 n3.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxinv3_mn_f1 n3b.4 n3.6 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxinv3_mn_f2 n3b.4 n3.6 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxinv4_mp n4b.3 n4.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxinv4_mn n4b.4 n4.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxinv5_mp n5b.3 n5.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxinv5_mn_f1 n5b.4 n5.6 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxinv5_mn_f2 n5b.4 n5.6 vss vss sg13_lv_nmos w=0.15u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxinv6_mp n6b.3 n6.5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxinv6_mn n6b.4 n6.6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxtgn1_mn d clk n1.7 vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxtgn1_mp_f1 d nck n1.8 vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxtgn1_mp_f2 d nck n1.8 vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxtgn9_mn d clk n9.7 vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxtgn9_mp d nck n9.8 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxtgn11_mn d clk n11.7 vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxtgn11_mp_f1 d nck n11.8 vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxtgn11_mp_f2 d nck n11.8 vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxtgq_mn d clk q.7 vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxtgq_mp d nck q.8 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.05p ad=0.05p m=1
xxtgn15_mn d clk n15.7 vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p m=1
xxtgn15_mp_f1 d nck n15.8 vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
xxtgn15_mp_f2 d nck n15.8 vdd sg13_lv_pmos w=0.3u l=0.13u
+ as=0.05p ad=0.05p ps=1.1u pd=1.1u m=1 ng=1
R1 n1.2 n1.3 46.0
R2 n1.3 n1.1 15.1
R3 n1.1 n1 28.7
R4 n1 n1.8 60.3
R5 n1.8 n1.7 29.8
R6 n1.7 n1.6 11.9
R7 n1.6 n1.5 20.0
R8 n1.5 n1.4 51.3
R9 n10.4 n10.5 13.9
R10 n10.5 n10 44.7
R11 n10 n10.6 13.2
R12 n10.6 n10.1 5.0
R13 n10.1 n10.2 18.3
R14 n10.2 n10.3 15.2
R15 n11.3 n11 29.4
R16 n11 n11.2 6.5
R17 n11.2 n11.7 31.2
R18 n11.7 n11.6 14.4
R19 n11.6 n11.8 9.5
R20 n11.8 n11.1 24.9
R21 n11.1 n11.5 42.0
R22 n11.5 n11.4 43.5
R23 n11b.4 n11b.3 35.5
R24 n11b.3 n11b.1 16.7
R25 n11b.1 n11b.2 35.2
R26 n11b.2 n11b 8.4
R27 n12.4 n12.1 28.6
R28 n12.1 n12.6 42.0
R29 n12.6 n12.3 33.0
R30 n12.3 n12.2 50.2
R31 n12.2 n12.5 44.3
R32 n12.5 n12 12.3
R33 n14 n14.1 54.7
R34 n14.1 n14.5 11.9
R35 n14.5 n14.4 52.5
R36 n14.4 n14.2 60.4
R37 n14.2 n14.3 7.6
R38 n14.3 n14.6 10.3
R39 n15.3 n15.4 24.2
R40 n15.4 n15.6 56.1
R41 n15.6 n15 45.2
R42 n15 n15.7 51.4
R43 n15.7 n15.2 35.2
R44 n15.2 n15.1 51.0
R45 n15.1 n15.8 10.9
R46 n15.8 n15.5 39.6
R47 n16.6 n16.3 46.6
R48 n16.3 n16.5 14.0
R49 n16.5 n16.2 45.0
R50 n16.2 n16.4 56.7
R51 n16.4 n16.1 26.3
R52 n16.1 n16 13.9
R53 n17.2 n17.6 28.2
R54 n17.6 n17.4 8.6
R55 n17.4 n17 23.2
R56 n17 n17.3 34.9
R57 n17.3 n17.5 59.2
R58 n17.5 n17.1 38.7
R59 n18 n18.4 35.6
R60 n18.4 n18.1 14.1
R61 n18.1 n18.6 29.8
R62 n18.6 n18.2 16.7
R63 n18.2 n18.5 60.5
R64 n18.5 n18.3 16.1
R65 n19.6 n19.1 49.9
R66 n19.1 n19 47.0
R67 n19 n19.5 53.4
R68 n19.5 n19.4 28.8
R69 n19.4 n19.2 50.4
R70 n19.2 n19.3 58.7
R71 n1b.3 n1b 42.0
R72 n1b n1b.1 35.8
R73 n1b.1 n1b.4 54.4
R74 n1b.4 n1b.2 25.4
R75 n2 n2.6 46.5
R76 n2.6 n2.1 52.6
R77 n2.1 n2.5 27.2
R78 n2.5 n2.4 60.7
R79 n2.4 n2.2 28.5
R80 n2.2 n2.3 38.2
R81 n20 n20.3 49.1
R82 n20.3 n20.6 51.6
R83 n20.6 n20.2 15.9
R84 n20.2 n20.5 54.9
R85 n20.5 n20.1 38.6
R86 n20.1 n20.4 24.9
R87 n21.1 n21.6 42.7
R88 n21.6 n21.3 44.2
R89 n21.3 n21 19.2
R90 n21 n21.2 45.0
R91 n21.2 n21.5 35.3
R92 n21.5 n21.4 15.0
R93 n22.4 n22.5 40.0
R94 n22.5 n22.3 31.7
R95 n22.3 n22.6 27.6
R96 n22.6 n22.2 47.9
R97 n22.2 n22 9.9
R98 n22 n22.1 18.3
R99 n22b.3 n22b.4 22.6
R100 n22b.4 n22b.1 60.1
R101 n22b.1 n22b 49.8
R102 n22b n22b.2 28.0
R103 n2b.3 n2b.1 39.8
R104 n2b.1 n2b 26.9
R105 n2b n2b.2 23.5
R106 n2b.2 n2b.4 57.2
R107 n3.5 n3 15.9
R108 n3 n3.1 29.9
R109 n3.1 n3.2 35.3
R110 n3.2 n3.4 13.9
R111 n3.4 n3.6 10.5
R112 n3.6 n3.3 57.0
R113 n3b.2 n3b.4 25.9
R114 n3b.4 n3b.1 29.6
R115 n3b.1 n3b 32.3
R116 n3b n3b.3 36.4
R117 n4.2 n4.1 52.4
R118 n4.1 n4 36.4
R119 n4 n4.4 31.0
R120 n4.4 n4.6 25.4
R121 n4.6 n4.5 36.4
R122 n4.5 n4.3 14.7
R123 n4b.3 n4b.1 20.4
R124 n4b.1 n4b.2 7.2
R125 n4b.2 n4b.4 57.6
R126 n4b.4 n4b 5.7
R127 n5.5 n5 20.7
R128 n5 n5.3 22.2
R129 n5.3 n5.1 51.4
R130 n5.1 n5.2 23.7
R131 n5.2 n5.6 43.7
R132 n5.6 n5.4 38.9
R133 n5b.2 n5b.1 23.8
R134 n5b.1 n5b.3 50.5
R135 n5b.3 n5b.4 44.4
R136 n5b.4 n5b 51.8
R137 n6.1 n6.6 7.0
R138 n6.6 n6.5 21.8
R139 n6.5 n6.4 34.1
R140 n6.4 n6.2 48.8
R141 n6.2 n6.3 17.0
R142 n6.3 n6 32.6
R143 n6b n6b.2 30.3
R144 n6b.2 n6b.1 23.7
R145 n6b.1 n6b.3 58.1
R146 n6b.3 n6b.4 24.0
R147 n7 n7.1 24.2
R148 n7.1 n7.6 15.7
R149 n7.6 n7.2 49.8
R150 n7.2 n7.4 36.5
R151 n7.4 n7.3 39.2
R152 n7.3 n7.5 32.9
R153 n8.2 n8.6 55.1
R154 n8.6 n8.3 47.0
R155 n8.3 n8.1 26.6
R156 n8.1 n8.5 9.6
R157 n8.5 n8 49.7
R158 n8 n8.4 8.1
R159 n9.6 n9.2 14.2
R160 n9.2 n9.7 44.2
R161 n9.7 n9.8 31.2
R162 n9.8 n9 9.9
R163 n9 n9.5 18.0
R164 n9.5 n9.4 40.1
R165 n9.4 n9.3 47.6
R166 n9.3 n9.1 52.1
R167 q.1 q.5 5.6
R168 q.5 q.2 10.5
R169 q.2 q.3 48.9
R170 q.3 q.7 36.7
R171 q.7 q.6 27.5
R172 q.6 q.8 8.2
R173 q.8 q 49.4
R174 q q.4 14.9
C1 n1.1 vss 373e-18
C2 n10.1 vss 397e-18
C3 n11.1 vss 308e-18
C4 n11b.1 vss 198e-18
C5 n12.1 vss 334e-18
C6 n14.1 vss 331e-18
C7 n15.1 vss 367e-18
C8 n16.1 vss 162e-18
C9 n17.1 vss 184e-18
C10 n18.1 vss 82e-18
C11 n19.1 vss 332e-18
C12 n1b.1 vss 170e-18
C13 n2.1 vss 180e-18
C14 n20.1 vss 195e-18
C15 n21.1 vss 314e-18
C16 n22.1 vss 118e-18
C17 n22b.1 vss 170e-18
C18 n2b.1 vss 240e-18
C19 n3.1 vss 282e-18
C20 n3b.1 vss 249e-18
C21 n4.1 vss 141e-18
C22 n4b.1 vss 117e-18
C23 n5.1 vss 59e-18
C24 n5b.1 vss 385e-18
C25 n6.1 vss 224e-18
C26 n6b.1 vss 93e-18
C27 n7.1 vss 343e-18
C28 n8.1 vss 391e-18
C29 n9.1 vss 68e-18
C30 q.1 vss 96e-18
Ccc1 n1.1 n2.1 12e-18
.ends
