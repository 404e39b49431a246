* Static stage for the noise check: an inverter at the unit ratio of dco_conv
.subckt stage in out VDD VSS
Xp out in VDD VDD sg13_lv_pmos w=2.4u l=0.13u
Xn out in VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends
