# Delay model: characterisation, fit and prediction of dco_conv

The per-branch delay model (README, "Delay model") is fitted to unit branches and gates characterised at
every corner point of mos_tt, mos_ss, mos_ff, mos_sf and mos_fs (-40, 27 and 125 C, 1.14, 1.2 and
1.26 V). It predicts every code of `dco_conv` within 8.7 % of the extracted sweep at tt, ss and ff. Its
stage-level fit is rougher (7 to 10 % RMS), and it puts the fine cell's rising edge up to 39 % short, so
you should treat its fine step as an estimate until the sizer issue closes that gap.

## Transitions the ring presents

The stages bench prints each ring net's transition from 20 to 80 % of its own swing, from the net's own
low to its high, because s2 turns before it reaches the rails at coarse code 0. Run:
`signoff sim signoff/dco.toml stages --corner tt,ss,ff --at c=0,15 --at f=0,63` on the extracted
dco_conv of commit 72805f5 (design and layout unchanged here), with the bench as committed beside this
report. The command's summary line stops after 30 figures, so the slews come from each run's log under
`build/signoff/dco-conv.sim.stages`. Figures in ps, rise/fall; s2's low and high in mV.

| Corner | Code | s0 | s1 | s2 | s3 | s2 low to high |
|---|---|---|---|---|---|---|
| tt | (0,0) | 151/97 | 667/353 | 1029/717 | 212/300 | 28 to 1000 |
| tt | (0,63) | 151/96 | 640/349 | 903/647 | 181/247 | 50 to 940 |
| tt | (15,0) | 177/105 | 212/122 | 328/211 | 116/153 | -32 to 1146 |
| tt | (15,63) | 175/104 | 201/120 | 334/224 | 80/87 | -28 to 1103 |
| ss | (0,0) | 205/139 | 934/564 | 1422/1096 | 327/427 | 46 to 957 |
| ss | (0,63) | 204/137 | 901/558 | 1241/986 | 281/350 | 67 to 899 |
| ss | (15,0) | 233/150 | 288/191 | 452/336 | 172/216 | -26 to 1099 |
| ss | (15,63) | 232/149 | 276/188 | 466/352 | 121/126 | -22 to 1060 |
| ff | (0,0) | 109/74 | 491/245 | 753/501 | 148/222 | 36 to 1035 |
| ff | (0,63) | 108/73 | 471/243 | 665/455 | 128/181 | 56 to 977 |
| ff | (15,0) | 129/81 | 162/85 | 241/155 | 81/116 | -31 to 1184 |
| ff | (15,63) | 127/80 | 152/83 | 245/158 | 58/64 | -26 to 1136 |

The ring presents edges from 58 ps (s3's rise at ff, (15,63)) to 1422 ps (s2's rise at ss, (0,0)). The
fine stage sits behind s2, whose edges take 155 to 1422 ps. At coarse code 0, s2 swings over 0.83 to
0.97 V of the supply, so the fine stage there never sees a full edge; the characterisation's ramps are
full swings of the supply.

## Characterisation run

`make characterise` (`monodel characterise --workers 7`) ran the 645 stages of 21 families at 45 corner
points, 1485 ngspice runs, on 7 of the 8 cores of an otherwise idle machine: 292.4 CPU-minutes and
42.7 minutes of wall time. It wrote `data/char/mos_tt.csv` to `mos_fs.csv`, 5805 rows each, committed
in 3062d16 with the code that wrote them.

| Setting | Value | Checked against |
|---|---|---|
| Maximum step | 20 ps, `reltol=1e-5 trtol=1`, KLU | the same deck at a 1 ps step and default tolerances: delays within 0.098 ps (0.073 %), 42 delays of the (0.13, 1.0) switch-at-rail branch family beside the strong reference at ss, 125 C, 1.14 V (a run of that deck at both steps on the code of 3062d16, outside `make`) |
| Half period of the input | 2 ns, 5 ns for a family with a channel of 0.45 um or longer, doubled up to twice for a deck that has not settled | the reader's settling check (output within 5 % of its rail at each window's end) |
| Cycle measured | the second | an off branch's inner node keeps charge from the first (review row M4) |

## Fit

`monodel fit`, whose output `models/mos_*.json` is committed in 3062d16, fitted each corner point in about
2 s on one core. The
error is the model's delay against the characterised delay of the same stage, driven by its twin into its
measured load. Held-back stages are never fitted: one inverter size (1.6/1.0 um) and one gate size
(1.6/0.8 um) at all three of their loads, and three pairs of branches at a load used for no fitted stage,
63 stages a point.

