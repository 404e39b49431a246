* {{ name }}: reduced ring (DCO-I) at the reference's sizes, the code on the one delay cell
.subckt {{ name }} VDD VSS EN {{ code | join(' ') }} {{ code_bar | join(' ') }} OUT
x1 OUT s1 {{ code | join(' ') }} {{ code_bar | join(' ') }} VDD VSS {{ cell.name }}
x2 s1 EN s2 VDD VSS {{ gate.name }}
x3 s2 EN OUT VDD VSS {{ gate.name }}
.ends {{ name }}
