* dco_conv, extracted by Magic
* Test case: the extraction of designs/dco_conv.toml (4 + 6) by signoff extract, cut down. The device
* lines are as extracted; each net's resistor mesh is cut down to resistors that join its device pins, and
* its capacitors to one to VSS of the same total on s0 to s3 (wiring.extracted reads the same figures).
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
X14 x2_nm0_0 C0__label16xt1 VSS__label1xt9 VSS__label1xt8 sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X15 net_39_23_5_6 s0__label2xt3 s1__label3xt1 VSS__label1xt20 sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X16 net_57_44_19_4 FB4__label23xt1 VDD__label0xt16 VDD__label0xt0 sg13_lv_pmos ad=0.4237p pd=2.61u as=0.7582p ps=5.14u w=2.23u l=1u pre_layout=0
X17 s0__label2xt0 x4_nb VSS__label1xt1 VSS__label1xt0 sg13_lv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.13u pre_layout=0
X18 net_54_05_5_65 F3__label24xt1 VSS__label1xt46 VSS__label1xt45 sg13_lv_nmos ad=0.2185p pd=1.53u as=0.391p ps=2.98u w=1.15u l=1u pre_layout=0
X19 x1_pm0_0 CB0__label19xt0 VDD__label0xt12 VDD__label0xt0 sg13_lv_pmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X20 VDD__label0xt15 FB4__label23xt0 net_76_91_19_4 VDD__label0xt0 sg13_lv_pmos ad=0.7582p pd=5.14u as=0.4237p ps=2.61u w=2.23u l=1u pre_layout=0
X21 VSS__label1xt5 F1__label8xt0 x3_nm1_0 VSS__label1xt4 sg13_lv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=1u pre_layout=0
X22 s3__label5xt9 s2__label4xt17 x3_pm0_0 VDD__label0xt0 sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X23 net_73_52_19_4 s2__label4xt14 s3__label5xt7 VDD__label0xt0 sg13_lv_pmos ad=0.8208p pd=4.7u as=1.4688p ps=9.32u w=4.32u l=0.13u pre_layout=0
X24 x1_nm0_0 C0__label16xt0 VSS__label1xt11 VSS__label1xt10 sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X25 s3__label5xt8 s2__label4xt17 x3_nm0_0 VSS__label1xt53 sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X26 VSS__label1xt7 EN__label6xt0 x4_na VSS__label1xt6 sg13_lv_nmos ad=0.306p pd=2.48u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X27 s2__label4xt9 s1__label3xt16 net_7_26_19_4 VDD__label0xt0 sg13_lv_pmos ad=0.816p pd=5.48u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0
X28 s3__label5xt18 s2__label4xt20 net_54_05_19_4 VDD__label0xt0 sg13_lv_pmos ad=0.391p pd=2.98u as=0.2185p ps=1.53u w=1.15u l=0.13u pre_layout=0
X29 x3_pm0_0 FB0__label10xt0 VDD__label0xt31 VDD__label0xt0 sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X30 OUT__label13xt1 b1 VSS__label1xt62 VSS__label1xt61 sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X31 VDD__label0xt23 CB3__label27xt0 net_39_23_19_4 VDD__label0xt0 sg13_lv_pmos ad=0.816p pd=5.48u as=0.456p ps=2.78u w=2.4u l=1u pre_layout=0
X32 x3_nm0_0 F0__label7xt0 VSS__label1xt3 VSS__label1xt2 sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X33 s2__label4xt5 s1__label3xt16 net_7_26_5_6 VSS__label1xt68 sg13_lv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X34 VSS__label1xt30 C3__label26xt0 net_39_23_5_6 VSS__label1xt29 sg13_lv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=1u pre_layout=0
X35 s1__label3xt11 s0__label2xt6 x1_pm0_0 VDD__label0xt0 sg13_lv_pmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u pre_layout=0
X36 net_54_05_19_4 FB3__label25xt1 VDD__label0xt8 VDD__label0xt0 sg13_lv_pmos ad=0.2185p pd=1.53u as=0.391p ps=2.98u w=1.15u l=1u pre_layout=0
X37 net_60_83_2_48 F5__label14xt1 VSS__label1xt36 VSS__label1xt35 sg13_lv_nmos ad=0.8208p pd=4.7u as=1.4688p ps=9.32u w=4.32u l=1u pre_layout=0
X38 net_80_3_5_65 s2__label4xt12 s3__label5xt3 VSS__label1xt58 sg13_lv_nmos ad=0.2185p pd=1.53u as=0.391p ps=2.98u w=1.15u l=0.13u pre_layout=0
X39 b1__a_9430_1300t0 s0__label2xt2 VDD__label0xt19 VDD__label0xt0 sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X40 s1__label3xt5 s0__label2xt6 x1_nm0_0 VSS__label1xt17 sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X41 b1__a_9430_1300t1 s0__label2xt2 VSS__label1xt13 VSS__label1xt12 sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X42 s3__label5xt17 s2__label4xt19 net_57_44_4_57 VSS__label1xt51 sg13_lv_nmos ad=0.7582p pd=5.14u as=0.4237p ps=2.61u w=2.23u l=0.13u pre_layout=0
X43 net_26_54_19_4 CB3__label27xt1 VDD__label0xt24 VDD__label0xt0 sg13_lv_pmos ad=0.456p pd=2.78u as=0.816p ps=5.48u w=2.4u l=1u pre_layout=0
X44 VDD__label0xt21 CB3__label27xt2 net_19_95_19_4 VDD__label0xt0 sg13_lv_pmos ad=0.816p pd=5.48u as=0.456p ps=2.78u w=2.4u l=1u pre_layout=0
X45 net_60_83_19_4 FB5__label15xt1 VDD__label0xt29 VDD__label0xt0 sg13_lv_pmos ad=0.8208p pd=4.7u as=1.4688p ps=9.32u w=4.32u l=1u pre_layout=0
X46 net_26_54_5_6 C3__label26xt1 VSS__label1xt32 VSS__label1xt31 sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=1u pre_layout=0
X47 x2_pm2_0 CB2__label21xt1 VDD__label0xt14 VDD__label0xt0 sg13_lv_pmos ad=0.456p pd=2.78u as=0.816p ps=5.48u w=2.4u l=1u pre_layout=0
X48 x2_pm1_0 s1__label3xt13 s2__label4xt7 VDD__label0xt0 sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X49 net_57_44_4_57 F4__label22xt1 VSS__label1xt22 VSS__label1xt21 sg13_lv_nmos ad=0.4237p pd=2.61u as=0.7582p ps=5.14u w=2.23u l=1u pre_layout=0
X50 VSS__label1xt43 VSS__label1xt41 VSS__label1xt43 VSS__label1xt42 sg13_lv_nmos ad=0.2185p pd=1.53u as=0 ps=0 w=1.15u l=0.13u pre_layout=0
X51 s3__label5xt0 s2__label4xt21 VDD__label0xt26 VDD__label0xt0 sg13_lv_pmos ad=1.768p pd=11.08u as=1.768p ps=11.08u w=5.2u l=0.13u pre_layout=0
X52 x2_nm2_0 C2__label18xt1 VSS__label1xt64 VSS__label1xt63 sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=1u pre_layout=0
X53 VSS__label1xt26 C3__label26xt2 net_19_95_5_6 VSS__label1xt25 sg13_lv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=1u pre_layout=0
X54 s1__label3xt9 s0__label2xt7 net_26_54_19_4 VDD__label0xt0 sg13_lv_pmos ad=0.816p pd=5.48u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0
X55 net_7_26_19_4 CB3__label27xt3 VDD__label0xt22 VDD__label0xt0 sg13_lv_pmos ad=0.456p pd=2.78u as=0.816p ps=5.48u w=2.4u l=1u pre_layout=0
X56 x1_pm1_0 s0__label2xt4 s1__label3xt8 VDD__label0xt0 sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X57 s3__label5xt15 s2__label4xt16 x3_nm2_0 VSS__label1xt54 sg13_lv_nmos ad=0.391p pd=2.98u as=0.2185p ps=1.53u w=1.15u l=0.13u pre_layout=0
X58 net_73_52_2_48 s2__label4xt14 s3__label5xt6 VSS__label1xt56 sg13_lv_nmos ad=0.8208p pd=4.7u as=1.4688p ps=9.32u w=4.32u l=0.13u pre_layout=0
X59 VSS__label1xt34 F5__label14xt0 net_73_52_2_48 VSS__label1xt33 sg13_lv_nmos ad=1.4688p pd=9.32u as=0.8208p ps=4.7u w=4.32u l=1u pre_layout=0
X60 VSS__label1xt43 F3__label24xt0 net_80_3_5_65 VSS__label1xt47 sg13_lv_nmos ad=0.2185p pd=1.53u as=0.2185p ps=1.53u w=1.15u l=1u pre_layout=0
X61 s2__label4xt8 s1__label3xt14 x2_pm2_0 VDD__label0xt0 sg13_lv_pmos ad=0.816p pd=5.48u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0
X62 VDD__label0xt30 FB5__label15xt0 net_73_52_19_4 VDD__label0xt0 sg13_lv_pmos ad=1.4688p pd=9.32u as=0.8208p ps=4.7u w=4.32u l=1u pre_layout=0
X63 net_80_3_19_4 s2__label4xt12 s3__label5xt2 VDD__label0xt0 sg13_lv_pmos ad=0.2185p pd=1.53u as=0.391p ps=2.98u w=1.15u l=0.13u pre_layout=0
X64 net_7_26_5_6 C3__label26xt3 VSS__label1xt28 VSS__label1xt27 sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=1u pre_layout=0
X65 x2_nm1_0 s1__label3xt13 s2__label4xt10 VSS__label1xt71 sg13_lv_nmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X66 s1__label3xt4 s0__label2xt7 net_26_54_5_6 VSS__label1xt16 sg13_lv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X67 net_76_91_4_57 s2__label4xt13 s3__label5xt11 VSS__label1xt57 sg13_lv_nmos ad=0.4237p pd=2.61u as=0.7582p ps=5.14u w=2.23u l=0.13u pre_layout=0
X68 VDD__label0xt4 VDD__label0xt2 VDD__label0xt3 VDD__label0xt0 sg13_lv_pmos ad=0.51p pd=3.68u as=0 ps=0 w=1.5u l=0.13u pre_layout=0
X69 s1__label3xt10 s0__label2xt8 VDD__label0xt20 VDD__label0xt0 sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.45u pre_layout=0
X70 s3__label5xt12 s2__label4xt18 net_60_83_19_4 VDD__label0xt0 sg13_lv_pmos ad=1.4688p pd=9.32u as=0.8208p ps=4.7u w=4.32u l=0.13u pre_layout=0
X71 s2__label4xt3 s1__label3xt14 x2_nm2_0 VSS__label1xt70 sg13_lv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X72 s1__label3xt0 s0__label2xt8 VSS__label1xt15 VSS__label1xt14 sg13_lv_nmos ad=0.255p pd=2.18u as=0.255p ps=2.18u w=0.75u l=0.45u pre_layout=0
X73 x3_nm2_0 F2__label9xt0 VSS__label1xt60 VSS__label1xt59 sg13_lv_nmos ad=0.2185p pd=1.53u as=0.391p ps=2.98u w=1.15u l=1u pre_layout=0
X74 VSS__label1xt24 F4__label22xt0 net_76_91_4_57 VSS__label1xt23 sg13_lv_nmos ad=0.7582p pd=5.14u as=0.4237p ps=2.61u w=2.23u l=1u pre_layout=0
X75 VDD__label0xt9 CB1__label20xt1 x2_pm1_0 VDD__label0xt0 sg13_lv_pmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=1u pre_layout=0
X76 s1__label3xt2 s0__label2xt5 x1_pm2_0 VDD__label0xt0 sg13_lv_pmos ad=0.816p pd=5.48u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0
X77 x3_pm1_0 s2__label4xt15 s3__label5xt4 VDD__label0xt0 sg13_lv_pmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X78 VSS__label1xt40 VSS__label1xt37 VSS__label1xt39 VSS__label1xt38 sg13_lv_nmos ad=0.255p pd=2.18u as=0 ps=0 w=0.75u l=0.13u pre_layout=0
X79 x1_nm1_0 s0__label2xt4 s1__label3xt6 VSS__label1xt19 sg13_lv_nmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X80 x4_nb__a_8430_1180t0 s3__label5xt20 VDD__label0xt25 VDD__label0xt0 sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X81 VDD__label0xt6 VDD__label0xt5 VDD__label0xt6 VDD__label0xt0 sg13_lv_pmos ad=0.2185p pd=1.53u as=0 ps=0 w=1.15u l=0.13u pre_layout=0
X82 s1__label3xt3 s0__label2xt5 x1_nm2_0 VSS__label1xt18 sg13_lv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X83 s3__label5xt1 s2__label4xt21 VSS__label1xt49 VSS__label1xt48 sg13_lv_nmos ad=0.884p pd=5.88u as=0.884p ps=5.88u w=2.6u l=0.13u pre_layout=0
X84 x1_pm2_0 CB2__label21xt0 VDD__label0xt13 VDD__label0xt0 sg13_lv_pmos ad=0.456p pd=2.78u as=0.816p ps=5.48u w=2.4u l=1u pre_layout=0
X85 VDD__label0xt10 CB1__label20xt0 x1_pm1_0 VDD__label0xt0 sg13_lv_pmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=1u pre_layout=0
X86 s0__label2xt1 x4_nb VDD__label0xt1 VDD__label0xt0 sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X87 s3__label5xt14 s2__label4xt16 x3_pm2_0 VDD__label0xt0 sg13_lv_pmos ad=0.391p pd=2.98u as=0.2185p ps=1.53u w=1.15u l=0.13u pre_layout=0
X88 VDD__label0xt6 FB3__label25xt0 net_80_3_19_4 VDD__label0xt0 sg13_lv_pmos ad=0.2185p pd=1.53u as=0.2185p ps=1.53u w=1.15u l=1u pre_layout=0
X89 VSS__label1xt76 C1__label17xt1 x2_nm1_0 VSS__label1xt75 sg13_lv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=1u pre_layout=0
X90 x3_nm1_0 s2__label4xt15 s3__label5xt5 VSS__label1xt55 sg13_lv_nmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X91 OUT__label13xt0 b1 VDD__label0xt28 VDD__label0xt0 sg13_lv_pmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.13u pre_layout=0
X92 net_76_91_19_4 s2__label4xt13 s3__label5xt10 VDD__label0xt0 sg13_lv_pmos ad=0.4237p pd=2.61u as=0.7582p ps=5.14u w=2.23u l=0.13u pre_layout=0
X93 x1_nm2_0 C2__label18xt0 VSS__label1xt66 VSS__label1xt65 sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=1u pre_layout=0
X94 s2__label4xt11 s1__label3xt17 VDD__label0xt3 VDD__label0xt0 sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.45u pre_layout=0
X95 net_19_95_19_4 s1__label3xt12 s2__label4xt6 VDD__label0xt0 sg13_lv_pmos ad=0.456p pd=2.78u as=0.816p ps=5.48u w=2.4u l=0.13u pre_layout=0
Rw0 b1 b1__a_9430_1300t0 10
Rw1 b1 b1__a_9430_1300t1 10
Rw2 C0__label16xt1 C0__label16xt0 10
Rw3 C1__label17xt0 C1__label17xt1 10
Rw4 C2__label18xt1 C2__label18xt0 10
Rw5 C3__label26xt0 C3__label26xt1 10
Rw6 C3__label26xt0 C3__label26xt2 10
Rw7 C3__label26xt0 C3__label26xt3 10
Rw8 CB0__label19xt1 CB0__label19xt0 10
Rw9 CB1__label20xt1 CB1__label20xt0 10
Rw10 CB2__label21xt1 CB2__label21xt0 10
Rw11 CB3__label27xt0 CB3__label27xt1 10
Rw12 CB3__label27xt0 CB3__label27xt2 10
Rw13 CB3__label27xt0 CB3__label27xt3 10
Rw14 F3__label24xt1 F3__label24xt0 10
Rw15 F4__label22xt1 F4__label22xt0 10
Rw16 F5__label14xt1 F5__label14xt0 10
Rw17 FB3__label25xt1 FB3__label25xt0 10
Rw18 FB4__label23xt1 FB4__label23xt0 10
Rw19 FB5__label15xt1 FB5__label15xt0 10
Rw20 OUT__label13xt1 OUT__label13xt0 10
Rw21 s0__label2xt3 s0__label2xt0 10
Rw22 s0__label2xt3 s0__label2xt6 10
Rw23 s0__label2xt3 s0__label2xt2 10
Rw24 s0__label2xt3 s0__label2xt7 10
Rw25 s0__label2xt3 s0__label2xt4 10
Rw26 s0__label2xt3 s0__label2xt8 10
Rw27 s0__label2xt3 s0__label2xt5 10
Rw28 s0__label2xt3 s0__label2xt1 10
Rw29 s1__label3xt12 s1__label3xt15 10
Rw30 s1__label3xt12 s1__label3xt17 10
Rw31 s1__label3xt12 s1__label3xt7 10
Rw32 s1__label3xt12 s1__label3xt1 10
Rw33 s1__label3xt12 s1__label3xt16 10
Rw34 s1__label3xt12 s1__label3xt11 10
Rw35 s1__label3xt12 s1__label3xt5 10
Rw36 s1__label3xt12 s1__label3xt13 10
Rw37 s1__label3xt12 s1__label3xt9 10
Rw38 s1__label3xt12 s1__label3xt8 10
Rw39 s1__label3xt12 s1__label3xt14 10
Rw40 s1__label3xt12 s1__label3xt4 10
Rw41 s1__label3xt12 s1__label3xt10 10
Rw42 s1__label3xt12 s1__label3xt0 10
Rw43 s1__label3xt12 s1__label3xt2 10
Rw44 s1__label3xt12 s1__label3xt6 10
Rw45 s1__label3xt12 s1__label3xt3 10
Rw46 s2__label4xt19 s2__label4xt0 10
Rw47 s2__label4xt19 s2__label4xt20 10
Rw48 s2__label4xt19 s2__label4xt1 10
Rw49 s2__label4xt19 s2__label4xt2 10
Rw50 s2__label4xt19 s2__label4xt18 10
Rw51 s2__label4xt19 s2__label4xt4 10
Rw52 s2__label4xt19 s2__label4xt17 10
Rw53 s2__label4xt19 s2__label4xt14 10
Rw54 s2__label4xt19 s2__label4xt9 10
Rw55 s2__label4xt19 s2__label4xt5 10
Rw56 s2__label4xt19 s2__label4xt12 10
Rw57 s2__label4xt19 s2__label4xt7 10
Rw58 s2__label4xt19 s2__label4xt21 10
Rw59 s2__label4xt19 s2__label4xt16 10
Rw60 s2__label4xt19 s2__label4xt8 10
Rw61 s2__label4xt19 s2__label4xt10 10
Rw62 s2__label4xt19 s2__label4xt13 10
Rw63 s2__label4xt19 s2__label4xt3 10
Rw64 s2__label4xt19 s2__label4xt15 10
Rw65 s2__label4xt19 s2__label4xt11 10
Rw66 s2__label4xt19 s2__label4xt6 10
Rw67 s3__label5xt16 s3__label5xt20 10
Rw68 s3__label5xt16 s3__label5xt19 10
Rw69 s3__label5xt16 s3__label5xt13 10
Rw70 s3__label5xt16 s3__label5xt9 10
Rw71 s3__label5xt16 s3__label5xt7 10
Rw72 s3__label5xt16 s3__label5xt8 10
Rw73 s3__label5xt16 s3__label5xt18 10
Rw74 s3__label5xt16 s3__label5xt3 10
Rw75 s3__label5xt16 s3__label5xt17 10
Rw76 s3__label5xt16 s3__label5xt0 10
Rw77 s3__label5xt16 s3__label5xt15 10
Rw78 s3__label5xt16 s3__label5xt6 10
Rw79 s3__label5xt16 s3__label5xt2 10
Rw80 s3__label5xt16 s3__label5xt11 10
Rw81 s3__label5xt16 s3__label5xt12 10
Rw82 s3__label5xt16 s3__label5xt4 10
Rw83 s3__label5xt16 s3__label5xt1 10
Rw84 s3__label5xt16 s3__label5xt14 10
Rw85 s3__label5xt16 s3__label5xt5 10
Rw86 s3__label5xt16 s3__label5xt10 10
Rw87 VDD__label0xt0 VDD__label0xt18 10
Rw88 VDD__label0xt0 VDD__label0xt27 10
Rw89 VDD__label0xt0 VDD__label0xt11 10
Rw90 VDD__label0xt0 VDD__label0xt17 10
Rw91 VDD__label0xt0 VDD__label0xt16 10
Rw92 VDD__label0xt0 VDD__label0xt12 10
Rw93 VDD__label0xt0 VDD__label0xt15 10
Rw94 VDD__label0xt0 VDD__label0xt31 10
Rw95 VDD__label0xt0 VDD__label0xt23 10
Rw96 VDD__label0xt0 VDD__label0xt8 10
Rw97 VDD__label0xt0 VDD__label0xt19 10
Rw98 VDD__label0xt0 VDD__label0xt24 10
Rw99 VDD__label0xt0 VDD__label0xt21 10
Rw100 VDD__label0xt0 VDD__label0xt29 10
Rw101 VDD__label0xt0 VDD__label0xt14 10
Rw102 VDD__label0xt0 VDD__label0xt26 10
Rw103 VDD__label0xt0 VDD__label0xt22 10
Rw104 VDD__label0xt0 VDD__label0xt30 10
Rw105 VDD__label0xt0 VDD__label0xt4 10
Rw106 VDD__label0xt0 VDD__label0xt2 10
Rw107 VDD__label0xt0 VDD__label0xt3 10
Rw108 VDD__label0xt0 VDD__label0xt20 10
Rw109 VDD__label0xt0 VDD__label0xt9 10
Rw110 VDD__label0xt0 VDD__label0xt25 10
Rw111 VDD__label0xt0 VDD__label0xt6 10
Rw112 VDD__label0xt0 VDD__label0xt5 10
Rw113 VDD__label0xt0 VDD__label0xt13 10
Rw114 VDD__label0xt0 VDD__label0xt10 10
Rw115 VDD__label0xt0 VDD__label0xt1 10
Rw116 VDD__label0xt0 VDD__label0xt28 10
Rw117 VSS__label1xt72 VSS__label1xt44 10
Rw118 VSS__label1xt72 VSS__label1xt50 10
Rw119 VSS__label1xt72 VSS__label1xt39 10
Rw120 VSS__label1xt72 VSS__label1xt67 10
Rw121 VSS__label1xt72 VSS__label1xt74 10
Rw122 VSS__label1xt72 VSS__label1xt73 10
Rw123 VSS__label1xt72 VSS__label1xt52 10
Rw124 VSS__label1xt72 VSS__label1xt69 10
Rw125 VSS__label1xt72 VSS__label1xt9 10
Rw126 VSS__label1xt72 VSS__label1xt8 10
Rw127 VSS__label1xt72 VSS__label1xt20 10
Rw128 VSS__label1xt72 VSS__label1xt1 10
Rw129 VSS__label1xt72 VSS__label1xt0 10
Rw130 VSS__label1xt72 VSS__label1xt46 10
Rw131 VSS__label1xt72 VSS__label1xt45 10
Rw132 VSS__label1xt72 VSS__label1xt5 10
Rw133 VSS__label1xt72 VSS__label1xt4 10
Rw134 VSS__label1xt72 VSS__label1xt11 10
Rw135 VSS__label1xt72 VSS__label1xt10 10
Rw136 VSS__label1xt72 VSS__label1xt53 10
Rw137 VSS__label1xt72 VSS__label1xt7 10
Rw138 VSS__label1xt72 VSS__label1xt6 10
Rw139 VSS__label1xt72 VSS__label1xt62 10
Rw140 VSS__label1xt72 VSS__label1xt61 10
Rw141 VSS__label1xt72 VSS__label1xt3 10
Rw142 VSS__label1xt72 VSS__label1xt2 10
Rw143 VSS__label1xt72 VSS__label1xt68 10
Rw144 VSS__label1xt72 VSS__label1xt30 10
Rw145 VSS__label1xt72 VSS__label1xt29 10
Rw146 VSS__label1xt72 VSS__label1xt36 10
Rw147 VSS__label1xt72 VSS__label1xt35 10
Rw148 VSS__label1xt72 VSS__label1xt58 10
Rw149 VSS__label1xt72 VSS__label1xt17 10
Rw150 VSS__label1xt72 VSS__label1xt13 10
Rw151 VSS__label1xt72 VSS__label1xt12 10
Rw152 VSS__label1xt72 VSS__label1xt51 10
Rw153 VSS__label1xt72 VSS__label1xt32 10
Rw154 VSS__label1xt72 VSS__label1xt31 10
Rw155 VSS__label1xt72 VSS__label1xt22 10
Rw156 VSS__label1xt72 VSS__label1xt21 10
Rw157 VSS__label1xt72 VSS__label1xt43 10
Rw158 VSS__label1xt72 VSS__label1xt41 10
Rw159 VSS__label1xt72 VSS__label1xt42 10
Rw160 VSS__label1xt72 VSS__label1xt64 10
Rw161 VSS__label1xt72 VSS__label1xt63 10
Rw162 VSS__label1xt72 VSS__label1xt26 10
Rw163 VSS__label1xt72 VSS__label1xt25 10
Rw164 VSS__label1xt72 VSS__label1xt54 10
Rw165 VSS__label1xt72 VSS__label1xt56 10
Rw166 VSS__label1xt72 VSS__label1xt34 10
Rw167 VSS__label1xt72 VSS__label1xt33 10
Rw168 VSS__label1xt72 VSS__label1xt47 10
Rw169 VSS__label1xt72 VSS__label1xt28 10
Rw170 VSS__label1xt72 VSS__label1xt27 10
Rw171 VSS__label1xt72 VSS__label1xt71 10
Rw172 VSS__label1xt72 VSS__label1xt16 10
Rw173 VSS__label1xt72 VSS__label1xt57 10
Rw174 VSS__label1xt72 VSS__label1xt70 10
Rw175 VSS__label1xt72 VSS__label1xt15 10
Rw176 VSS__label1xt72 VSS__label1xt14 10
Rw177 VSS__label1xt72 VSS__label1xt60 10
Rw178 VSS__label1xt72 VSS__label1xt59 10
Rw179 VSS__label1xt72 VSS__label1xt24 10
Rw180 VSS__label1xt72 VSS__label1xt23 10
Rw181 VSS__label1xt72 VSS__label1xt40 10
Rw182 VSS__label1xt72 VSS__label1xt37 10
Rw183 VSS__label1xt72 VSS__label1xt38 10
Rw184 VSS__label1xt72 VSS__label1xt19 10
Rw185 VSS__label1xt72 VSS__label1xt18 10
Rw186 VSS__label1xt72 VSS__label1xt49 10
Rw187 VSS__label1xt72 VSS__label1xt48 10
Rw188 VSS__label1xt72 VSS__label1xt76 10
Rw189 VSS__label1xt72 VSS__label1xt75 10
Rw190 VSS__label1xt72 VSS__label1xt55 10
Rw191 VSS__label1xt72 VSS__label1xt66 10
Rw192 VSS__label1xt72 VSS__label1xt65 10
Rw193 x4_nb__a_8430_1180t1 x4_nb__a_8430_1180t0 10
Rw194 x4_nb__a_8430_1180t1 x4_nb 10
Cw0 s0__label2xt3 VSS 14.902f
Cw1 s1__label3xt12 VSS 22.378f
Cw2 s2__label4xt19 VSS 30.439f
Cw3 s3__label5xt16 VSS 23.114f
.ends dco_conv
