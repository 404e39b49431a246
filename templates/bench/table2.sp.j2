* table2: period of the {{ ring }} reference ring at one code, {{ periods }} periods of {{ node }} at a {{ step }} step
.param vdd = {{ vdd }}
.param code = {{ code }}

* bit k of n
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}

vdd VDD 0 {vdd}
vss VSS 0 0
ven EN 0 pwl 0 0 0.2n 0 0.3n {vdd}
{%- for k in bits %}
vd{{ k }} D{{ k }} 0 {vdd * bit(code, {{ k }})}
vdb{{ k }} DB{{ k }} 0 {vdd * (1 - bit(code, {{ k }}))}
{%- endfor %}

xdut VDD VSS EN {{ pins | join(' ') }} OUT {{ top }}

.control
tran {{ step }} {{ stop_ns }}n 0 {{ step }}
meas tran t_first when v({{ node }})={{ vdd / 2 }} rise={{ first }}
meas tran t_last when v({{ node }})={{ vdd / 2 }} rise={{ first + periods }}
let period_ps = (t_last - t_first) / {{ periods }} * 1e12
let f_mhz = 1e6 / period_ps
echo "period_ps = $&period_ps"
echo "f_mhz = $&f_mhz"
.endc
.end
