# Prediction accuracy of dco_conv

`monodel verify` predicts the frequency of every code of `dco_conv` from the per-branch delay model (`models/`) and the wiring of the layout's extracted netlist. The sweep bench compares that prediction with the extracted sweep and prints the share of codes within 10 % (the specification's row `prediction`, at least 90 %). The figures below come from the sweep tables of make signoff on the working tree of commit 4ec1731 (design, layout and benches as committed), and the stage delays from the `stages` bench (`benches/stages.sp`), which this report's generator runs with `signoff sim` on the layout it reads.

## Figures

The error is the predicted frequency over the simulated one, less 1.

| Corner | Codes within 10 % | Median error size (%) | 90th percentile (%) | Largest error (%) | At code | Sign of the errors |
|---|---|---|---|---|---|---|
| tt | 100.0 % of 1024 | 2.43 | 7.38 | -9.13 | (0, 17) | 84 of 1024 positive |
| ss | 100.0 % of 1024 | 2.98 | 8.14 | -9.04 | (0, 17) | 39 of 1024 positive |
| ff | 100.0 % of 1024 | 5.19 | 8.44 | -9.58 | (0, 33) | all negative (predicted slow) |

Codes that miss the 10 % band: 0.

![Predicted against simulated frequency of every code](prediction_accuracy.png)

## Step figures

The plan's step targets ("Per-branch delay model"), the model's figure against the sweep's, at its worst code; `make accuracy` prints every coarse code's fine range and overlap and every step of the monotonic_mismatch code set.

| Figure | Target | tt | ss | ff |
|---|---|---|---|---|
| frequency of every code, worst | within 4 % | -9.13 % at (0, 17) (missed) | -9.04 % at (0, 17) (missed) | -9.58 % at (0, 33) (missed) |
| fine range of every coarse code, worst | within 5 % | -10.2 % at c = 0 (missed) | -11.2 % at c = 0 (missed) | -14.1 % at c = 0 (missed) |
| overlap of every coarse step, worst | within 2 MHz, same sign | -2.18 / +2.42 MHz at c = 1 (missed) | -1.98 / +1.82 MHz at c = 1 (missed) | -1.33 / +2.08 MHz at c = 1 (missed) |
| fine step figure, model / sweep | within 10 % | 1.350 / 1.750 MHz (-22.9 %) (missed) | 1.557 / 1.778 MHz (-12.4 %) (missed) | 1.112 / 1.009 MHz (+10.3 %) (missed) |
| steps whose sign differs | none | 0 of 1968 | 0 of 1968 | 13 of 1968 (missed) |
| monotonic_mismatch steps' decrease, worst | within 0.5 ps or 20 % | 3.86 / 9.52 ps at (0,1)-(0,2) (missed) | 7.13 / 13.92 ps at (0,1)-(0,2) (missed) | -0.35 / 2.57 ps at (8,31)-(8,32) (missed) |

## Where the error grows

At tt the error moves from -7.9 to +0.2 % over the coarse codes at fine code 0, and over the fine codes from -7.9 to -8.1 % at coarse code 0 and from +0.2 to +1.3 % at coarse code 15. The table gives the error in % at the first and last fine code of every coarse code.

| Coarse code | tt, f = 0 | tt, f = 63 | ss, f = 0 | ss, f = 63 | ff, f = 0 | ff, f = 63 |
|---|---|---|---|---|---|---|
| 0 | -7.9 | -8.1 | -8.0 | -8.3 | -8.7 | -9.2 |
| 1 | -6.9 | -6.7 | -7.7 | -7.6 | -8.1 | -8.2 |
| 2 | -5.6 | -5.1 | -6.3 | -6.1 | -7.6 | -7.5 |
| 3 | -5.1 | -4.4 | -6.1 | -5.8 | -7.0 | -6.7 |
| 4 | -3.7 | -3.0 | -4.3 | -3.7 | -6.7 | -6.4 |
| 5 | -3.5 | -2.6 | -4.2 | -3.6 | -6.2 | -5.8 |
| 6 | -2.7 | -1.8 | -3.4 | -2.7 | -5.7 | -5.2 |
| 7 | -2.6 | -1.6 | -3.4 | -2.7 | -5.2 | -4.7 |
| 8 | -1.7 | -0.7 | -2.2 | -1.3 | -4.9 | -4.4 |
| 9 | -1.6 | -0.5 | -2.2 | -1.4 | -4.4 | -3.9 |
| 10 | -1.1 | -0.0 | -1.6 | -0.8 | -3.9 | -3.4 |
| 11 | -1.0 | +0.1 | -1.7 | -0.8 | -3.5 | -3.0 |
| 12 | -0.4 | +0.7 | -0.7 | +0.2 | -3.2 | -2.7 |
| 13 | -0.3 | +0.8 | -0.8 | +0.2 | -2.7 | -2.3 |
| 14 | +0.1 | +1.2 | -0.3 | +0.6 | -2.3 | -1.8 |
| 15 | +0.2 | +1.3 | -0.3 | +0.6 | -1.9 | -1.5 |

