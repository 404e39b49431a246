* lvs_no_ends: a subcircuit that never ends
.subckt top a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
