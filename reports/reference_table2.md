# Table 2 at this node

This report rebuilds "Low Power CMOS Digitally Controlled Oscillator", Section IV, Table 2 on IHP SG13G2. Both rings of the reference are built at its own sizes from templates kept for this purpose (`templates/cells/reference_conv.spice.j2`, `reference_reduced.spice.j2` and `nand2.spice.j2`) and run at mos_tt, 27 C and 1.2 V. Each single-bit code is given by the per-branch delay model (`models/mos_tt.json`) and by ngspice on the schematic, side by side with the reference's own figures. The reference ran at 3.3 V on a 0.35 um process, so its frequencies show the shape of the table only.

Made by `make table2` (monodel/reference.py) at commit 1d8a470. A code whose deck is unchanged takes the period kept by its last run under `build/table2`.

A reversal is a step between single-bit codes, taken by growing weight from 000000 to D<5>, against the table's overall sense (the last code against 000000). Table 2 shows no reversal for the conventional ring: its frequency rises with every code. Its reversal is in the reduced ring (DCO-I), where D<3> runs 0.9 MHz above D<2> at 3.1 GHz, about 0.1 ps of period, against a table that falls.

## The reference's sizes

Table 1 gives the branch widths and Section IV the fixed inverter. The reference gives no gate, switch or stack sizes and its figures are missing, so the rows marked assumed are this report's choice.

| Part | Size | Source |
|---|---|---|
| Channel length, every device | 0.35 um | Table 1 |
| Fixed inverter | P 2.5 um, N 1 um | Section II (M1 to M4) |
| Branch of bit k, D<0> to D<5> | P and N alike 2.5, 1, 10, 20, 40, 80 um | Table 1 as printed (M5 to M10 and M11 to M16) |
| Branch stack | input device and switch of the same size, switch at the output | assumed |
| Gates (the AND of the conventional ring, both NANDs of the reduced ring) | P 2.5 um, N 1 um | assumed, the (W/L)p and (W/L)n of Section IV |
| Load | none beyond the ring; the period is timed on the delay cell's output | assumed |
| Code | one six-bit code on all three delay cells of the conventional ring, on the one delay cell of the reduced ring | Section III |

Table 1 prints D<1> at 1 um, narrower than D<0> at 2.5 um, so its weights are not binary. The widths are used as printed.

### Conventional ring

| Code | Reference (MHz) | Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |
|---|---|---|---|---|---|---|
| 000000 | 32.444 | 32.330 | 30.637 | 30.637 | +5.5 | 32640.10 |
| D<0> | 35.879 | 53.255 | 48.822 | 48.822 | +9.1 | 20482.60 |
| D<1> | 37.154 | 42.271 | 39.008 | 39.008 | +8.4 | 25635.90 |
| D<2> | 37.995 | 86.124 | 81.792 | 81.792 | +5.3 | 12226.10 |
| D<3> | 38.469 | 111.147 | 110.377 | 110.376 | +0.7 | 9059.87 |
| D<4> | 38.773 | 139.400 | 150.719 | 150.718 | -7.5 | 6634.86 |
| D<5> | 38.909 | 164.879 | 203.699 | 203.696 | -19.1 | 4909.21 |

| Column | Reversals among the single-bit codes |
|---|---|
| Reference | none |
| Model | D<0> to D<1> by -10.985 MHz |
| ngspice, 1 ps | D<0> to D<1> by -9.814 MHz |

