# Prediction accuracy of dco_conv

`monodel verify` predicts the frequency of every code of `dco_conv` from the per-branch delay model (`models/`) and the wiring of the layout's extracted netlist. The sweep bench compares that prediction with the extracted sweep and prints the share of codes within 10 % (the specification's row `prediction`, at least 90 %). The figures below come from the sweep tables of the signoff run of `.ci/run` on a clean clone of commit c679392, whose design, layout, models and predicted tables are those of this report, and the stage delays from the `stages` bench (`benches/stages.sp`), which this report's generator runs with `signoff sim` on the layout it reads.

## Figures

The error is the predicted frequency over the simulated one, less 1.

| Corner | Codes within 10 % | Median error size (%) | 90th percentile (%) | Largest error (%) | At code | Sign of the errors |
|---|---|---|---|---|---|---|
| tt | 100.0 % of 1024 | 6.38 | 7.94 | +9.53 | (15, 63) | all positive (predicted fast) |
| ss | 100.0 % of 1024 | 5.62 | 7.23 | +8.90 | (15, 63) | 1000 of 1024 positive |
| ff | 100.0 % of 1024 | 6.24 | 7.64 | +9.02 | (15, 63) | all positive (predicted fast) |

Codes that miss the 10 % band: 0.

![Predicted against simulated frequency of every code](prediction_accuracy.png)

## Where the error grows

At tt the error moves from +3.8 to +6.3 % over the coarse codes at fine code 0, and over the fine codes from +3.8 to +1.1 % at coarse code 0 and from +6.3 to +9.5 % at coarse code 15. The table gives the error in % at the first and last fine code of every coarse code.

| Coarse code | tt, f = 0 | tt, f = 63 | ss, f = 0 | ss, f = 63 | ff, f = 0 | ff, f = 63 |
|---|---|---|---|---|---|---|
| 0 | +3.8 | +1.1 | +2.4 | -0.4 | +3.2 | +0.8 |
| 1 | +4.7 | +2.7 | +3.7 | +1.5 | +4.1 | +2.3 |
| 2 | +5.7 | +4.2 | +4.6 | +2.9 | +5.3 | +4.1 |
| 3 | +5.8 | +5.0 | +5.0 | +3.9 | +5.4 | +4.7 |
| 4 | +6.4 | +6.0 | +5.3 | +4.6 | +6.3 | +6.0 |
| 5 | +6.2 | +6.3 | +5.4 | +5.2 | +6.1 | +6.2 |
| 6 | +6.3 | +6.9 | +5.5 | +5.8 | +6.3 | +6.8 |
| 7 | +6.2 | +7.1 | +5.5 | +6.2 | +6.1 | +6.9 |
| 8 | +6.3 | +7.6 | +5.5 | +6.6 | +6.4 | +7.6 |
| 9 | +6.2 | +7.8 | +5.4 | +6.9 | +6.2 | +7.6 |
| 10 | +6.2 | +8.2 | +5.5 | +7.3 | +6.3 | +8.0 |
| 11 | +6.1 | +8.4 | +5.5 | +7.7 | +6.1 | +8.1 |
| 12 | +6.3 | +8.7 | +5.5 | +7.9 | +6.3 | +8.5 |
| 13 | +6.2 | +9.0 | +5.5 | +8.2 | +6.2 | +8.6 |
| 14 | +6.3 | +9.3 | +5.6 | +8.6 | +6.4 | +8.9 |
| 15 | +6.3 | +9.5 | +5.7 | +8.9 | +6.3 | +9.0 |

## Cause

The stages bench times every stage's rise and fall from the half-supply crossing of its input to that of its output, once round the loop. Summed over the two edges of each half of the loop, the model and ngspice compare as follows (ps). The slew column is the model's slew term within the model's figure.

| Corner | Code | Period, ngspice | Period, model | coarse stages (s1, s2), ngspice | model | slew | fine stage and gate (s3, s0), ngspice | model | slew |
|---|---|---|---|---|---|---|---|---|---|
| tt | (0, 0) | 3038 | 2927 | 2019 | 2349 | 1357 | 1019 | 579 | 312 |
| tt | (0, 63) | 2764 | 2732 | 2076 | 2364 | 1363 | 688 | 369 | 132 |
| tt | (15, 0) | 1334 | 1254 | 638 | 714 | 464 | 695 | 540 | 272 |
| tt | (15, 63) | 1184 | 1081 | 650 | 718 | 466 | 534 | 363 | 125 |
| ss | (0, 0) | 4435 | 4332 | 2954 | 3492 | 2023 | 1481 | 840 | 457 |
| ss | (0, 63) | 4029 | 4045 | 3010 | 3511 | 2030 | 1019 | 535 | 197 |
| ss | (15, 0) | 1945 | 1841 | 945 | 1057 | 682 | 1001 | 784 | 400 |
| ss | (15, 63) | 1729 | 1588 | 957 | 1062 | 684 | 772 | 526 | 186 |
| ff | (0, 0) | 2147 | 2080 | 1432 | 1673 | 982 | 715 | 408 | 216 |
| ff | (0, 63) | 1961 | 1945 | 1489 | 1683 | 986 | 472 | 262 | 92 |
| ff | (15, 0) | 945 | 890 | 449 | 508 | 334 | 497 | 382 | 189 |
| ff | (15, 63) | 838 | 769 | 458 | 511 | 335 | 380 | 258 | 87 |

