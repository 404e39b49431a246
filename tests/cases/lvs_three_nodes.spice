* lvs_three_nodes: a transistor with three nodes
.subckt top a y vdd vss
xn y a vss sg13_lv_nmos w=1u l=0.13u
.ends top