The 1 ps and 2 ps runs differ by at most 0.200 ps in period (0.0083 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 21.69 ps of period at the fastest code here.

### Reduced ring (DCO-I)

| Code | Reference (MHz) | Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |
|---|---|---|---|---|---|---|
| 000000 | 3131.6 | 124.380 | 109.116 | 109.119 | +14.0 | 9164.60 |
| D<0> | 3121.4 | 151.993 | 159.431 | 159.431 | -4.7 | 6272.32 |
| D<1> | 3112 | 139.580 | 132.364 | 132.366 | +5.5 | 7554.91 |
| D<2> | 3112 | 178.208 | 244.235 | 244.233 | -27.0 | 4094.41 |
| D<3> | 3112.9 | 192.015 | 303.242 | 303.236 | -36.7 | 3297.70 |
| D<4> | 3111.7 | 202.737 | 371.122 | 371.115 | -45.4 | 2694.53 |
| D<5> | 3108.5 | 207.716 | 447.501 | 447.493 | -53.6 | 2234.63 |

| Column | Reversals among the single-bit codes |
|---|---|
| Reference | D<2> to D<3> by +0.900 MHz |
| Model | D<0> to D<1> by -12.413 MHz |
| ngspice, 1 ps | D<0> to D<1> by -27.066 MHz |

The 1 ps and 2 ps runs differ by at most 0.290 ps in period (0.0581 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 4.49 ps of period at the fastest code here.

## Sizes at which a reversal appears

With Table 1's widths as printed, any turn among the single-bit codes comes from D<1> being narrower than D<0>, which is not the reference's mechanism. The reference's kind of reversal needs a stage in which a branch's own load, its inner node and switch joined to the output, nearly balances its drive, so that the frequency turns with the weight. Two further size sets were run: one at which the model finds such a turn, and one at which ngspice finds one. Both were chosen among a few scalings of the fixed inverter, the unit width, the switch length and the gate.

### Where the model finds a turn

| Part | Size |
|---|---|
| Fixed inverter | P 10 um, N 4 um, L = 0.35 um |
| Branches D<0> to D<5>, P and N alike | 0.5, 1, 2, 4, 8, 16 um |
| Branch lengths | input device 0.35 um, switch 0.35 um, switch at the output |
| Gates | P 2.5 um, N 1 um, L = 0.35 um |

#### Conventional ring

| Code | Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |
|---|---|---|---|---|---|
| 000000 | 306.714 | 258.499 | 258.499 | +18.7 | 3868.49 |
| D<0> | 314.642 | 263.960 | 263.959 | +19.2 | 3788.45 |
| D<1> | 321.724 | 269.157 | 269.156 | +19.5 | 3715.31 |
| D<2> | 333.872 | 279.090 | 279.089 | +19.6 | 3583.07 |
| D<3> | 352.443 | 297.077 | 297.075 | +18.6 | 3366.13 |
| D<4> | 376.416 | 326.902 | 326.900 | +15.1 | 3059.02 |
| D<5> | 401.068 | 364.518 | 364.515 | +10.0 | 2743.35 |

| Column | Reversals among the single-bit codes |
|---|---|
| Model | none |
| ngspice, 1 ps | none |

The 1 ps and 2 ps runs differ by at most 0.020 ps in period (0.0027 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 6.77 ps of period at the fastest code here.

#### Reduced ring

| Code | Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |
|---|---|---|---|---|---|
| 000000 | 582.497 | 606.954 | 606.954 | -4.0 | 1647.57 |
| D<0> | 585.250 | 614.779 | 614.802 | -4.8 | 1626.60 |
| D<1> | 587.316 | 622.069 | 622.088 | -5.6 | 1607.54 |
| D<2> | 589.971 | 635.655 | 635.683 | -7.2 | 1573.18 |
| D<3> | 591.715 | 659.200 | 659.235 | -10.2 | 1516.99 |
| D<4> | 589.120 | 695.846 | 695.899 | -15.3 | 1437.10 |
| D<5> | 578.099 | 738.378 | 738.465 | -21.7 | 1354.32 |

| Column | Reversals among the single-bit codes |
|---|---|
| Model | 000000 to D<0> by +2.753 MHz, D<0> to D<1> by +2.066 MHz, D<1> to D<2> by +2.654 MHz, D<2> to D<3> by +1.745 MHz |
| ngspice, 1 ps | none |

The 1 ps and 2 ps runs differ by at most 0.160 ps in period (0.0872 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 1.65 ps of period at the fastest code here.

### Where ngspice finds a turn

| Part | Size |
|---|---|
| Fixed inverter | P 0.6 um, N 0.3 um, L = 0.45 um |
| Branches D<0> to D<5>, P and N alike | 0.6, 1.2, 2.4, 4.8, 9.6, 19.2 um |
| Branch lengths | input device 0.13 um, switch 2 um, switch at the output |
| Gates | P 2.5 um, N 1 um, L = 0.35 um |

#### Conventional ring

| Code | Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |
|---|---|---|---|---|---|
| 000000 | 77.355 | 70.070 | 70.070 | +10.4 | 14271.50 |
| D<0> | 91.109 | 85.953 | 85.953 | +6.0 | 11634.20 |
| D<1> | 99.539 | 95.963 | 95.963 | +3.7 | 10420.70 |
| D<2> | 107.934 | 107.820 | 107.819 | +0.1 | 9274.72 |
| D<3> | 110.263 | 119.117 | 119.116 | -7.4 | 8395.12 |
| D<4> | 100.926 | 128.180 | 128.179 | -21.3 | 7801.50 |
| D<5> | 81.940 | 133.385 | 133.384 | -38.6 | 7497.11 |

| Column | Reversals among the single-bit codes |
|---|---|
| Model | D<3> to D<4> by -9.337 MHz, D<4> to D<5> by -18.986 MHz |
| ngspice, 1 ps | none |

The 1 ps and 2 ps runs differ by at most 0.100 ps in period (0.0018 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 50.59 ps of period at the fastest code here.

#### Reduced ring

| Code | Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |
|---|---|---|---|---|---|
| 000000 | 313.991 | 347.567 | 347.559 | -9.7 | 2877.14 |
| D<0> | 322.976 | 344.584 | 344.572 | -6.3 | 2902.05 |
| D<1> | 322.176 | 344.045 | 344.034 | -6.4 | 2906.60 |
| D<2> | 312.557 | 344.870 | 344.859 | -9.4 | 2899.64 |
| D<3> | 288.514 | 347.450 | 347.438 | -17.0 | 2878.11 |
| D<4> | 249.144 | 351.353 | 351.338 | -29.1 | 2846.14 |
| D<5> | 200.527 | 354.853 | 354.843 | -43.5 | 2818.07 |

| Column | Reversals among the single-bit codes |
|---|---|
| Model | 000000 to D<0> by +8.985 MHz |
| ngspice, 1 ps | 000000 to D<0> by -2.983 MHz, D<0> to D<1> by -0.539 MHz |

The 1 ps and 2 ps runs differ by at most 0.120 ps in period (0.0151 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 7.15 ps of period at the fastest code here.

## Summary

Each line gives the turns that the model and ngspice find among the single-bit codes.

- The reference's sizes, conventional ring: model D<0> to D<1> by -10.985 MHz; ngspice D<0> to D<1> by -9.814 MHz; they agree.
- The reference's sizes, reduced ring: model D<0> to D<1> by -12.413 MHz; ngspice D<0> to D<1> by -27.066 MHz; they agree.
- The model's sizes, conventional ring: model none; ngspice none; they agree.
- The model's sizes, reduced ring: model 000000 to D<0> by +2.753 MHz, D<0> to D<1> by +2.066 MHz, D<1> to D<2> by +2.654 MHz, D<2> to D<3> by +1.745 MHz; ngspice none; they disagree.
- The ngspice sizes, conventional ring: model D<3> to D<4> by -9.337 MHz, D<4> to D<5> by -18.986 MHz; ngspice none; they disagree.
- The ngspice sizes, reduced ring: model 000000 to D<0> by +8.985 MHz; ngspice 000000 to D<0> by -2.983 MHz, D<0> to D<1> by -0.539 MHz; they disagree.

With the reference's sizes both rings turn at D<1> in the model and in ngspice alike, from the printed width, and the reference's own kind of reversal does not appear at this node, because every branch adds more drive than load at 1.2 V. Where ngspice finds that kind of turn the model misses it, and where the model finds one ngspice does not, so the model does not yet predict the reversal (review row M12).