| Process | RMS error of fitted delays (%) | Worst fitted delay (%) | Worst held-back delay (%) | Worst held-back input capacitance (%) |
|---|---|---|---|---|
| tt | 6.9 to 8.7 | 27.2 | 21.2 (inverter_0.25, 1.6/1.0 at the heavy load) | 0.95 |
| ss | 7.0 to 9.0 | 26.0 | 22.0 (inverter_0.25, 1.6/1.0 at the heavy load) | 1.12 |
| ff | 7.1 to 8.4 | 31.1 | 19.4 (two (0.13, 2.0) branches on at the middle load) | 0.86 |
| sf | 6.8 to 8.2 | 29.0 | 19.1 (inverter_0.25, 1.6/1.0 at the heavy load) | 0.92 |
| fs | 7.6 to 9.6 | 29.7 | 23.3 (inverter_0.35, 1.6/1.0 with the slow input) | 1.00 |

Each point's figures are in `models/mos_*.json` under `errors`.

## Hand checks

| Figure | Model (tt, 27 C, 1.2 V) | Hand calculation or second simulation |
|---|---|---|
| Input capacitance per um at L = 0.13 um | 1.24 (P) and 1.72 (N) fF/um | the kit's oxide (2.24 nm, 15.4 fF/um2) over 0.13 um plus two overlaps of 20 nm gives 2.6 fF/um fully on and 0.6 fF/um off, so 1.6 fF/um over a full swing |
| Fitted current per um at L = 0.13 um | 351 (rise) and 680 (fall) uA/um | `make idsat`: 211 and 400 uA/um at full drive. The fitted currents are effective values 1.7 times the drain current, because the fit trades current against the slew term |
| One stage's delay | `tests/test_delay_model.py` | a hand calculation from its current and capacitances, written out in the test, agrees within 0.01 % |

## dco_conv's own cells

`python -m monodel.model.cells` runs the design's coarse and fine cells at a few codes in the
characterisation's chain at tt, ss and ff, and compares them with the model (run on the code and models of
commit 3062d16).

| Cell | Worst model error, tt | ss | ff |
|---|---|---|---|
| Coarse, codes 0, 1, 8 and 15 | +11.2 % (code 15, heavy load, rise) | +11.6 % | +11.4 % |
| Fine, codes 0, 32 and 63 | -39.4 % (code 63, small load, rise) | -35.8 % | -39.1 % |

The fine cell's rise is short at every code and corner (-16 to -39 %), and its fall by up to 19 %. Its branches are
as wide on the N side as on the P side (0.3/0.3 um units), and the fixed inverter is 5.2/2.6 um, a stage
whose strong N side fights a slow rise more than any characterised stage.

## Prediction of every code

The prediction command of commit 3062d16 (`python -m monodel.model.predict --run build/signoff/dco-conv`,
since replaced by `monodel verify`) predicted every code at every corner point with the wiring extracted
from the laid-out block (`models/wiring_dco_conv.json`: s0 14.9, s1 22.4, s2 30.4 and s3 23.1 fF). It was
compared with the per-code tables of the extracted sweep of `.ci/run` on a clean clone of commit 59c1adc,
whose design and layout are unchanged. Its errors are in period, so a short period is a negative error.
The errors in frequency, which the specification's row judges, are in `reports/prediction_accuracy.md`.

| Corner | Mean error (%) | Worst error (%) | Codes within 10 % | Fine range of a coarse code, model over sweep |
|---|---|---|---|---|
| tt | -5.72 | -8.68 at (15,63) | 1024 of 1024 | 0.71 to 1.16 |
| ss | -4.92 | -8.16 at (15,63) | 1024 of 1024 | 0.71 to 1.17 |
| ff | -5.47 | -8.25 at (15,63) | 1024 of 1024 | 0.73 to 1.13 |

The model's periods are short at every code, most at the fastest codes, where the fine cell's error
weighs most. Before the layout, `monodel fit` estimates the wiring at 0.95 fF a transistor terminal on
each ring net, which is within 10 % of the extraction on every net.

## Known misses

| Miss | Figure | Where it is followed |
|---|---|---|
| The fine cell's rise is up to 39 % short | the table of the design's own cells | review row M10 |
| Fitted stages reach 31 % and held-back stages 23 % error | the fit table | review row M10 |
| Slew coefficients sit at their bound of 5 for several families, and the NAND2 family at L = 0.35 um fits a negative offset (-137 ps rise, -171 ps fall) with large capacitances, so these coefficients are not physical | `models/mos_tt.json` | review row M11 |
| The fine range of a coarse code is predicted at 0.71 to 1.17 times the sweep's | the prediction table | review row M10; the sizer issue |
