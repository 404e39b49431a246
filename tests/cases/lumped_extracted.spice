* lumped_extracted: the lumped_schematic ring as an extractor writes it, for the lumped-wiring tests
.subckt top VDD VSS A Y
X0 s0__a VDD__b A VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 net_1_2 x1_en VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X2 s0__b A net_1_2 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 Y s0 VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 x2_nm x2_en VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X5 Y s0__a x2_nm VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
R0 s0 s0__a 12.5
R1 s0__a s0__b 8.0
R2 VDD VDD__b 1.0
C0 s0__a VSS 2f
C1 s0__b 0 1.5e-15
C2 s0 Y 0.5f
C3 net_1_2 VSS 0.25f
C4 Y VDD 1f
C5 VDD VSS 3f
.ends top
