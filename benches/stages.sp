* stages: rise and fall delay of every stage of the DCO at one code
* Codes come from .param c (coarse) and f (fine); OUT drives 10 fF. Each delay runs from the
* half-supply crossing of a stage's input to that of its output, once round the loop after 10 ns.
* Each slew is the 20 to 80 % transition of a ring net's edge, over the net's own low and high.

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
tran 10p 30n 0 10p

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
* Print the delays before the slews, so that a summary's first figures hold them
echo "s1_fall_ps = $&s1_fall_ps"
echo "s2_rise_ps = $&s2_rise_ps"
echo "s3_fall_ps = $&s3_fall_ps"
echo "s0_fall_ps = $&s0_fall_ps"
echo "s1_rise_ps = $&s1_rise_ps"
echo "s2_fall_ps = $&s2_fall_ps"
echo "s3_rise_ps = $&s3_rise_ps"
echo "s0_rise_ps = $&s0_rise_ps"
echo "period_ps = $&period_ps"

* Time each net's edges from 20 to 80 % of its own swing, from the net's previous opposite crossing;
* a heavily loaded net can turn before it reaches the rails, so its low and high are printed as well
meas tran t9 when v(xdut.s1)={vdd}/2 fall=1 td=$&t8
meas tran t10 when v(xdut.s2)={vdd}/2 rise=1 td=$&t9
meas tran t11 when v(xdut.s3)={vdd}/2 fall=1 td=$&t10
meas tran s0lo min v(xdut.s0) from=$&t0 to=$&t11
meas tran s0hi max v(xdut.s0) from=$&t0 to=$&t11
let s0v20 = s0lo + 0.2 * (s0hi - s0lo)
let s0v80 = s0lo + 0.8 * (s0hi - s0lo)
meas tran s0r20 when v(xdut.s0)=$&s0v20 rise=1 td=$&t4
meas tran s0r80 when v(xdut.s0)=$&s0v80 rise=1 td=$&t4
meas tran s0f80 when v(xdut.s0)=$&s0v80 fall=1 td=$&t0
meas tran s0f20 when v(xdut.s0)=$&s0v20 fall=1 td=$&t0
meas tran s1lo min v(xdut.s1) from=$&t0 to=$&t11
meas tran s1hi max v(xdut.s1) from=$&t0 to=$&t11
let s1v20 = s1lo + 0.2 * (s1hi - s1lo)
let s1v80 = s1lo + 0.8 * (s1hi - s1lo)
meas tran s1r20 when v(xdut.s1)=$&s1v20 rise=1 td=$&t1
meas tran s1r80 when v(xdut.s1)=$&s1v80 rise=1 td=$&t1
meas tran s1f80 when v(xdut.s1)=$&s1v80 fall=1 td=$&t5
meas tran s1f20 when v(xdut.s1)=$&s1v20 fall=1 td=$&t5
meas tran s2lo min v(xdut.s2) from=$&t0 to=$&t11
meas tran s2hi max v(xdut.s2) from=$&t0 to=$&t11
let s2v20 = s2lo + 0.2 * (s2hi - s2lo)
let s2v80 = s2lo + 0.8 * (s2hi - s2lo)
meas tran s2r20 when v(xdut.s2)=$&s2v20 rise=1 td=$&t6
meas tran s2r80 when v(xdut.s2)=$&s2v80 rise=1 td=$&t6
meas tran s2f80 when v(xdut.s2)=$&s2v80 fall=1 td=$&t2
meas tran s2f20 when v(xdut.s2)=$&s2v20 fall=1 td=$&t2
meas tran s3lo min v(xdut.s3) from=$&t0 to=$&t11
meas tran s3hi max v(xdut.s3) from=$&t0 to=$&t11
let s3v20 = s3lo + 0.2 * (s3hi - s3lo)
let s3v80 = s3lo + 0.8 * (s3hi - s3lo)
meas tran s3r20 when v(xdut.s3)=$&s3v20 rise=1 td=$&t3
meas tran s3r80 when v(xdut.s3)=$&s3v80 rise=1 td=$&t3
meas tran s3f80 when v(xdut.s3)=$&s3v80 fall=1 td=$&t7
meas tran s3f20 when v(xdut.s3)=$&s3v20 fall=1 td=$&t7
let s0_rise_slew_ps = (s0r80 - s0r20) * 1e12
let s0_fall_slew_ps = (s0f20 - s0f80) * 1e12
let s0_low_mv = s0lo * 1e3
let s0_high_mv = s0hi * 1e3
let s1_rise_slew_ps = (s1r80 - s1r20) * 1e12
let s1_fall_slew_ps = (s1f20 - s1f80) * 1e12
let s1_low_mv = s1lo * 1e3
let s1_high_mv = s1hi * 1e3
let s2_rise_slew_ps = (s2r80 - s2r20) * 1e12
let s2_fall_slew_ps = (s2f20 - s2f80) * 1e12
let s2_low_mv = s2lo * 1e3
let s2_high_mv = s2hi * 1e3
let s3_rise_slew_ps = (s3r80 - s3r20) * 1e12
let s3_fall_slew_ps = (s3f20 - s3f80) * 1e12
let s3_low_mv = s3lo * 1e3
let s3_high_mv = s3hi * 1e3
echo "s0_rise_slew_ps = $&s0_rise_slew_ps"
echo "s0_fall_slew_ps = $&s0_fall_slew_ps"
echo "s0_low_mv = $&s0_low_mv"
echo "s0_high_mv = $&s0_high_mv"
echo "s1_rise_slew_ps = $&s1_rise_slew_ps"
echo "s1_fall_slew_ps = $&s1_fall_slew_ps"
echo "s1_low_mv = $&s1_low_mv"
echo "s1_high_mv = $&s1_high_mv"
echo "s2_rise_slew_ps = $&s2_rise_slew_ps"
echo "s2_fall_slew_ps = $&s2_fall_slew_ps"
echo "s2_low_mv = $&s2_low_mv"
echo "s2_high_mv = $&s2_high_mv"
echo "s3_rise_slew_ps = $&s3_rise_slew_ps"
echo "s3_fall_slew_ps = $&s3_fall_slew_ps"
echo "s3_low_mv = $&s3_low_mv"
echo "s3_high_mv = $&s3_high_mv"
.endc
.end
