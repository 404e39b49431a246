# Sizing of dco_conv

`monodel size` sizes the conventional ring from the per-branch delay model at all 51 characterised points
(README, "Sizing"), then checks the chosen design in ngspice and corrects the model in up to three
rounds. On the committed target, which offers 4 + 6 and 5 + 6 bits, no round meets every row in ngspice,
so the sizer writes no design and `designs/dco_conv.toml` stays hand-sized (`size:dco_conv`). The first
section gives the rounds of `make size`; the later sections keep the 4 + 6 run of commit 21efc23, the
checks of the sizer's own estimates against a second method, and the pre-layout check of the hand-sized
design.

## Rounds

`make size` at commit d87847a (`monodel size specs/dco_conv.toml --start designs/dco_conv_5_6.toml`,
400 trials a round, seed 16, 8 workers, on an 8-core machine that also ran short pytest and smoke runs on one core) ran three rounds and failed
with the carries and the overlap short. No trial of any round met every constraint on the model, so each
round checked the trial nearest to all of them, and all three were 5 + 6 designs. The generated table
`reports/sizing_rounds.md` holds every round's margins; the figures below come from it.

| Round | Trial | fmin | fmax | overlap | fine_step | carries (ps) | Short in ngspice |
|---|---|---|---|---|---|---|---|
| 1 | 389 | +18.8 / +24.0 | -49.8 / -43.1 | +10.7 / +7.1 | +0.00 / +0.33 | -0.26 / -5.16 | fmax, carries |
| 2 | 379 | +1.1 / +7.6 | -9.2 / -16.1 | -6.1 / -5.0 | -0.38 / none in the window | -9.19 / -3.38 | all but fmin |
| 3 | 278 | +4.2 / +7.4 | -6.5 / +0.6 | -8.8 / -4.7 | -0.14 / +1.18 | -3.83 / -2.56 | overlap, carries |

Each cell gives the predicted margin (model less its measured error) and the simulated one (the
schematic with the layout's diffusion and wiring, plus the shift to the extracted netlist at its worst
corner), in MHz unless named. The simulated carries margin takes each step's sampled sigma or the model's
sigma times the largest sampled ratio. Round 2's fine_step has no simulated step in the 490 to 510 MHz
window, because the check runs the coarse codes that the model puts there, one either side, and the
schematic put 500 MHz further off (see "Known misses" below).

Trial 278 of round 3 has a coarse fixed inverter of 2.65/1.4 um at L 0.25 um, coarse units of
0.35/0.3 um at L 0.35 um with 0.35 um switches, trims 0.86, 0.94 and 0.97 on weights 4, 8 and 16, a fine
fixed inverter of 9.95/5.85 um at L 0.13 um and fine units of 0.3 um at L 0.45 um with 1 um switches.

### Shifts from the check's schematic to the extracted netlist

The schematic with the extracted diffusion and ring wiring runs 7 to 10 % fast against the extracted
netlist, because the wiring of the inner nodes and the distributed resistance are left out. The shift
at the worst of tt, ss and ff is part of each margin:

| Round | fmin | fmax | overlap (MHz) | fine_step (MHz) | carries (ps) |
|---|---|---|---|---|---|
| 1 | +6.74 % (ss) | -8.38 % (ff) | +1.23 (ss) | +0.16 (ss) | -0.09 (ff) |
| 2 | +7.71 % (ss) | -9.81 % (ff) | +1.84 (ss) | not read | +0.20 (ff) |
| 3 | +8.02 % (ss) | -9.92 % (ff) | +1.82 (ss) | +0.09 (ss) | +0.38 (tt) |

### Sampled carry sigmas

Each carry below ran 30 mismatch draws of the schematic (seeds 2801 to 2830) at tt, 27 C, 1.2 V.

