# Delay model: characterisation, fit and step figures of dco_conv

The per-branch delay model (README, "Delay model") is fitted to unit branches and gates characterised at
51 corner points: mos_tt, mos_ss, mos_ff, mos_sf and mos_fs at -40, 27 and 125 C and 1.14, 1.2 and 1.26 V,
and the specification's three corners at 0 and 60 C. A stage's delay grows with the transition of the
edge that drives it, its output transition is a figure of its own, its switching threshold moves with its
P to N drive, and the ring's transitions are solved round the loop to a fixed point. The fit reads every
row, twin-driven and ramp-driven. The model predicts every code of dco_conv within 9.6 % at tt, ss and
ff, but it misses the plan's step targets (fine range, coarse overlap, fine step and the carries of
monotonic_mismatch) at every corner; four recorded attempts and the analysis of what limits them are in
"Step figures" below, and the row `model:step_targets` stays open. You should take the sizer's margins from
the step errors printed by `make accuracy`, not from the targets.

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

A second run added the extra load (below): `monodel characterise --workers 8 --run build/char --reuse data/char`,
with the tables of commit 4ec1731 in `data/char`, kept the rows of the 12546 earlier runs, whose decks are
unchanged, and ran the 2142 new ones (115 stages a point in 42 decks): 58.7 CPU-minutes and 7.4 minutes
of wall time on the 8 cores of an otherwise idle machine. The two runs make 590.0 CPU-minutes against the
budget of 600. Two earlier sets of extra-load stages were run and discarded: one with 150 and 900 ps ramps
(65.2 CPU-minutes; its slowest ramp lay under the ring's slowest edge, see attempt 3), and one with 400
and 2400 ps ramps and the widest branch on as well (73.3 CPU-minutes, 604.6 in all, past the budget).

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
| Extra load | 38.4/19.2 um inverter (about 80 fF), drawn only in the decks that use it | s2 drives 91 fF on 0.75 um of NMOS at coarse code 0 (122 fF/um), the heavy load 20 fF (67 fF/um on 0.3 um) |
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
10/5 um inverters and the strong reference with 19.2/19.2 um on span it. The fit reads the ramp rows with the
twin-driven ones.

The extra load (`xheavy`) holds what the ring's most heavily loaded nets present: s2 at coarse code 0
drives 122 fF per um of NMOS, past the heavy load's 67, and the model refuses a stage past the
characterised load per um. Each inverter length holds 0.6/0.3, 1.2/0.6, 2.4/1.2, 1.2/1.2 and 2.4/0.6 um at
the extra load, 0.6/0.3 also with a slow input and behind a 2400 ps ramp; each branch family its weak
reference alone, with its narrowest branch off and on and with its widest off (the coarse stage at code 0
holds 9/4.5 um of branches off), the last also behind a 2400 ps ramp; each gate family 0.6/0.45, 1.2/0.9,
2.4/1.8 and 4.8/3.6 um, 1.2/0.9 also behind a 2400 ps ramp. The 2400 ps ramp reaches past the slowest
transition the model puts on a ring net, s2's rise at ss, (0,0), 1664 ps over the supply (1422 ps over its
own swing in the stages bench).

| Declared range | Values | Held by the reader |
|---|---|---|
| width | 0.3 to 80 um | every part's P and N width |
| length | 0.13 to 2 um | every part's length and switch length |
| input transition | 5 to 4800 ps | both input edges; ramp rows lie at 50 to 2400 ps, twin-driven rows reach 4.2 ns behind a weak stage with a 9.6/4.8 um branch off |
| load | small, large, heavy, xheavy | the load column |

## Fit

`make fit` (`monodel fit` with the extracted wiring) fitted the 51 corner points of the tables above in
2.6 minutes on 8 cores (13.1 CPU-minutes); `models/mos_*.json` is committed with the tables. Each family
is fitted per edge on its rows' delays and output transitions at their measured input transitions and
loads, twin-driven and ramp-driven alike; a delay's residual is its error over its size plus a tenth of
its input transition and 5 ps, so that a short or negative delay behind a slow ramp weighs as its edge
does, and an output transition's is relative. Inverters and gates fit a current, an offset and the
coefficients b, k, m, a, c, p and q per edge and a self capacitance per um shared by both edges (a gate
has no ratio terms); a branch family fits its current, the width e lost at each finger's edge, its on and
off capacitances and its own coefficients beside its reference inverters, whose families are held.
Held-back stages are never fitted (75 a point, as before).

