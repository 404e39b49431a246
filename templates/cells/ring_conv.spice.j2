* {{ d.name }}: conventional ring, three delay cells and the enable gate, output buffered from the enable gate
.subckt {{ d.name }} {{ d.ports | join(' ') }}
{%- set c = d.coarse.branches | reverse | map(attribute='bit') | list %}
{%- set f = d.fine.branches | reverse | map(attribute='bit') | list %}
x1 s0 s1 {% for i in c %}C{{ i }} {% endfor %}{% for i in c %}CB{{ i }} {% endfor %}VDD VSS {{ d.coarse.name }}
x2 s1 s2 {% for i in c %}C{{ i }} {% endfor %}{% for i in c %}CB{{ i }} {% endfor %}VDD VSS {{ d.coarse.name }}
x3 s2 s3 {% for i in f %}F{{ i }} {% endfor %}{% for i in f %}FB{{ i }} {% endfor %}VDD VSS {{ d.fine.name }}
x4 s3 EN s0 VDD VSS {{ d.and2.name }}
x5 s0 b1 VDD VSS {{ d.buffer[0].name }}
x6 b1 OUT VDD VSS {{ d.buffer[1].name }}
.ends {{ d.name }}
