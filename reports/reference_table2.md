# Table 2 at this node

This report rebuilds "Low Power CMOS Digitally Controlled Oscillator", Section IV, Table 2 on IHP SG13G2. Both rings of the reference are built at its own sizes from templates kept for this purpose (`templates/cells/reference_conv.spice.j2`, `reference_reduced.spice.j2` and `nand2.spice.j2`) and run at mos_tt, 27 C and 1.2 V. Each single-bit code is given by the per-branch delay model (`models/mos_tt.json`) and by ngspice on the schematic, side by side with the reference's own figures. The reference ran at 3.3 V on a 0.35 um process, so its frequencies show the shape of the table only.

Made by `make table2` (monodel/reference.py) at commit 6015792. A code whose deck is unchanged takes the period kept by its last run under `build/table2`.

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
| 000000 | 32.444 | refused | 30.637 | 30.637 | - | 32640.10 |
| D<0> | 35.879 | refused | 48.822 | 48.822 | - | 20482.60 |
| D<1> | 37.154 | refused | 39.008 | 39.008 | - | 25635.90 |
| D<2> | 37.995 | refused | 81.792 | 81.792 | - | 12226.10 |
| D<3> | 38.469 | refused | 110.377 | 110.376 | - | 9059.87 |
| D<4> | 38.773 | refused | 150.719 | 150.718 | - | 6634.86 |
| D<5> | 38.909 | refused | 203.699 | 203.696 | - | 4909.21 |

| Column | Reversals among the single-bit codes |
|---|---|
| Reference | none |
| Model | not judged: the model refuses 000000, D<0>, D<1>, D<2>, D<3>, D<4>, D<5> |
| ngspice, 1 ps | D<0> to D<1> by -9.814 MHz |

