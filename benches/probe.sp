* probe: frequency and supply current of the DCO at one code
* Codes come from .param c (coarse) and f (fine); OUT drives 10 fF.

.param c = 8
.param f = 32
.param vdd = {vdd}

* bit k of n
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}

vdd VDD 0 {vdd}
vss VSS 0 0
ven EN 0 pwl 0 0 0.2n 0 0.3n {vdd}
vc3 C3 0 {vdd * bit(c, 3)}
vc2 C2 0 {vdd * bit(c, 2)}
vc1 C1 0 {vdd * bit(c, 1)}
vc0 C0 0 {vdd * bit(c, 0)}
vcb3 CB3 0 {vdd * (1 - bit(c, 3))}
vcb2 CB2 0 {vdd * (1 - bit(c, 2))}
vcb1 CB1 0 {vdd * (1 - bit(c, 1))}
vcb0 CB0 0 {vdd * (1 - bit(c, 0))}
vf5 F5 0 {vdd * bit(f, 5)}
vf4 F4 0 {vdd * bit(f, 4)}
vf3 F3 0 {vdd * bit(f, 3)}
vf2 F2 0 {vdd * bit(f, 2)}
vf1 F1 0 {vdd * bit(f, 1)}
vf0 F0 0 {vdd * bit(f, 0)}
vfb5 FB5 0 {vdd * (1 - bit(f, 5))}
vfb4 FB4 0 {vdd * (1 - bit(f, 4))}
vfb3 FB3 0 {vdd * (1 - bit(f, 3))}
vfb2 FB2 0 {vdd * (1 - bit(f, 2))}
vfb1 FB1 0 {vdd * (1 - bit(f, 1))}
vfb0 FB0 0 {vdd * (1 - bit(f, 0))}

xdut VDD VSS EN C3 C2 C1 C0 CB3 CB2 CB1 CB0 F5 F4 F3 F2 F1 F0 FB5 FB4 FB3 FB2 FB1 FB0 OUT dco_conv
cload OUT 0 10f

.control
tran 10p 70n 0 10p
meas tran t_first when v(OUT)={vdd}/2 rise=4
meas tran t_last when v(OUT)={vdd}/2 rise=14
let f_mhz = 10 / (t_last - t_first) / 1e6
meas tran i_avg avg i(vdd) from=t_first to=t_last
let idd_ua = -i_avg * 1e6
echo "f_mhz = $&f_mhz"
echo "idd_ua = $&idd_ua"
.endc
.end
