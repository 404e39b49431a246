* dco_conv, extracted by Magic
* Test case: the head of tests/cases/candidate_extracted.spice, cut off in the middle of a device line
* as a partly written file would be.
.subckt dco_conv VDD VSS EN C3 C2 C1 C0 CB3 CB2 CB1 CB0 F5 F4 F3 F2 F1 F0 FB5 FB4 FB3 FB2 FB1 FB0 OUT
X0 s3__label5xt16 s2__label4xt19 net_57_44_19_4 VDD__label0xt0 sg13_lv_pmos ad=0.7582p pd=5.14u as=0.4237p ps=2.61u w=2.23u l=0.13u pre_layout=0
X1 net_19_95_5_6 s1__label3xt12 s2__label4xt0 VSS__label1xt72 sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X2 x4_na s3__label5xt20 x4_nb__a_8430_1180t1 VSS__label1xt44 sg13_lv_nmos ad=0.171p pd=1.28u as=0.306p ps=2.48u w=0.9u l=0.13u pre_layout=0
X3 s3__label5xt19 s2__label4xt20 net_54_05_5_65 VSS__label1xt50 sg13_lv_nmos ad=0.391p pd=2.98u as=0.2185p ps=1.53u w=1.15u l=0.13u pre_layout=0
X4 s2__label4xt1 s1__label3xt15 x2_pm0_0 VDD__label0xt0 sg13_lv_pmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u pre_layout=0
X5 x3_pm2_0 FB2__label12xt0 VDD__label0xt18 VDD__label0xt0 sg13_lv_pmos ad=0.2185p pd=1.53u as=0.391p ps=2.98u w=1.15u l=1u pre_layout=0
X6 VDD__label0xt27 FB1__label11xt0 x3_pm1_0 VDD__label0xt0 sg13_lv_pmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=1u pre_layout=0
X7 s2__label4xt2 s1__label3xt17 VSS__label1xt39 VSS__label1xt67 sg13_lv_nmos ad=0.255p pd=2.18u as=0.1425p ps=1.13u w=0.75u l=0.45u pre_layout=0
X8 VSS__label1xt74 C1__label17xt0 x1_nm1_0 VSS__label1xt73 sg13_lv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=1u pre_layout=0
X9 s3__label5xt13 s2__label4xt18 net_60_83_2_48 VSS__label1xt52 sg13_lv_nmos ad=1.4688p pd=9.32u as=0.8208p ps=4.7u w=4.32u l=0.13u pre_layout=0
X10 x2_pm0_0 CB0__label19xt1 VDD__label0xt11 VDD__label0xt0 sg13_lv_pmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X11 net_39_23_19_4 s0__label2xt3 s1__label3xt7 VDD__label0xt0 sg13_lv_pmos ad=0.456p pd=2.78u as=0.816p ps=5.48u w=2.4u l=0.13u pre_layout=0
X12 VDD__label0xt17 EN__label6xt0 x4_nb__a_8430_1180t0 VDD__label0xt0 sg13_lv_pmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X13 s2__label4xt4 s1__label3xt15 x2_nm0_0 VSS__label1xt69 sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X14 x2_nm0_0 C0__label16xt1