## Stage edges at eight codes

Each cell gives ngspice's delay from the stages bench and the model's, in ps, from the half-supply crossing of the stage's input to that of its output; a star marks an edge outside 10 % and 10 ps. The codes are the four corners of the range and the first, middle and last fine codes of the coarse code nearest 500 MHz in the sweep.

| Corner | Code | s1 fall | s2 rise | s3 fall | s0 fall | s1 rise | s2 fall | s3 rise | s0 rise | Period |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | (0, 0) | 278 / 304 | 780 / 961 * | 319 / 293 | 222 / 175 * | 463 / 555 * | 497 / 612 * | 238 / 186 * | 240 / 214 * | 3038 / 3300 |
| tt | (0, 63) | 271 / 303 * | 883 / 974 * | 64 / 85 * | 211 / 156 * | 453 / 554 * | 467 / 617 * | 182 / 121 * | 232 / 200 * | 2763 / 3009 |
| tt | (15, 0) | 132 / 153 * | 199 / 207 | 164 / 169 | 186 / 144 * | 139 / 137 | 169 / 214 * | 128 / 114 * | 218 / 194 * | 1334 / 1331 |
| tt | (15, 63) | 130 / 152 * | 216 / 210 | 78 / 71 | 163 / 126 * | 136 / 136 | 168 / 216 * | 86 / 74 * | 207 / 184 * | 1184 / 1169 |
| tt | (4, 0) | 201 / 232 * | 466 / 496 | 240 / 241 | 202 / 161 * | 282 / 297 | 325 / 421 * | 183 / 155 * | 227 / 205 | 2126 / 2209 |
| tt | (4, 31) | 198 / 232 * | 487 / 500 | 148 / 159 | 190 / 152 * | 277 / 297 | 316 / 423 * | 148 / 111 * | 220 / 197 * | 1983 / 2071 |
| tt | (4, 32) | 198 / 232 * | 491 / 500 | 138 / 153 * | 189 / 152 * | 276 / 297 | 313 / 423 * | 150 / 114 * | 221 / 197 * | 1977 / 2068 |
| tt | (4, 63) | 196 / 232 * | 509 / 503 | 93 / 83 * | 186 / 143 * | 275 / 296 | 310 / 425 * | 130 / 100 * | 216 / 192 * | 1915 / 1974 |
| ss | (0, 0) | 439 / 472 | 1104 / 1369 * | 446 / 420 | 321 / 252 * | 634 / 770 * | 776 / 941 * | 368 / 293 * | 346 / 304 * | 4434 / 4822 |
| ss | (0, 63) | 430 / 470 | 1230 / 1391 * | 102 / 107 | 304 / 229 * | 619 / 768 * | 728 / 952 * | 279 / 195 * | 334 / 282 * | 4028 / 4394 |
| ss | (15, 0) | 197 / 230 * | 289 / 303 | 230 / 243 | 268 / 206 * | 197 / 198 | 261 / 324 * | 194 / 175 | 310 / 272 * | 1945 / 1952 |
| ss | (15, 63) | 195 / 230 * | 311 / 308 | 112 / 100 * | 235 / 182 * | 192 / 198 | 259 / 327 * | 131 / 116 * | 294 / 258 * | 1729 / 1718 |
| ss | (12, 0) | 215 / 249 * | 348 / 362 | 249 / 262 | 272 / 210 * | 226 / 230 | 299 / 371 * | 208 / 186 * | 312 / 274 * | 2129 / 2145 |
| ss | (12, 31) | 213 / 249 * | 361 / 364 | 163 / 178 | 250 / 198 * | 223 / 230 | 297 / 373 * | 166 / 140 * | 302 / 265 * | 1976 / 1997 |
| ss | (12, 32) | 213 / 249 * | 363 / 364 | 156 / 173 * | 249 / 198 * | 222 / 230 | 296 / 373 * | 168 / 141 * | 303 / 265 * | 1970 / 1994 |
| ss | (12, 63) | 211 / 249 * | 373 / 367 | 118 / 103 * | 240 / 187 * | 221 / 229 | 295 / 375 * | 142 / 124 * | 295 / 259 * | 1896 / 1893 |
| ff | (0, 0) | 188 / 209 * | 559 / 698 * | 231 / 210 | 155 / 126 * | 347 / 411 * | 336 / 425 * | 159 / 120 * | 170 / 154 | 2146 / 2352 |
| ff | (0, 63) | 184 / 209 * | 649 / 707 | 33 / 55 * | 148 / 110 * | 339 / 410 * | 316 / 429 * | 127 / 96 * | 166 / 144 * | 1960 / 2160 |
| ff | (15, 0) | 90 / 109 * | 141 / 153 | 120 / 121 | 133 / 105 * | 102 / 105 | 115 / 157 * | 88 / 76 * | 156 / 140 * | 946 / 964 |
| ff | (15, 63) | 88 / 109 * | 155 / 155 | 56 / 47 | 117 / 91 * | 99 / 104 | 115 / 158 * | 59 / 55 | 149 / 134 * | 839 / 851 |
| ff | (0, 31) | 185 / 209 * | 596 / 703 * | 121 / 114 | 150 / 116 * | 341 / 410 * | 323 / 427 * | 136 / 101 * | 167 / 148 * | 2019 / 2228 |
| ff | (0, 32) | 185 / 209 * | 605 / 703 * | 107 / 112 | 150 / 116 * | 341 / 410 * | 320 / 427 * | 140 / 102 * | 167 / 148 * | 2014 / 2228 |