| Round | Carry | Sampled sigma | Model sigma (no factor) | Ratio | Mean decrease |
|---|---|---|---|---|---|
| 1 | (31,7) to (31,8) | 0.383 ps | 0.116 ps | 3.31 | 0.56 ps |
| 1 | (15,0) to (16,0) | 3.375 ps | 2.248 ps | 1.50 | 41.30 ps |
| 1 | (15,63) to (16,63) | 3.442 ps | 2.040 ps | 1.69 | 40.15 ps |
| 3 | (31,1) to (31,2) | 0.153 ps | 0.135 ps | 1.13 | 1.16 ps |
| 3 | (15,0) to (16,0) | 3.433 ps | 2.060 ps | 1.67 | 42.67 ps |
| 3 | (15,63) to (16,63) | 3.458 ps | 1.944 ps | 1.78 | 42.13 ps |

The fifth coarse bit's carries (15,0) to (16,0) and (15,63) to (16,63) keep 12 sigma or more in every
round, so the coarse trims and the L 0.35 um units answer review finding Q20. The fine carries at the
fastest coarse codes are the weak ones: their decrease is about 1 ps, and at (31,7) to (31,8) the sampled
sigma was 3.3 times the model's. On the hand-sized 5 + 6 variant, `tests/test_carry_sigma.py` reads
4.23 ps at (15,0) to (16,0) against a root sum of the unit table of 5.48 ps.

### CPU time

| Round | Search | Check | Correction |
|---|---|---|---|
| 1 | 81.3 | 47.6 | 1.7 |
| 2 | 58.3 | 36.6 | 3.5 |
| 3 | 65.5 | 28.9 | |

All figures are CPU-minutes of `make size` at d87847a, 323.5 in all and 60.0 minutes of wall time. A
search of 400 trials at 5 + 6 bits costs two to three times the 24.7 CPU-minutes of the 4 + 6 search,
because every trial predicts twice the coarse codes at 51 points. A check costs 29 to 48 CPU-minutes: 600
to 1300 codes, 240 code runs of the carry samples (6.5 CPU-minutes) and the shift runs.

### Cost of the candidate in CI

`python -m monodel.bench.code_cost` at the working tree of d87847a, on an otherwise idle machine, timed
70 ns of one code at tt (KLU, 10 ps, one thread) on the extracted netlist of round 3's trial 278, drawn by
the check, and on a draw of `designs/dco_conv.toml` by `monodel.bench.candidate`:

| Candidate code | CPU-s | Signed block code | CPU-s | Ratio |
|---|---|---|---|---|
| (8,0), 456.1 MHz | 18.88 | (4,25), 499.8 MHz | 15.41 | 1.226 |
| (15,63), 541.6 MHz | 18.76 | (7,63), 625.2 MHz | 16.28 | 1.152 |

At the larger ratio, `monodel.bench.ci_estimate` puts CI with the carries bench at 83.5 minutes on
8 cores: a rows phase of 51.7 minutes (the sweep 136, the carries bench 205 CPU-minutes) and a faults
phase of 28.4, which coarse_gap's overlap points run one after another set. That is past the 45-minute
bar, so the eleventh bit does not land in CI (`budget:eleven_bits`). The hand-sized 4 + 6 block with the
carries bench comes to 38.6 minutes by the same estimate.

### Known misses

- The check's fine_step codes follow the model's coarse codes near 500 MHz, one either side. With the
  schematic 7 to 10 % fast and the model conservative, round 2's schematic put 500 MHz outside them and
  the row read no figure (-inf), which counts as short but says nothing of the design.
- Round corrections refit only the points of the short rows (tt, ss and sf here), and the fixed
  inverter families are not refitted, so the error at coarse code 0 stays.
- Every round checked a trial that the model itself rejected; the rounds accept on ngspice alone.

## The 4 + 6 run of commit 21efc23

