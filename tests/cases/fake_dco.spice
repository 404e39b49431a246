* fake_dco: ideal ring oscillator for the nearest-500 MHz tests

* Take vdd, base_mhz, coarse_mhz, fine_mhz, bend_mhz, rise_ns, fall_ns and cycles from the deck
.subckt dco_conv VDD VSS EN C3 C2 C1 C0 CB3 CB2 CB1 CB0 F5 F4 F3 F2 F1 F0 FB5 FB4 FB3 FB2 FB1 FB0 OUT

* Read the code from the true pins
bcoarse COARSE 0 v = nint((8*v(C3) + 4*v(C2) + 2*v(C1) + v(C0)) / vdd)
bfine FINE 0 v = nint((32*v(F5) + 16*v(F4) + 8*v(F3) + 4*v(F2) + 2*v(F1) + v(F0)) / vdd)

* Check every bar pin against its true pin
bpairs PAIRS 0 v = abs(v(C3) + v(CB3) - vdd) + abs(v(C2) + v(CB2) - vdd) + abs(v(C1) + v(CB1) - vdd)
+ + abs(v(C0) + v(CB0) - vdd) + abs(v(F5) + v(FB5) - vdd) + abs(v(F4) + v(FB4) - vdd)
+ + abs(v(F3) + v(FB3) - vdd) + abs(v(F2) + v(FB2) - vdd) + abs(v(F1) + v(FB1) - vdd)
+ + abs(v(F0) + v(FB0) - vdd) < 0.1 * vdd

* Set the frequency in MHz
bfreq FREQ 0 v = base_mhz + coarse_mhz * v(COARSE) + fine_mhz * v(FINE) + bend_mhz * v(COARSE) * v(FINE)

* Time how long EN has been above and below mid-supply, in ns
* Both timers hold in the operating point, where the low one starts far past fall_ns so that the ring
* stays off until EN first rises.
chigh HIGH 0 1p
bhigh 0 HIGH i = 1e-12 * (v(EN) > vdd / 2 ? (time > 0 ? 1e9 : 0) : -v(HIGH) / 1e-10)
clow LOW 0 1p
blow 0 LOW i = 1e-12 * (v(EN) > vdd / 2 ? -v(LOW) / 1e-10 : (time > 0 ? 1e9 : (1e3 - v(LOW)) / 1e-10))

* Start rise_ns after EN rises and stop fall_ns after it falls
bgate GATE 0 v = v(EN) > vdd / 2 ? v(HIGH) >= rise_ns : v(LOW) < fall_ns

* Count cycles from the gate's rise and clear them while it is low
cphase PHASE 0 1p
bphase 0 PHASE i = 1e-12 * (v(GATE) > 0.5 ? 1e6 * v(FREQ) : -v(PHASE) / 1e-10)

* Drive OUT from 0 V while the gate is high, for at most cycles periods
bout OUT 0 v = v(GATE) > 0.5 && v(PHASE) < cycles ? v(PAIRS) * vdd / 2 * (1 - cos(2 * pi * v(PHASE))) : 0

* Draw 0.2 uA per MHz while running
bsupply VDD VSS i = 0.2e-6 * v(FREQ) * v(GATE)
.ends dco_conv
