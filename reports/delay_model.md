# Delay model: characterisation, fit and prediction of dco_conv

The per-branch delay model (README, "Delay model") is fitted to unit branches and gates characterised at
51 corner points: mos_tt, mos_ss, mos_ff, mos_sf and mos_fs at -40, 27 and 125 C and 1.14, 1.2 and 1.26 V,
and the specification's three corners at 0 and 60 C. Each family is also driven by ramps that span the
ring's edges (58 to 1422 ps), and each row records its input and output transitions; this form of the
model reads only the twin-driven rows. Its stage-level fit is rough (8.6 to 12.2 % RMS), and it puts the
fine cell's edges up to 27.5 % short, so you should treat its steps as estimates until the model's
repair (`model:transitions`) closes that gap.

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

`monodel characterise --workers 8 --run build/char` (`make characterise` with eight workers) ran the 1364
stages of 21 families at 51 corner points, 12546 ngspice runs of at most six stages each, one thread a run
and one folder a worker, on the 8 cores of a machine that ran nothing else but unit tests of a few
CPU-seconds: 531.3 CPU-minutes and 66.7 minutes of wall time, against a budget of 600. ngspice's own analysis time adds up to 478.5 minutes; the rest is
starting ngspice and loading the models. It wrote `data/char/mos_tt.csv` to `mos_fs.csv` (15004 rows for
tt, ss and ff, 12276 for sf and fs), committed with the code that wrote them. A second run of the same
command relabelled the held-back rows from the kept results in 0.0 CPU-minutes.

| Share of the analysis time | CPU-minutes |
|---|---|
| branches beside the weak reference, twin-driven | 144.6 |
| branches beside the strong reference, twin-driven | 135.8 |
| branches, ramp-driven | 114.3 |
| inverters and gates, twin-driven | 57.1 |
| inverters and gates, ramp-driven | 26.7 |

| Points | Temperatures (C) | Supplies (V) |
|---|---|---|
| mos_tt, mos_ss, mos_ff, mos_sf, mos_fs | -40, 27, 125 | 1.14, 1.2, 1.26 |
| mos_tt | 0, 60 | 1.2 |
| mos_ss | 0, 60 | 1.14 |
| mos_ff | 0, 60 | 1.26 |

| Setting | Value | Checked against |
|---|---|---|
| Maximum step | 20 ps, `reltol=1e-5 trtol=1`, KLU | the same deck at a 1 ps step and default tolerances: delays within 0.098 ps (0.073 %), 42 delays of the (0.13, 1.0) switch-at-rail branch family beside the strong reference at ss, 125 C, 1.14 V (a run of that deck at both steps on the code of 3062d16, outside `make`) |
| Half period of the input | 2 ns, 5 ns for a deck with a channel of 0.45 um or longer, 8 ns for one with a 40 um part, plus the ramp's 0 to 100 % time; doubled up to twice for a deck that has not settled (109 of 12546 decks ran once doubled, none twice) | the reader's settling check (output within 5 % of its rail at each window's end), and an edge that never came counts as unsettled |
| Cycle measured | the second | an off branch's inner node keeps charge from the first (review row M4) |
| Stages a deck | at most six | 31 strong stages took 26.5 CPU-seconds in one deck, 14.9 in decks of eight and 13.1 in decks of four (tt 27 C, one at a time) |
| Transitions | 20 to 80 % of the supply, each timed in the half period of its own edge | the next stage's edge can kick a net back across 80 % (review row R3) |

## Ramp rows

Each family holds rows driven by an ideal ramp in place of the twin, at 50, 150, 400, 900 and 1500 ps
from 20 to 80 % (0 to 100 % over 0.6), with the ramp in the twin's sense, so that the windows and figures
mean the same. The ramps span the ring's 58 to 1422 ps above. The sizes and loads are chosen to span
what the ring presents:

| Family | Ramp-driven stages |
|---|---|
| inverters, each length | 0.6/0.3 and 5/2.5 um at the small load; 1.2/0.6 and 10/5 um at the heavy load |
| branches, each length pair and stack order | each reference alone at the heavy load; beside it its widest branch (19.2/19.2 um strong, 9.6/4.8 um weak) on at the heavy load and off at the small load; at (0.35, 0.35) also 40/40 and 80/80 um so |
| NAND2 and AND2, each length | 0.6/0.45 um at the small load; 2.4/1.8 and 4.8/3.6 um at the heavy load |

A reference alone at the small load is an inverter family's own ramp row (1.2/0.6 at L = 0.13 um, 0.6/0.3
at L = 0.45 um). The fine stage behind s2 is a 5.2/2.6 um inverter beside 0.3/0.3 um units: the 5/2.5 and
10/5 um inverters and the strong reference with 19.2/19.2 um on span it. The fit of this form reads only
the twin-driven rows; the model's next repair reads the ramp rows.

| Declared range | Values | Held by the reader |
|---|---|---|
| width | 0.3 to 80 um | every part's P and N width |
| length | 0.13 to 2 um | every part's length and switch length |
| input transition | 5 to 4800 ps | both input edges; ramp rows lie at 50 to 1500 ps, twin-driven rows reach 4.2 ns behind a weak stage with a 9.6/4.8 um branch off |
| load | small, large, heavy | the load column |

## Fit

`make fit` (`monodel fit` with the extracted wiring), on the tables above, fitted every corner point, the
51 of them in 47 s on 8 cores; `models/mos_*.json` is committed with the tables. The error is the model's
delay against the characterised delay of the same stage, driven by its twin into its measured load.
Held-back stages are never fitted: one inverter size (1.6/1.0 um) and one gate size (1.6/0.8 um) at all
three of their loads, three pairs of branches at a load used for no fitted stage, and Table 1's 40 and
80 um branches, whose fall leads the input's crossing (down to -325 ps), 75 stages a point.