| Item | Value |
|---|---|
| Target | `specs/dco_conv.toml`: 500 MHz, conventional ring, 4 coarse and 6 fine bits |
| Command | `monodel size specs/dco_conv.toml --start designs/dco_conv.toml` (what `make size` runs), at commit 21efc23 |
| Trials and seed | 400, seed 16, the hand-sized design as trial 0 |
| Points | 51; the carries at tt, 27 C, 1.2 V |
| Trials not judged | 35: a finger over 4.8 um, or a stage outside what was characterised (an s3 edge of 2572 ps at tt 27 C 1.14 V, past 2400) |
| CPU time | 1481.7 CPU-seconds (24.7 CPU-minutes), 341 s of wall time on 8 workers, with the machine otherwise busy |
| Result | no trial meets every constraint; no trial meets the carries |

## Margins

A margin is in the constraint's unit and is met at 0 or above. The model's error is already taken off.
Trial 371 is the trial nearest to meeting every constraint at once (least sum of violations), and trial 0
is the hand-sized design.

| Constraint | Best margin of any trial | Trial 371 | Trial 0 (hand-sized) |
|---|---|---|---|
| fmin | +186.0 MHz | +9.46 MHz at ff -40 C 1.26 V | +26.73 MHz at ff -40 C 1.26 V |
| fmax | +535.6 MHz | -0.40 MHz at ss 125 C 1.14 V | +75.82 MHz at ss 125 C 1.14 V |
| overlap | +293.9 MHz | -8.50 MHz at ff 125 C 1.26 V, step 0 | -24.73 MHz at ff 125 C 1.26 V, step 0 |
| fine_step | +0.631 MHz | -1.103 MHz at ss 60 C 1.14 V, (14,31) | -0.567 MHz at ss -40 C 1.14 V, (8,15) |
| carries | -1.048 ps | -1.95 ps at (15,31) to (15,32): 6.30 ps, sigma 0.78 ps | -8.50 ps at (0,31) to (0,32): 4.82 ps, sigma 1.45 ps |
| supply_current | +120.6 uA | +87.95 uA at ff 125 C 1.26 V | +108.2 uA at ff 125 C 1.26 V |
| area | +2885.9 um2 | +2442.2 um2 | +2458.2 um2 |
| devices | +26 | +18 (92 transistors) | +18 (92 transistors) |

No trial meets the carries, and every other constraint is met by some trial, though never all at once.

## The hand-sized design beside ngspice

The sizer's figures for trial 0 use the estimated wiring (0.95 fF a terminal). Below, the model's figures
use the extracted wiring of `models/wiring_dco_conv.json` and no margin, at the three corners, beside the
figures of the signoff run of the working tree of 4ec1731 (the run that the prediction accuracy report
reads), the probe bench over mismatch samples, and the overlap bench.

| Figure | Model tt / ss / ff | ngspice tt / ss / ff | ngspice run |
|---|---|---|---|
| fmin (MHz) | 303.1 / 207.4 / 425.3 | 329.2 / 225.5 / 465.9 | sweep |
| fmax (MHz) | 856.2 / 582.3 / 1176.1 | 844.7 / 578.3 / 1192.8 | sweep |
| overlap of step 0 (MHz) | -11.2 / -5.1 / -17.8 | -6.8 / -3.7 / -12.5 | sweep |
| fine_step figure (MHz) | 1.343 / 1.548 / 1.103 | 1.750 / 1.778 / 1.009 | sweep |
| supply current at 500 MHz (uA) | 167.8 / 162.5 / 189.7 | 198.6 / 185.5 / 251.1 | run500 |
| carry (15,31) to (15,32) at tt | 1.42 ps, sigma 0.70 ps | 3.12 ps, sigma 1.22 ps (2.55 sigma) | probe, 30 samples |
| area (um2) | 2541.8 | 2539.3 | signoff's area row |

The coarse_overlap row (15 points, overlap bench at commit 22a7292) gives -17.06 MHz at ff 27 C at its
worst, where the sizer's overlap at every point gives -24.73 MHz at ff 125 C 1.26 V with its 2.5 MHz
margin taken off.