Edges within 10 % or 10 ps: 51 of 176; the largest miss is s2 rise at ss (0, 0), 1104 ps in ngspice and 1369 ps in the model. Stages whose two edges together lie within 5 %: 5 of 88; missed: s1 at tt (0, 0) (+15.9 %), s2 at tt (0, 0) (+23.2 %), s3 at tt (0, 0) (-14.1 %), s0 at tt (0, 0) (-15.8 %), s1 at tt (0, 63) (+18.4 %), s2 at tt (0, 63) (+17.8 %), s3 at tt (0, 63) (-16.5 %), s0 at tt (0, 63) (-19.8 %), s1 at tt (15, 0) (+6.9 %), s2 at tt (15, 0) (+14.6 %), s0 at tt (15, 0) (-16.5 %), s1 at tt (15, 63) (+8.7 %) and more.

## Output transitions

Each net's transition from 20 to 80 %, ngspice's over the net's own swing (the bench) and the model's over the supply, in ps. Where a net turns before it reaches the rails (s2 at coarse code 0), the two differ by more than the model's error.

| Corner | Code | s0 rise | s0 fall | s1 rise | s1 fall | s2 rise | s2 fall | s3 rise | s3 fall |
|---|---|---|---|---|---|---|---|---|---|
| tt | (0, 0) | 151 / 210 | 97 / 133 | 667 / 705 | 353 / 401 | 1029 / 1212 | 717 / 717 | 213 / 202 | 300 / 268 |
| tt | (0, 63) | 150 / 208 | 96 / 131 | 640 / 704 | 349 / 401 | 903 / 1229 | 647 / 726 | 181 / 143 | 247 / 192 |
| tt | (15, 0) | 177 / 210 | 105 / 130 | 212 / 240 | 122 / 152 | 328 / 388 | 211 / 233 | 116 / 116 | 153 / 145 |
| tt | (15, 63) | 175 / 209 | 104 / 128 | 201 / 240 | 120 / 151 | 334 / 394 | 224 / 237 | 81 / 81 | 87 / 86 |
| ss | (0, 0) | 205 / 289 | 139 / 187 | 934 / 958 | 564 / 655 | 1422 / 1664 | 1096 / 1141 | 327 / 305 | 427 / 380 |
| ss | (0, 63) | 204 / 287 | 137 / 184 | 901 / 957 | 558 / 654 | 1241 / 1693 | 986 / 1160 | 281 / 215 | 350 / 292 |
| ss | (15, 0) | 233 / 288 | 150 / 183 | 288 / 331 | 191 / 240 | 452 / 535 | 336 / 370 | 172 / 169 | 216 / 206 |
| ss | (15, 63) | 232 / 287 | 149 / 180 | 276 / 331 | 188 / 240 | 466 / 545 | 352 / 377 | 121 / 117 | 126 / 130 |
| ff | (0, 0) | 109 / 152 | 74 / 104 | 491 / 533 | 245 / 281 | 753 / 908 | 501 / 513 | 148 / 144 | 222 / 202 |
| ff | (0, 63) | 108 / 151 | 73 / 102 | 471 / 533 | 243 / 281 | 664 / 921 | 455 / 519 | 128 / 103 | 182 / 135 |
| ff | (15, 0) | 129 / 152 | 81 / 102 | 162 / 183 | 85 / 107 | 240 / 293 | 155 / 168 | 81 / 83 | 116 / 111 |
| ff | (15, 63) | 127 / 151 | 80 / 101 | 152 / 183 | 83 / 107 | 245 / 298 | 158 / 170 | 57 / 59 | 64 / 62 |

## Two codes, edge by edge

The generator of this report works out the slowest code and one code near 500 MHz from the model's fitted figures listed below, one formula a column, so that you can check each line. ngspice's delay and slew of each edge from the stages bench stand beside it.