| Process | RMS error of fitted delays (%) | Worst fitted delay (%) | Worst fitted output transition (%) | Worst held-back delay (%) | Worst held-back input capacitance (%) | Coefficients at a bound, a point |
|---|---|---|---|---|---|---|
| tt | 10.0 to 11.0 | 52.9 | 56.5 | 35.6 (Table 1's 40/40 um on) | 4.38 | 19 to 23 |
| ss | 10.2 to 11.1 | 55.5 | 62.6 | 41.5 (the same) | 4.09 | 18 to 23 |
| ff | 9.9 to 10.7 | 53.3 | 54.4 | 30.0 (the same) | 4.94 | 17 to 28 |
| sf | 10.7 to 11.1 | 52.9 | 54.9 | 40.8 (the same) | 4.23 | 15 to 23 |
| fs | 9.5 to 10.5 | 53.7 | 58.1 | 30.3 (the same) | 4.59 | 17 to 22 |

The worst fitted delays are the weak reference with its widest branch off behind the 50 ps ramp at the
small load, and Table 1's 80 um branches behind the 50 ps ramp. The offsets are all at or above zero
(bounded at 0), so review row M11's negative offsets are gone, but about twenty coefficients a point sit at
a bound: at tt 27 C, c (the output transition's ramp term) at 0 for seven family edges, e at its bound of
0.15 um for six branch family edges, b at 0 for four, one k, one t0 and one capacitance. Each point's
figures are in `models/mos_*.json` under `errors`, with the coefficients at a bound named.

## Hand checks

| Figure | Model (tt, 27 C, 1.2 V) | Hand calculation or second simulation |
|---|---|---|
| Input capacitance per um at L = 0.13 um | 1.24 (P) and 1.72 (N) fF/um | the kit's oxide (2.24 nm, 15.4 fF/um2) over 0.13 um plus two overlaps of 20 nm gives 2.6 fF/um fully on and 0.6 fF/um off, so 1.6 fF/um over a full swing |
| Fitted current per um at L = 0.13 um | 203 (rise) and 544 (fall) uA/um | `make idsat`: 211 and 400 uA/um at full drive; the rise's current is 0.96 times the drain current and the fall's 1.36 times, where the old form's were 1.7 times |
| One stage's delay and output transition | `tests/test_delay_model.py` | a hand calculation from its current, capacitances and coefficients, written out in the test, agrees within 1e-9 |
| The ring's transitions at the fixed point | `tests/test_delay_model.py` | a two-stage loop worked by hand (81.6 and 38.4 ps) |
| Output transitions of the ring's nets | the model's 20 to 80 % of the supply | the stages bench's 20 to 80 % of each net's own swing, at four codes a corner (`reports/prediction_accuracy.md`, "Output transitions"): the model's are 18 to 41 % longer on s0, 3 to 29 % on s1, 0 to 38 % on s2 (which turns before the rails at coarse code 0) and -26 to +4 % on s3, so no edge is off by a factor of 2 or swapped with the other |
| A ramp deck's input transition | 400.00 ps rise and fall (1.2/0.6 um inverter, tt 27 C 1.2 V) | the set ramp, 400 ps; `tests/test_char.py` holds it within 2 % |
| An output transition from 20 to 80 % | 96.6 ps fall and 97.7 ps rise (1.2/0.6 um inverter at the heavy load, 50 ps ramp, tt 27 C 1.2 V) | C dV / I: the measured load's charge over the supply plus 1 fF/um of the stage's own drains, times 0.72 V, over `make idsat`'s current at half drain voltage (352 uA/um N, 173 uA/um P), gives 75.0 and 76.3 ps; the ratio of 1.29 is the current's fall below its half-drain value near the end of the swing. `tests/test_char.py` holds the ratio within 0.7 to 1.4 |

## dco_conv's own cells

`python -m monodel.model.cells` runs the design's coarse and fine cells at a few codes in the
characterisation's chain at tt, ss and ff, and compares them with the model fitted above (1.5
CPU-minutes).

| Cell | Worst model error, tt | ss | ff |
|---|---|---|---|
| Coarse, codes 0, 1, 8 and 15 | -24.3 % (code 0, small load, fall) | -20.9 % (the same) | -27.8 % (the same) |
| Fine, codes 0, 32 and 63 | +26.4 % (code 32, heavy load, fall) | +24.0 % (the same) | -19.4 % (code 0, small load, rise) |

The fine cell's worst error was -27.5 % on the old form; the coarse cell's was +10.9 % and is now -27.8 %
at code 0, whose fall at the small load the model puts short.

## Step figures

`make accuracy` compares the model's step figures with the sweep's (`monodel.steps`), and the accuracy
report keeps them. The run: `make signoff` on the working tree of commit 4ec1731, whose design, layout and
benches are committed (the sweep tables of `build/signoff/dco-conv`).

| Figure | Target | tt | ss | ff |
|---|---|---|---|---|
| frequency of every code, worst | within 4 % | -9.13 % at (0,17) | -9.04 % at (0,17) | -9.58 % at (0,33) |
| fine range of every coarse code, worst | within 5 % | -10.2 % at c = 0 | -11.2 % at c = 0 | -14.1 % at c = 0 |
| overlap of every coarse step, worst | within 2 MHz, same sign | -2.18 against +2.42 MHz at c = 1 | -1.98 against +1.82 MHz at c = 1 | -1.33 against +2.08 MHz at c = 1 |
| fine_step figure | within 10 % | 1.350 against 1.750 MHz (-22.9 %) | 1.557 against 1.778 MHz (-12.4 %) | 1.112 against 1.009 MHz (+10.3 %) |
| steps whose sign differs | none | 0 of 1968 | 0 of 1968 | 13 of 1968 |
| monotonic_mismatch steps' decrease, worst | within 0.5 ps or 20 % | 3.86 against 9.52 ps at (0,1)-(0,2) | 7.13 against 13.92 ps at (0,1)-(0,2) | -0.35 against 2.57 ps at (8,31)-(8,32) |
| stage edges at eight codes (six at ff, where the coarse code nearest 500 MHz is 0) | within 10 % or 10 ps | 51 of 176 edges within, at the three corners; the two edges of a stage within 5 % for 6 of 88 | | |

The old form's figures on the sweep of commit 72805f5 were a fine range 0.72 to 1.35 times the sweep's,
overlaps of step 1 of -9.4, -6.8 and -14.9 MHz against +2.4, +1.8 and +2.1, and 16 steps of the wrong
sign a corner.

### Attempts

Each attempt was fitted at tt, ss and ff alone (`monodel.model.fit.fit_point` on the rows of that point)
and compared with the same sweep. A figure is the worst over the coarse codes or steps, as above.

| Attempt | What changed | tt: fine range, overlap, fine step, signs, carry excess | ss | ff |
|---|---|---|---|---|
| 1 | transitions, the threshold term and the fixed point; a branch family fits its own coefficients; tables without the extra load | +12.4 %, +8.91 MHz, -12.6 %, 16, 7.41 | not compared | +14.9 %, +17.43 MHz, +42.3 %, 16, 7.68 |
| 2 | attempt 1 and the width lost at each finger's edge (e), because dco_conv's carries 15 to 16 and 31 to 32 pass from narrow single fingers to wide pairs | +9.3 %, +8.70 MHz, -19.9 %, 0, 2.84 | +12.3 %, +4.53 MHz, +8.0 %, 0, 3.94 | +11.1 %, +13.64 MHz, +24.4 %, 0, 3.85 |
| 3 | attempt 2 with the first extra-load rows (150 and 900 ps ramps) | -17.8 %, -6.36 MHz, -28.1 %, 0, 4.03 | refused: s3 fall, tin_ps = 1669 past 1500 | -12.7 %, -7.29 MHz, +12.0 %, 0, 3.28 |
| 4 | attempt 3 with a power of the load on the delay (g) and on the transition (h), delays and transitions fitted in two steps | -33.4 %, -16.99 MHz, -22.6 %, 32, 7.21; 55.6 % of codes within 10 % | -36.1 %, -14.56 MHz, -19.1 %, 30, 6.54 | -31.2 %, -12.31 MHz, +1.9 %, 0, 2.38 |
| committed | attempt 2's form on the final tables (2400 ps ramps) | -10.2 %, -4.59 MHz, -22.9 %, 0, 2.97 | -11.2 %, -3.80 MHz, -12.4 %, 0, 2.44 | -14.1 %, -3.41 MHz, +10.3 %, 13, 5.69 |

Attempt 2 refused dco_conv at every corner (s1 rise, 50.6 fF past inverter_0.45's characterised 20.2 fF),
which led to the extra load and to a load axis per um of drive; its figures were taken without the
check. Attempt 4 fitted the stages better (10.9 to 7.8 % RMS of the delays at tt 27 C) and the ring worse,
because its output transitions, fitted with the delays' coefficients held, were 14 to 37 % off and the
error grows round the loop.

### What limits the figures

The stages bench at eight codes a corner (`reports/prediction_accuracy.md`, "Stage edges at eight codes")
names the edges:

- The coarse stages at low codes are long: at tt (0,0) s2's rise is 961 ps in the model and 781 in
  ngspice, its fall 612 against 497, s1's rise 555 against 463. They drive 51 to 91 fF on 0.75 to 1.5 um,
  the extra load's region, where one charge-over-current time per family can't follow both the heavy and
  the extra load (inverter_0.45's 0.6/0.3 um rise: 347 ps at 20 fF and 1723 ps at 80 fF in ngspice, a
  ratio of 5.0 for a load ratio of 3.9). The period at coarse code 0 is 8 to 9 % long at every corner, and
  a fine range in MHz goes as the period's step over its square, so the fine range at coarse code 0 comes
  out 10 to 14 % short.
- s2 slows as the fine code rises: at tt its rise takes 104 ps longer at (0,63) than at (0,0) in ngspice
  and 13 ps longer in the model. The on-branches of the fine stage switch early in s2's slow edge and draw
  their Miller charge before s2's half-supply crossing; the model's input capacitance, measured as a
  whole edge's charge, puts it evenly. That moves the overlaps of the low coarse steps by 4 to 5 MHz.
- The AND2 (s0) is 10 to 25 % short at every code and corner, and the coarse stages' fall 15 to 30 %
  long at every code; at the high coarse codes the two cancel in the period (within 1.5 %) but not in the
  steps.
- The carries lean on e, the width lost at a finger's edge, which sits at its bound of 0.15 um for several
  branch families: e is the only term that tells a pair of wide fingers from single narrow ones, and the
  characterised branches are single fingers.

The remedies the plan names are the sizer's (review row Q10): the stages bench's edges at the simulated
codes join the fit as characterised stages, and the search stays within the checked design's choices.

## Prediction of every code

`make accuracy` on the sweep above, with the models of this fit and the extracted wiring
(`models/wiring_dco_conv.json`):

| Corner | Codes within 10 % | Median error size (%) | Largest error (%) |
|---|---|---|---|
| tt | 1024 of 1024 | 2.43 | -9.13 at (0,17) |
| ss | 1024 of 1024 | 2.98 | -9.04 at (0,17) |
| ff | 1024 of 1024 | 5.19 | -9.58 at (0,33) |

The error is in frequency; the model runs slow at the low coarse codes and within 1.5 % at the high ones.
Before the layout, `monodel fit` estimates the wiring at 0.95 fF a transistor terminal on each ring net.

## Known misses

| Miss | Figure | Where it is followed |
|---|---|---|
| The step targets are missed at every corner | "Step figures" above | `model:step_targets`; review row Q4 |
| Stage edges miss 10 % and 10 ps at 125 of 176 edges; the coarse stages at low codes and the AND2 most | the accuracy report | `model:step_targets`; review rows Q4 and Q10 |
| About twenty coefficients a point sit at a bound (c, e and b most) | `models/mos_*.json`, `errors.at_bound` | review row M11 |
| Fitted delays reach 52.9 to 55.5 % error, output transitions 54.4 to 62.6 % | the fit table | review row S5 |
| The fine cell's edges are up to 26.4 % long and the coarse cell's up to 27.8 % short | the cells table | review row M10 |
| At coarse code 0, s2 swings over 0.83 to 0.97 V only; the model's transitions are of the supply | the stages table | review row R1 |
| The extra load holds the small sizes only, and the 2400 ps ramp one stage a family; a strong stage behind a 1669 ps edge is checked against each axis alone | the ramp rows | review row S2 |
| The model refuses 35 of the 42 codes of Table 2's size sets, all 14 at the reference's sizes (edges of 2.5 to 6.7 ns past the 2400 ps ramp, P to N ratios past the branch families') | `reports/reference_table2.md` | `reports:reference_table2`; review row M12 |