## Pre-layout check of the hand-sized design

`monodel size specs/dco_conv.toml --check designs/dco_conv.toml` simulates the schematic with the
estimated wiring at the codes where each constraint binds, at the point where the model puts its least
margin: the slowest and the fastest code, both ends of every coarse step, every fine code of the coarse
codes whose range meets 490 to 510 MHz and of their neighbours, and the 192 codes of the monotonic_mismatch
code set at tt (608 codes at 5 points, 15.8 CPU-minutes and 2.2 minutes of wall time on 8 workers, at the
commit that adds this section). The predicted margin has the model's error taken off; the simulated one
is the ngspice figure against the limit alone, and the carries take the sizer's sigma.

| Constraint | Point | Predicted margin | Simulated margin |
|---|---|---|---|
| fmin | ff -40 C 1.26 V, code (0,0) | +26.73 MHz | +78.33 MHz |
| fmax | ss 125 C 1.14 V, code (15,63) | +75.82 MHz | +21.39 MHz |
| overlap | ff 125 C 1.26 V, every coarse step | -24.73 MHz (step 0) | -19.38 MHz |
| fine_step | ss -40 C 1.14 V | -0.567 MHz at (8,15) | -0.720 MHz |
| carries | tt 27 C 1.2 V, 192 codes | -8.50 ps at (0,31) to (0,32) | -1.30 ps |

The schematic runs about 10 % slower than the extracted layout (the fine point's f(0,0) is 421.7 MHz
against the sweep's 465.9 MHz at ff), because the schematic's devices carry full drain and source areas,
so it flatters fmin and understates fmax. Two findings hold beyond that.

- The hand-sized design's fine step at ss -40 C 1.14 V is 2.72 MHz on the schematic, past the 2 MHz of
  the fine_step row, a point that the locked corners don't sample (`reports:crossings`). The sweep on
  the extracted block gives 2.39 MHz there, at (8,31) to (8,32) (`signoff sim` at commit 11330a7).
- The carries fall short on the schematic too (-1.30 ps against 4.5 times 1.8 sigma), though by less
  than the model says (-8.50 ps), because the model's carry decreases are low.

## Second methods

Each of the sizer's own estimates was compared once with a second method.

| Estimate | Second method | Agreement |
|---|---|---|
| Supply current, C V f of every switched node at 500 MHz | run500 on the extracted netlist, hand-sized design | 15.5, 12.4 and 24.5 % low at tt, ss and ff, because the current through both stacks while an input ramps is left out; the margin is 24.5 % |
| Area, device columns side by side | the drawn layout of five variants of the hand-sized design (`monodel layout`) | 0.4 to 3.3 % high |
| Carry sigma, root sum of each switching branch's sensitivity times its input devices' drive sigma | `signoff sim signoff/dco.toml probe --samples 30` at (15,31) and (15,32), tt, extracted netlist, hand-sized design | 0.70 against 1.22 ps, 1.74 times low; the margin is 1.8 |
| The same with the stacks' DC sigma | the same run | 0.37 against 1.22 ps, 3.3 times low, which is why the input devices' rows are used |
| A branch's sensitivity | the period change of switching the branch off (weight 1, `tests/test_size.py`) | within 25 % |
| Carry decrease | the sweep of the run above, every step of the monotonic_mismatch code set | model over ngspice 0.41 to 1.35; the margin is 1.35 |

The probe runs over mismatch samples took the seeds that `signoff sim` gives samples 1 to 30. The carry's
mean over the samples (3.12 ps) is more than twice the model's nominal decrease (1.42 ps), so the model's
carries err on the safe side there.

## What is not done

- No round meets every row, so no sized design exists to lay out (`size:dco_conv`).
- Jitter is not a constraint of the search; the jitter bench measures it on the signed block.
