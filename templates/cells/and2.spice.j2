* {{ gate.name }}: enable gate, NAND2 and inverter
.subckt {{ gate.name }} a b y vdd vss
xpa nb a vdd vdd {{ kit.PMOS }} w={{ um(gate.wp) }} l={{ um(gate.l) }} ng=1
xpb nb b vdd vdd {{ kit.PMOS }} w={{ um(gate.wp) }} l={{ um(gate.l) }} ng=1
xna nb a na vss {{ kit.NMOS }} w={{ um(gate.wn) }} l={{ um(gate.l) }} ng=1
xnb na b vss vss {{ kit.NMOS }} w={{ um(gate.wn) }} l={{ um(gate.l) }} ng=1
xpy y nb vdd vdd {{ kit.PMOS }} w={{ um(gate.wp) }} l={{ um(gate.l) }} ng=1
xny y nb vss vss {{ kit.NMOS }} w={{ um(gate.wn) }} l={{ um(gate.l) }} ng=1
.ends {{ gate.name }}
