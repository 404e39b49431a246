* {{ name }}: conventional ring at the reference's sizes, one code on all three delay cells
.subckt {{ name }} VDD VSS EN {{ code | join(' ') }} {{ code_bar | join(' ') }} OUT
x1 OUT s1 {{ code | join(' ') }} {{ code_bar | join(' ') }} VDD VSS {{ cell.name }}
x2 s1 s2 {{ code | join(' ') }} {{ code_bar | join(' ') }} VDD VSS {{ cell.name }}
x3 s2 s3 {{ code | join(' ') }} {{ code_bar | join(' ') }} VDD VSS {{ cell.name }}
x4 s3 EN OUT VDD VSS {{ gate.name }}
.ends {{ name }}
