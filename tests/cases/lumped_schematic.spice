* lumped_schematic: two stacked inverters in a ring of one, for the lumped-wiring tests
.subckt stack in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xns nm en vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xni out in nm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends stack

.subckt top VDD VSS A Y
x1 A s0 VDD VSS stack
x2 s0 Y VDD VSS stack
.ends top
