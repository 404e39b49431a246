# Prediction accuracy of dco_conv

`monodel verify` predicts the frequency of every code of `dco_conv` from the per-branch delay model (`models/`) and the wiring of the layout's extracted netlist. The sweep bench compares that prediction with the extracted sweep and prints the share of codes within 10 % (the specification's row `prediction`, at least 90 %). The figures below come from the sweep tables of the signoff run of .ci/run on a clean clone of commit 925a1cd, and the stage delays from the `stages` bench (`benches/stages.sp`), which this report's generator runs with `signoff sim` on the layout it reads.

## Figures

The error is the predicted frequency over the simulated one, less 1.

| Corner | Codes within 10 % | Median error size (%) | 90th percentile (%) | Largest error (%) | At code | Sign of the errors |
|---|---|---|---|---|---|---|
| tt | 100.0 % of 1024 | 6.25 | 8.04 | +9.76 | (15, 63) | all positive (predicted fast) |
| ss | 100.0 % of 1024 | 5.59 | 7.40 | +9.16 | (15, 63) | 992 of 1024 positive |
| ff | 100.0 % of 1024 | 6.12 | 7.86 | +9.35 | (15, 63) | all positive (predicted fast) |

Codes that miss the 10 % band: 0.

![Predicted against simulated frequency of every code](prediction_accuracy.png)

## Where the error grows

At tt the error moves from +3.1 to +6.1 % over the coarse codes at fine code 0, and over the fine codes from +3.1 to +0.8 % at coarse code 0 and from +6.1 to +9.8 % at coarse code 15. The table gives the error in % at the first and last fine code of every coarse code.

| Coarse code | tt, f = 0 | tt, f = 63 | ss, f = 0 | ss, f = 63 | ff, f = 0 | ff, f = 63 |
|---|---|---|---|---|---|---|
| 0 | +3.1 | +0.8 | +2.0 | -0.6 | +2.5 | +0.5 |
| 1 | +4.2 | +2.5 | +3.4 | +1.3 | +3.6 | +2.2 |
| 2 | +5.2 | +4.1 | +4.3 | +2.8 | +4.9 | +4.1 |
| 3 | +5.4 | +4.9 | +4.7 | +3.8 | +5.0 | +4.8 |
| 4 | +5.9 | +5.9 | +5.0 | +4.6 | +5.9 | +6.2 |
| 5 | +5.8 | +6.3 | +5.1 | +5.2 | +5.7 | +6.4 |
| 6 | +6.0 | +6.9 | +5.3 | +5.8 | +6.0 | +7.1 |
| 7 | +5.8 | +7.2 | +5.3 | +6.3 | +5.7 | +7.2 |
| 8 | +6.0 | +7.7 | +5.3 | +6.7 | +6.1 | +7.8 |
| 9 | +5.9 | +7.9 | +5.3 | +7.1 | +5.8 | +7.9 |
| 10 | +5.9 | +8.3 | +5.3 | +7.5 | +6.0 | +8.3 |
| 11 | +5.9 | +8.6 | +5.3 | +7.8 | +5.8 | +8.4 |
| 12 | +6.0 | +8.9 | +5.3 | +8.1 | +6.0 | +8.8 |
| 13 | +6.0 | +9.2 | +5.4 | +8.4 | +5.9 | +8.9 |
| 14 | +6.1 | +9.5 | +5.5 | +8.8 | +6.0 | +9.2 |
| 15 | +6.1 | +9.8 | +5.6 | +9.2 | +6.0 | +9.4 |

## Cause

The stages bench times every stage's rise and fall from the half-supply crossing of its input to that of its output, once round the loop. Summed over the two edges of each half of the loop, the model and ngspice compare as follows (ps). The slew column is the model's slew term within the model's figure.

| Corner | Code | Period, ngspice | Period, model | coarse stages (s1, s2), ngspice | model | slew | fine stage and gate (s3, s0), ngspice | model | slew |
|---|---|---|---|---|---|---|---|---|---|
| tt | (0, 0) | 3037 | 2947 | 2018 | 2354 | 1365 | 1020 | 594 | 334 |
| tt | (0, 63) | 2763 | 2743 | 2074 | 2368 | 1371 | 689 | 375 | 146 |
| tt | (15, 0) | 1334 | 1257 | 638 | 708 | 473 | 696 | 549 | 288 |
| tt | (15, 63) | 1184 | 1079 | 649 | 711 | 474 | 535 | 367 | 137 |
| ss | (0, 0) | 4434 | 4346 | 2953 | 3486 | 2035 | 1481 | 860 | 488 |
| ss | (0, 63) | 4028 | 4055 | 3008 | 3513 | 2046 | 1020 | 542 | 215 |
| ss | (15, 0) | 1945 | 1842 | 944 | 1046 | 697 | 1001 | 796 | 422 |
| ss | (15, 63) | 1729 | 1584 | 957 | 1053 | 700 | 772 | 531 | 201 |
| ff | (0, 0) | 2146 | 2095 | 1430 | 1676 | 983 | 715 | 419 | 233 |
| ff | (0, 63) | 1960 | 1952 | 1487 | 1686 | 987 | 473 | 265 | 101 |
| ff | (15, 0) | 945 | 892 | 448 | 504 | 339 | 497 | 388 | 201 |
| ff | (15, 63) | 838 | 767 | 458 | 506 | 340 | 380 | 260 | 95 |