The 1 ps and 2 ps runs differ by at most 0.200 ps in period (0.0083 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 21.69 ps of period at the fastest code here.

The model refuses 000000 (s1 rise: tin_ps = 3976 lies outside inverter_0.35's characterised 27.88 to 2400); D<0> (s1 rise: tin_ps = 3944 lies outside inverter_0.35's characterised 27.88 to 2400); D<1> (s1 rise: tin_ps = 3958 lies outside inverter_0.35's characterised 27.88 to 2400); D<2> (s1 rise: tin_ps = 3937 lies outside inverter_0.35's characterised 27.88 to 2400); D<3> (s1 rise: tin_ps = 3954 lies outside inverter_0.35's characterised 27.88 to 2400); D<4> (s1 rise: tin_ps = 4003 lies outside inverter_0.35's characterised 27.88 to 2400); D<5> (s1 rise: tin_ps = 4109 lies outside inverter_0.35's characterised 27.88 to 2400).

### Reduced ring (DCO-I)

| Code | Reference (MHz) | Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |
|---|---|---|---|---|---|---|
| 000000 | 3131.6 | refused | 109.116 | 109.119 | - | 9164.60 |
| D<0> | 3121.4 | refused | 159.431 | 159.431 | - | 6272.32 |
| D<1> | 3112 | refused | 132.364 | 132.366 | - | 7554.91 |
| D<2> | 3112 | refused | 244.235 | 244.233 | - | 4094.41 |
| D<3> | 3112.9 | refused | 303.242 | 303.236 | - | 3297.70 |
| D<4> | 3111.7 | refused | 371.122 | 371.115 | - | 2694.53 |
| D<5> | 3108.5 | refused | 447.501 | 447.493 | - | 2234.63 |

| Column | Reversals among the single-bit codes |
|---|---|
| Reference | D<2> to D<3> by +0.900 MHz |
| Model | not judged: the model refuses 000000, D<0>, D<1>, D<2>, D<3>, D<4>, D<5> |
| ngspice, 1 ps | D<0> to D<1> by -27.066 MHz |

The 1 ps and 2 ps runs differ by at most 0.290 ps in period (0.0581 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 4.49 ps of period at the fastest code here.

The model refuses 000000 (s1 rise: tin_ps = 6326 lies outside inverter_0.35's characterised 27.88 to 2400); D<0> (s1 rise: tin_ps = 6326 lies outside inverter_0.35's characterised 27.88 to 2400); D<1> (s1 rise: tin_ps = 6325 lies outside inverter_0.35's characterised 27.88 to 2400); D<2> (s1 rise: tin_ps = 6351 lies outside inverter_0.35's characterised 27.88 to 2400); D<3> (s1 rise: tin_ps = 6393 lies outside inverter_0.35's characterised 27.88 to 2400); D<4> (s1 rise: tin_ps = 6479 lies outside inverter_0.35's characterised 27.88 to 2400); D<5> (s1 rise: tin_ps = 6655 lies outside inverter_0.35's characterised 27.88 to 2400).

## Sizes at which a reversal appears

With Table 1's widths as printed, any turn among the single-bit codes comes from D<1> being narrower than D<0>, which is not the reference's mechanism. The reference's kind of reversal needs a stage in which a branch's own load, its inner node and switch joined to the output, nearly balances its drive, so that the frequency turns with the weight. Two further size sets were run: one at which the model's first form (a slew term bounded by the stage's own time) found such a turn, and one at which ngspice finds one. Both were chosen among a few scalings of the fixed inverter, the unit width, the switch length and the gate.

### Where the model's first form found a turn

| Part | Size |
|---|---|
| Fixed inverter | P 10 um, N 4 um, L = 0.35 um |
| Branches D<0> to D<5>, P and N alike | 0.5, 1, 2, 4, 8, 16 um |
| Branch lengths | input device 0.35 um, switch 0.35 um, switch at the output |
| Gates | P 2.5 um, N 1 um, L = 0.35 um |

#### Conventional ring

| Code | Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |
|---|---|---|---|---|---|
| 000000 | refused | 258.499 | 258.499 | - | 3868.49 |
| D<0> | refused | 263.960 | 263.959 | - | 3788.45 |
| D<1> | refused | 269.157 | 269.156 | - | 3715.31 |
| D<2> | refused | 279.090 | 279.089 | - | 3583.07 |
| D<3> | refused | 297.077 | 297.075 | - | 3366.13 |
| D<4> | refused | 326.902 | 326.900 | - | 3059.02 |
| D<5> | refused | 364.518 | 364.515 | - | 2743.35 |

| Column | Reversals among the single-bit codes |
|---|---|
| Model | not judged: the model refuses 000000, D<0>, D<1>, D<2>, D<3>, D<4>, D<5> |
| ngspice, 1 ps | none |

The 1 ps and 2 ps runs differ by at most 0.020 ps in period (0.0027 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 6.77 ps of period at the fastest code here.

The model refuses 000000 (s1 rise: pn_ratio = 2.5 lies outside branch_0.35_0.35_switch_out's characterised 1 to 2); D<0> (s1 rise: pn_ratio = 2.333 lies outside branch_0.35_0.35_switch_out's characterised 1 to 2); D<1> (s1 rise: pn_ratio = 2.2 lies outside branch_0.35_0.35_switch_out's characterised 1 to 2); D<2> (out fall: load_ff_per_um = 241.8 lies outside and2_0.35's characterised 0.3497 to 177); D<3> (out fall: load_ff_per_um = 243.2 lies outside and2_0.35's characterised 0.3497 to 177); D<4> (out fall: load_ff_per_um = 245.9 lies outside and2_0.35's characterised 0.3497 to 177); D<5> (out fall: load_ff_per_um = 251.3 lies outside and2_0.35's characterised 0.3497 to 177).

#### Reduced ring

| Code | Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |
|---|---|---|---|---|---|
| 000000 | refused | 606.954 | 606.954 | - | 1647.57 |
| D<0> | refused | 614.779 | 614.802 | - | 1626.60 |
| D<1> | refused | 622.069 | 622.088 | - | 1607.54 |
| D<2> | refused | 635.655 | 635.683 | - | 1573.18 |
| D<3> | refused | 659.200 | 659.235 | - | 1516.99 |
| D<4> | refused | 695.846 | 695.899 | - | 1437.10 |
| D<5> | refused | 738.378 | 738.465 | - | 1354.32 |

| Column | Reversals among the single-bit codes |
|---|---|
| Model | not judged: the model refuses 000000, D<0>, D<1>, D<2>, D<3>, D<4>, D<5> |
| ngspice, 1 ps | none |

The 1 ps and 2 ps runs differ by at most 0.160 ps in period (0.0872 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 1.65 ps of period at the fastest code here.

The model refuses 000000 (s1 rise: pn_ratio = 2.5 lies outside branch_0.35_0.35_switch_out's characterised 1 to 2); D<0> (s1 rise: pn_ratio = 2.333 lies outside branch_0.35_0.35_switch_out's characterised 1 to 2); D<1> (s1 rise: pn_ratio = 2.2 lies outside branch_0.35_0.35_switch_out's characterised 1 to 2); D<2> (out fall: load_ff_per_um = 241.8 lies outside nand2_0.35's characterised 0.3496 to 177.2); D<3> (out fall: load_ff_per_um = 243.2 lies outside nand2_0.35's characterised 0.3496 to 177.2); D<4> (out fall: load_ff_per_um = 245.9 lies outside nand2_0.35's characterised 0.3496 to 177.2); D<5> (out fall: load_ff_per_um = 251.3 lies outside nand2_0.35's characterised 0.3496 to 177.2).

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
| 000000 | refused | 70.070 | 70.070 | - | 14271.50 |
| D<0> | refused | 85.953 | 85.953 | - | 11634.20 |
| D<1> | refused | 95.963 | 95.963 | - | 10420.70 |
| D<2> | refused | 107.820 | 107.819 | - | 9274.72 |
| D<3> | refused | 119.117 | 119.116 | - | 8395.12 |
| D<4> | 121.067 | 128.180 | 128.179 | -5.5 | 7801.50 |
| D<5> | refused | 133.385 | 133.384 | - | 7497.11 |

| Column | Reversals among the single-bit codes |
|---|---|
| Model | not judged: the model refuses 000000, D<0>, D<1>, D<2>, D<3>, D<5> |
| ngspice, 1 ps | none |

The 1 ps and 2 ps runs differ by at most 0.100 ps in period (0.0018 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 50.59 ps of period at the fastest code here.

The model refuses 000000 (s1 rise: load_ff_per_um = 139.3 lies outside inverter_0.45's characterised 0.1259 to 133.3); D<0> (s2 fall: tin_ps = 3267 lies outside inverter_0.45's characterised 50 to 2400); D<1> (s2 fall: tin_ps = 3086 lies outside inverter_0.45's characterised 50 to 2400); D<2> (s2 fall: tin_ps = 2811 lies outside inverter_0.45's characterised 50 to 2400); D<3> (s2 fall: tin_ps = 2476 lies outside inverter_0.45's characterised 50 to 2400); D<5> (s1 rise: branch_drive = 32 lies outside branch_0.13_2_switch_out's characterised 0 to 16).

#### Reduced ring

| Code | Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |
|---|---|---|---|---|---|
| 000000 | 299.652 | 347.567 | 347.559 | -13.8 | 2877.14 |
| D<0> | 298.381 | 344.584 | 344.572 | -13.4 | 2902.05 |
| D<1> | 302.561 | 344.045 | 344.034 | -12.1 | 2906.60 |
| D<2> | 303.579 | 344.870 | 344.859 | -12.0 | 2899.64 |
| D<3> | 300.150 | 347.450 | 347.438 | -13.6 | 2878.11 |
| D<4> | 293.864 | 351.353 | 351.338 | -16.4 | 2846.14 |
| D<5> | refused | 354.853 | 354.843 | - | 2818.07 |

| Column | Reversals among the single-bit codes |
|---|---|
| Model | not judged: the model refuses D<5> |
| ngspice, 1 ps | 000000 to D<0> by -2.983 MHz, D<0> to D<1> by -0.539 MHz |

The 1 ps and 2 ps runs differ by at most 0.120 ps in period (0.0151 MHz at the fastest code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. A step of 0.9 MHz, the size of the reference's turn, is 7.15 ps of period at the fastest code here.

The model refuses D<5> (s1 rise: branch_drive = 32 lies outside branch_0.13_2_switch_out's characterised 0 to 16).

## Summary

Each line gives the turns that the model and ngspice find among the single-bit codes.

- The reference's sizes, conventional ring: model not judged: the model refuses 000000, D<0>, D<1>, D<2>, D<3>, D<4>, D<5>; ngspice D<0> to D<1> by -9.814 MHz; the model refuses part of the ring.
- The reference's sizes, reduced ring: model not judged: the model refuses 000000, D<0>, D<1>, D<2>, D<3>, D<4>, D<5>; ngspice D<0> to D<1> by -27.066 MHz; the model refuses part of the ring.
- The model's sizes, conventional ring: model not judged: the model refuses 000000, D<0>, D<1>, D<2>, D<3>, D<4>, D<5>; ngspice none; the model refuses part of the ring.
- The model's sizes, reduced ring: model not judged: the model refuses 000000, D<0>, D<1>, D<2>, D<3>, D<4>, D<5>; ngspice none; the model refuses part of the ring.
- The ngspice sizes, conventional ring: model not judged: the model refuses 000000, D<0>, D<1>, D<2>, D<3>, D<5>; ngspice none; the model refuses part of the ring.
- The ngspice sizes, reduced ring: model not judged: the model refuses D<5>; ngspice 000000 to D<0> by -2.983 MHz, D<0> to D<1> by -0.539 MHz; the model refuses part of the ring.

At the reference's sizes the model refuses 14 of 14 codes, and 0 of the 0 it accepts lie within 10 % of ngspice. Over the three size sets it refuses 35 of 42 codes, and of the six rings it finds ngspice's turns exactly in 0 (review row M12). A refused code names the stage and the axis past what was characterised: edges slower than the 2400 ps ramp, loads past the extra load, and P to N ratios and branch widths beyond the branch families' rows.
