* {{ gate.name }}: NAND2, ring input on a (the NMOS at the output)
.subckt {{ gate.name }} a b y vdd vss
xpa y a vdd vdd {{ kit.PMOS }} w={{ um(gate.wp) }} l={{ um(gate.l) }} ng=1
xpb y b vdd vdd {{ kit.PMOS }} w={{ um(gate.wp) }} l={{ um(gate.l) }} ng=1
xna y a na vss {{ kit.NMOS }} w={{ um(gate.wn) }} l={{ um(gate.l) }} ng=1
xnb na b vss vss {{ kit.NMOS }} w={{ um(gate.wn) }} l={{ um(gate.l) }} ng=1
.ends {{ gate.name }}
