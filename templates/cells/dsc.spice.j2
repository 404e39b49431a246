* {{ cell.name }}: delay cell, fixed inverter and {{ cell.bits }} binary branches ({{ cell.order }})
.subckt {{ cell.name }} {{ cell.ports | join(' ') }}
{%- for dev in cell.devices() %}
{{ dev.name }} {{ dev.d }} {{ dev.g }} {{ dev.s }} {{ 'vdd' if dev.kind == 'p' else 'vss' }} {{ kit.PMOS if dev.kind == 'p' else kit.NMOS }} w={{ um(dev.w) }} l={{ um(dev.l) }} ng=1
{%- endfor %}
.ends {{ cell.name }}
