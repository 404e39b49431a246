* {{ gate.name }}: inverter
.subckt {{ gate.name }} a y vdd vss
xp y a vdd vdd {{ kit.PMOS }} w={{ um(gate.wp) }} l={{ um(gate.l) }} ng=1
xn y a vss vss {{ kit.NMOS }} w={{ um(gate.wn) }} l={{ um(gate.l) }} ng=1
.ends {{ gate.name }}