| Process | RMS error of fitted delays (%) | Worst fitted delay (%) | Worst held-back delay, without Table 1's widths (%) | Worst held-back input capacitance (%) |
|---|---|---|---|---|
| tt | 9.2 to 10.3 | 74.9 | 21.3 (inverter_0.25, 1.6/1.0 at the heavy load) | 4.38 |
| ss | 8.8 to 10.2 | 62.2 | 22.1 (inverter_0.25, 1.6/1.0 at the heavy load) | 4.10 |
| ff | 9.7 to 10.4 | 88.8 | 21.6 (two (0.13, 2.0) branches on at the middle load) | 4.93 |
| sf | 8.6 to 9.4 | 55.6 | 19.5 (a (0.13, 2.0) pair, one on, one off) | 4.23 |
| fs | 11.6 to 12.2 | 118.4 | 22.5 (inverter_0.35, 1.6/1.0 with the slow input) | 4.58 |

The fit is rougher than on the narrower tables before (6.8 to 9.6 % RMS, worst fitted 31 %): the worst
fitted stages are small on-branches beside a strong reference at the small load, whose fall the model
puts 60 to 70 % short, and the 19.2/19.2 um branches. Each point's figures are in `models/mos_*.json`
under `errors`; its `worst_held_back` names one of Table 1's rows, whose relative error has no meaning
where the delay is near zero or below it. The prediction of dco_conv moves by -0.67 to +0.31 % in
frequency against the models of commit 72805f5 (`make verify` on both), largest at (15,63).

## Hand checks

| Figure | Model (tt, 27 C, 1.2 V) | Hand calculation or second simulation |
|---|---|---|
| Input capacitance per um at L = 0.13 um | 1.24 (P) and 1.72 (N) fF/um | the kit's oxide (2.24 nm, 15.4 fF/um2) over 0.13 um plus two overlaps of 20 nm gives 2.6 fF/um fully on and 0.6 fF/um off, so 1.6 fF/um over a full swing |
| Fitted current per um at L = 0.13 um | 351 (rise) and 680 (fall) uA/um | `make idsat`: 211 and 400 uA/um at full drive. The fitted currents are effective values 1.7 times the drain current, because the fit trades current against the slew term |
| One stage's delay | `tests/test_delay_model.py` | a hand calculation from its current and capacitances, written out in the test, agrees within 0.01 % |
| A ramp deck's input transition | 400.00 ps rise and fall (1.2/0.6 um inverter, tt 27 C 1.2 V) | the set ramp, 400 ps; `tests/test_char.py` holds it within 2 % |
| An output transition from 20 to 80 % | 96.6 ps fall and 97.7 ps rise (1.2/0.6 um inverter at the heavy load, 50 ps ramp, tt 27 C 1.2 V) | C dV / I: the measured load's charge over the supply plus 1 fF/um of the stage's own drains, times 0.72 V, over `make idsat`'s current at half drain voltage (352 uA/um N, 173 uA/um P), gives 75.0 and 76.3 ps; the ratio of 1.29 is the current's fall below its half-drain value near the end of the swing. `tests/test_char.py` holds the ratio within 0.7 to 1.4 |

## dco_conv's own cells

`python -m monodel.model.cells` runs the design's coarse and fine cells at a few codes in the
characterisation's chain at tt, ss and ff, and compares them with the model (run on the models fitted
above; 1.5 CPU-minutes).

| Cell | Worst model error, tt | ss | ff |
|---|---|---|---|
| Coarse, codes 0, 1, 8 and 15 | +10.7 % (code 15, heavy load, rise) | +10.9 % | +10.8 % |
| Fine, codes 0, 32 and 63 | -26.9 % (code 63, small load, fall) | -27.5 % | -27.5 % |

The fine cell's rise is short at every code and corner (-7.9 to -24.5 %), and its fall by 1.5 to 27.5 %.
On the models of commit 3062d16, fitted without the 10/5 um inverters and the 19.2/19.2 um branches, its
rise was up to 39.4 % short. Its branches are as wide on the N side as on the P side (0.3/0.3 um units),
and the fixed inverter is 5.2/2.6 um, a stage whose strong N side fights a slow rise.

## Prediction of every code

These figures are of the models of commit 3062d16. On the models fitted above, the sweep of `.ci/run` on
a clean clone of commit 925a1cd puts every code within 10 % in frequency at tt, ss and ff, the largest
errors +9.76, +9.16 and +9.35 % at (15,63) (`reports/prediction_accuracy.md`).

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
| The fine cell's edges are up to 27.5 % short | the table of the design's own cells | review row M10 |
| Fitted stages reach 118 % and held-back stages 22.5 % error, Table 1's widths aside | the fit table | review row M10; `model:transitions` |
| Slew coefficients sit at their bound of 5 for several families (22 family edges at tt 27 C), and the NAND2 family at L = 0.35 um fits a negative offset (-139 ps rise, -172 ps fall) with large capacitances, so these coefficients are not physical | `models/mos_tt.json` | review row M11 |
| The fine range of a coarse code is predicted at 0.71 to 1.17 times the sweep's | the prediction table | review row M10; the sizer issue |
| The ramp rows are not read by the fit | the characterisation's tables | `model:transitions` |
| At coarse code 0, s2 swings over 0.83 to 0.97 V only, and no row holds a partial swing | the stages table | review row R1; `model:transitions` |