At the fastest code the model's period is 71 to 145 ps short of periods of 838 to 1729 ps, and at the slowest 51 to 90 ps short of 2146 to 4434 ps, so the error in % is largest at the fastest code. The shortfall comes from the fine stage and the enable gate (s3 and s0), whose two edges are 109 to 621 ps short at every corner and code. Their fitted terms are small against ngspice's delays (the table below), and the fitted AND2's self capacitance is 1.61 fF at ff. The coarse stages are long, by 199 to 533 ps at coarse code 0, where the slew term makes 58 to 59 % of their delay, and by 48 to 102 ps at coarse code 15. The coarse stages' slew term therefore hides most of the shortfall at the slowest codes, and the error above 2 % is the fine stage's and the AND2's delay term.

## Two codes, edge by edge

The generator of this report works out the slowest code and the code of the largest error from the model's fitted figures listed below, one formula a column, so that you can check each line. ngspice's delay of each edge from the stages bench stands beside it.

Each edge's own time is 1000 x (C_self + C_load) x 0.6 V / I in ps (fF, uA), and its slew term is s x swing_in x own / (swing_in + own), where swing_in is the own time of the edge that drives it. C_load is the next stage's input and the net's extracted wiring (s0 14.9 fF, s1 22.4 fF, s2 30.4 fF, s3 23.1 fF), and on s0 the output buffer's input too.

### Code (0, 0)

At tt (tt, 27 C, 1.2 V):

| Edge | C_self (fF) | C_load (fF) | I (uA) | own (ps) | t0 (ps) | s | swing_in (ps) | slew (ps) | delay (ps) | ngspice, stages bench (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| s1 fall | 27.20 | 50.56 | 227.5 | 205.1 | 2.6 | 3.448 | 75.6 | 190.5 | 398.2 | 277.5 |
| s2 rise | 17.10 | 91.35 | 233.5 | 278.7 | 6.3 | 4.997 | 205.1 | 590.5 | 875.4 | 779.8 |
| s3 fall | 49.81 | 26.15 | 1861.6 | 24.5 | 4.5 | 5.000 | 278.7 | 112.5 | 141.5 | 319.1 |
| s0 fall | 1.20 | 44.35 | 529.3 | 51.6 | 30.7 | 3.274 | 24.5 | 54.4 | 136.7 | 222.2 |
| s1 rise | 17.10 | 50.56 | 233.5 | 173.9 | 6.3 | 4.997 | 51.6 | 198.9 | 379.1 | 463.5 |
| s2 fall | 27.20 | 91.39 | 227.5 | 312.8 | 2.6 | 3.448 | 173.9 | 385.4 | 700.9 | 496.8 |
| s3 rise | 57.40 | 26.15 | 1973.0 | 25.4 | 4.3 | 4.597 | 312.8 | 108.0 | 137.7 | 238.3 |
| s0 rise | 0.21 | 44.35 | 353.7 | 75.6 | 42.6 | 3.125 | 25.4 | 59.4 | 177.6 | 240.0 |

The eight delays add up to 2947.1 ps (339.3 MHz). The model's own sum (`ring.period_ps`) gives 2947.1 ps, the stages bench 3037.1 ps and the sweep 3038.0 ps (329.17 MHz), so the prediction is +3.1 % in frequency.

### Code (15, 63)

At tt (tt, 27 C, 1.2 V):

| Edge | C_self (fF) | C_load (fF) | I (uA) | own (ps) | t0 (ps) | s | swing_in (ps) | slew (ps) | delay (ps) | ngspice, stages bench (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| s1 fall | 17.85 | 51.09 | 909.0 | 45.5 | 4.0 | 4.612 | 76.5 | 131.6 | 181.1 | 129.6 |
| s2 rise | 13.24 | 93.03 | 1012.9 | 62.9 | 4.7 | 4.683 | 45.5 | 123.7 | 191.4 | 215.9 |
| s3 fall | 32.89 | 26.15 | 4504.5 | 7.9 | 4.5 | 5.000 | 62.9 | 35.0 | 47.3 | 78.4 |
| s0 fall | 1.20 | 44.87 | 529.3 | 52.2 | 30.7 | 3.274 | 7.9 | 22.4 | 105.3 | 163.4 |
| s1 rise | 13.24 | 51.08 | 1012.9 | 38.1 | 4.7 | 4.683 | 52.2 | 103.2 | 146.0 | 135.8 |
| s2 fall | 17.85 | 93.13 | 909.0 | 73.3 | 4.0 | 4.612 | 38.1 | 115.6 | 192.9 | 167.8 |
| s3 rise | 42.78 | 26.15 | 3484.1 | 11.9 | 4.3 | 4.629 | 73.3 | 47.3 | 63.4 | 86.0 |
| s0 rise | 0.21 | 44.86 | 353.7 | 76.5 | 42.6 | 3.125 | 11.9 | 32.1 | 151.2 | 206.9 |

The eight delays add up to 1078.6 ps (927.1 MHz). The model's own sum (`ring.period_ps`) gives 1078.6 ps, the stages bench 1183.7 ps and the sweep 1183.8 ps (844.73 MHz), so the prediction is +9.8 % in frequency.

Written by `python -m monodel.accuracy designs/dco_conv.toml --run build/signoff/dco-conv` (monodel/accuracy.py), with the plot beside it.
