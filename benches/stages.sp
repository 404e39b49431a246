* stages: rise and fall delay of every stage of the DCO at one code
* Codes come from .param c (coarse) and f (fine); OUT drives 10 fF. Each delay runs from the
* half-supply crossing of a stage's input to that of its output, once round the loop after 10 ns.

.param c = 0
.param f = 0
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
tran 10p 20n 0 10p

* Walk once round the loop: s0 rises, s1 falls, s2 rises, s3 falls, s0 falls, then the other edges
meas tran t0 when v(xdut.s0)={vdd}/2 rise=1 td=10n
meas tran t1 when v(xdut.s1)={vdd}/2 fall=1 td=$&t0
meas tran t2 when v(xdut.s2)={vdd}/2 rise=1 td=$&t1
meas tran t3 when v(xdut.s3)={vdd}/2 fall=1 td=$&t2
meas tran t4 when v(xdut.s0)={vdd}/2 fall=1 td=$&t3
meas tran t5 when v(xdut.s1)={vdd}/2 rise=1 td=$&t4
meas tran t6 when v(xdut.s2)={vdd}/2 fall=1 td=$&t5
meas tran t7 when v(xdut.s3)={vdd}/2 rise=1 td=$&t6
meas tran t8 when v(xdut.s0)={vdd}/2 rise=1 td=$&t7

let s1_fall_ps = (t1 - t0) * 1e12
let s2_rise_ps = (t2 - t1) * 1e12
let s3_fall_ps = (t3 - t2) * 1e12
let s0_fall_ps = (t4 - t3) * 1e12
let s1_rise_ps = (t5 - t4) * 1e12
let s2_fall_ps = (t6 - t5) * 1e12
let s3_rise_ps = (t7 - t6) * 1e12
let s0_rise_ps = (t8 - t7) * 1e12
let period_ps = (t8 - t0) * 1e12
echo "s1_fall_ps = $&s1_fall_ps"
echo "s2_rise_ps = $&s2_rise_ps"
echo "s3_fall_ps = $&s3_fall_ps"
echo "s0_fall_ps = $&s0_fall_ps"
echo "s1_rise_ps = $&s1_rise_ps"
echo "s2_fall_ps = $&s2_fall_ps"
echo "s3_rise_ps = $&s3_rise_ps"
echo "s0_rise_ps = $&s0_rise_ps"
echo "period_ps = $&period_ps"
.endc
.end