At the fastest code the model's period is 69 to 141 ps short of periods of 838 to 1729 ps, and at the slowest 66 to 111 ps short of 2147 to 4435 ps, so the error in % is largest at the fastest code. The shortfall comes from the fine stage and the enable gate (s3 and s0), whose two edges are 115 to 641 ps short at every corner and code. Their fitted terms are small against ngspice's delays (the table below), and the fitted AND2's self capacitance is 0.09 fF at ff. The coarse stages are long, by 194 to 538 ps at coarse code 0, where the slew term makes 58 to 59 % of their delay, and by 52 to 113 ps at coarse code 15. The coarse stages' slew term therefore hides most of the shortfall at the slowest codes, and the error above 2 % is the fine stage's and the AND2's delay term.

## Two codes, edge by edge

The generator of this report works out the slowest code and the code of the largest error from the model's fitted figures listed below, one formula a column, so that you can check each line. ngspice's delay of each edge from the stages bench stands beside it.

Each edge's own time is 1000 x (C_self + C_load) x 0.6 V / I in ps (fF, uA), and its slew term is s x swing_in x own / (swing_in + own), where swing_in is the own time of the edge that drives it. C_load is the next stage's input and the net's extracted wiring (s0 14.9 fF, s1 22.4 fF, s2 30.4 fF, s3 23.1 fF), and on s0 the output buffer's input too.

### Code (0, 0)

At tt (tt, 27 C, 1.2 V):

| Edge | C_self (fF) | C_load (fF) | I (uA) | own (ps) | t0 (ps) | s | swing_in (ps) | slew (ps) | delay (ps) | ngspice, stages bench (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| s1 fall | 27.10 | 50.51 | 223.3 | 208.5 | 2.4 | 3.322 | 73.8 | 181.1 | 391.9 | 277.6 |
| s2 rise | 17.42 | 91.30 | 231.2 | 282.2 | 0.9 | 4.999 | 208.5 | 599.3 | 882.4 | 780.5 |
| s3 fall | 48.82 | 26.15 | 1768.9 | 25.4 | 6.2 | 4.677 | 282.2 | 109.1 | 140.7 | 318.9 |
| s0 fall | 0.00 | 44.30 | 514.1 | 51.7 | 35.0 | 3.089 | 25.4 | 52.6 | 139.3 | 222.3 |
| s1 rise | 17.42 | 50.51 | 231.2 | 176.3 | 0.9 | 4.999 | 51.7 | 199.8 | 377.1 | 463.3 |
| s2 fall | 27.10 | 91.31 | 223.3 | 318.1 | 2.4 | 3.322 | 176.3 | 376.8 | 697.3 | 497.3 |
| s3 rise | 45.91 | 26.15 | 1824.2 | 23.7 | 5.6 | 4.247 | 318.1 | 93.7 | 123.0 | 238.1 |
| s0 rise | 0.00 | 44.29 | 360.2 | 73.8 | 45.0 | 3.171 | 23.7 | 56.9 | 175.6 | 240.0 |

The eight delays add up to 2927.4 ps (341.6 MHz). The model's own sum (`ring.period_ps`) gives 2927.4 ps, the stages bench 3038.0 ps and the sweep 3037.8 ps (329.18 MHz), so the prediction is +3.8 % in frequency.

### Code (15, 63)

At tt (tt, 27 C, 1.2 V):

| Edge | C_self (fF) | C_load (fF) | I (uA) | own (ps) | t0 (ps) | s | swing_in (ps) | slew (ps) | delay (ps) | ngspice, stages bench (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| s1 fall | 17.48 | 51.07 | 851.3 | 48.3 | 5.2 | 4.322 | 74.7 | 126.8 | 180.3 | 129.6 |
| s2 rise | 12.95 | 93.03 | 956.1 | 66.5 | 4.5 | 4.426 | 48.3 | 123.8 | 194.8 | 216.2 |
| s3 fall | 36.28 | 26.15 | 4204.1 | 8.9 | 6.2 | 4.677 | 66.5 | 36.8 | 51.8 | 78.2 |
| s0 fall | 0.00 | 44.85 | 514.1 | 52.3 | 35.0 | 3.089 | 8.9 | 23.5 | 110.9 | 163.4 |
| s1 rise | 12.95 | 51.05 | 956.1 | 40.2 | 4.5 | 4.426 | 52.3 | 100.6 | 145.2 | 135.7 |
| s2 fall | 17.48 | 93.05 | 851.3 | 77.9 | 5.2 | 4.322 | 40.2 | 114.5 | 197.6 | 168.1 |
| s3 rise | 27.16 | 26.15 | 3229.8 | 9.9 | 5.6 | 4.259 | 77.9 | 37.4 | 52.9 | 85.8 |
| s0 rise | 0.00 | 44.84 | 360.2 | 74.7 | 45.0 | 3.171 | 9.9 | 27.7 | 147.4 | 206.8 |

The eight delays add up to 1080.9 ps (925.2 MHz). The model's own sum (`ring.period_ps`) gives 1080.9 ps, the stages bench 1183.9 ps and the sweep 1183.9 ps (844.65 MHz), so the prediction is +9.5 % in frequency.

Written by `python -m monodel.accuracy designs/dco_conv.toml --run /tmp/ci9/build/signoff/dco-conv` (monodel/accuracy.py), with the plot beside it.
