* lvs_two_level: an inverter pair for the reference writer's tests
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xn y a vss
+ vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends inv

.subckt pair IN OUT VDD VSS
x1 IN mid VDD VSS inv
x2 mid OUT VDD VSS inv
.ends pair