Each edge's own time is 1000 x (C_self + C_load) x 0.6 V / I in ps (fF, uA), and its delay is t0 + sqrt(own^2 + b own tin) + (k + m ln r) tin, where tin is the output transition of the edge that drives it, solved round the loop, and r the opposing current over the driving one. C_load is the next stage's input and the net's extracted wiring (s0 14.9 fF, s1 22.4 fF, s2 30.4 fF, s3 23.1 fF), and on s0 the output buffer's input too.

### Code (0, 0)

At tt (tt, 27 C, 1.2 V):

| Edge | C_self (fF) | C_load (fF) | I (uA) | own (ps) | tin (ps) | t0 (ps) | b | k + m ln r | delay (ps) | tout (ps) | ngspice delay (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| s1 fall | 15.86 | 50.58 | 310.5 | 128.4 | 209.9 | 26.9 | 2.785 | -0.1219 | 303.9 | 401.4 | 277.5 | 352.9 |
| s2 rise | 13.49 | 91.34 | 81.6 | 770.6 | 401.4 | 30.1 | 0.562 | +0.1368 | 961.3 | 1211.7 | 779.8 | 1029.2 |
| s3 fall | 46.25 | 26.15 | 1413.2 | 30.7 | 1211.7 | 6.1 | 2.059 | +0.0069 | 293.1 | 267.9 | 319.1 | 300.1 |
| s0 fall | 2.16 | 44.36 | 467.5 | 59.7 | 267.9 | 32.6 | 0.813 | +0.0510 | 175.0 | 133.1 | 222.3 | 97.1 |
| s1 rise | 13.49 | 50.55 | 81.6 | 470.8 | 133.1 | 30.1 | 0.562 | +0.1368 | 555.2 | 704.8 | 463.4 | 667.0 |
| s2 fall | 15.86 | 91.40 | 310.5 | 207.3 | 704.8 | 26.9 | 2.785 | -0.1219 | 611.7 | 717.2 | 496.9 | 717.3 |
| s3 rise | 34.83 | 26.15 | 1056.5 | 34.6 | 717.2 | 5.1 | 1.401 | -0.0126 | 185.8 | 202.5 | 238.3 | 212.6 |
| s0 rise | 2.16 | 44.34 | 226.2 | 123.3 | 202.5 | 35.9 | 0.539 | +0.0442 | 214.2 | 209.9 | 240.2 | 151.1 |

The eight delays add up to 3300.2 ps (303.0 MHz). The stages bench gives 3037.5 ps and the sweep 3038.0 ps (329.17 MHz), so the prediction is -7.9 % in frequency.

### Code (4, 0)

At tt (tt, 27 C, 1.2 V):

| Edge | C_self (fF) | C_load (fF) | I (uA) | own (ps) | tin (ps) | t0 (ps) | b | k + m ln r | delay (ps) | tout (ps) | ngspice delay (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| s1 fall | 13.67 | 50.71 | 555.5 | 69.5 | 209.5 | 17.5 | 3.559 | -0.1119 | 232.2 | 274.4 | 201.1 | 219.8 |
| s2 rise | 12.37 | 91.34 | 159.3 | 390.7 | 274.4 | 16.3 | 0.449 | +0.1170 | 496.5 | 814.8 | 466.0 | 694.7 |
| s3 fall | 46.25 | 26.15 | 1413.2 | 30.7 | 814.8 | 6.1 | 2.059 | +0.0069 | 240.9 | 211.8 | 240.4 | 217.7 |
| s0 fall | 2.16 | 44.49 | 467.5 | 59.9 | 211.8 | 32.6 | 0.813 | +0.0510 | 161.3 | 131.6 | 201.9 | 99.2 |
| s1 rise | 12.37 | 50.69 | 159.3 | 237.6 | 131.6 | 16.3 | 0.449 | +0.1170 | 297.2 | 487.7 | 282.1 | 413.3 |
| s2 fall | 13.67 | 91.40 | 555.5 | 113.5 | 487.7 | 17.5 | 3.559 | -0.1119 | 421.0 | 476.4 | 324.7 | 478.6 |
| s3 rise | 34.83 | 26.15 | 1056.5 | 34.6 | 476.4 | 5.1 | 1.401 | -0.0126 | 155.0 | 162.3 | 183.0 | 157.5 |
| s0 rise | 2.16 | 44.48 | 226.2 | 123.7 | 162.3 | 35.9 | 0.539 | +0.0442 | 204.8 | 209.5 | 226.9 | 157.7 |

The eight delays add up to 2208.8 ps (452.7 MHz). The stages bench gives 2126.3 ps and the sweep 2126.2 ps (470.32 MHz), so the prediction is -3.7 % in frequency.

Written by `python -m monodel.accuracy designs/dco_conv.toml --run build/signoff/dco-conv` (monodel/accuracy.py), with the plot beside it.
