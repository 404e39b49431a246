* lvs_two_bodies: NMOS bodies on two nets
.subckt top a y b vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 y a m vss sg13_lv_nmos w=1u l=0.13u
xn2 m b vss b sg13_lv_nmos w=1u l=0.13u
.ends top
