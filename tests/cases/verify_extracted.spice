* verify_extracted: four ring nets with known wiring, for the verify verb's tests
.subckt dco_conv VDD VSS EN OUT
X0 s1 s0 VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 s2 s1 VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 s3 s2__a VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 s0 s3 VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
R0 s2 s2__a 10.0
C0 s0 VSS 15f
C1 s1 VSS 22f
C2 s2 VSS 20f
C3 s2__a 0 10f
C4 s3 VSS 23f
.ends dco_conv
