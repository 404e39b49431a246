# Sizing of dco_conv

`monodel size` sizes the conventional ring from the per-branch delay model at all 51 characterised points
(README, "Sizing"). It holds eight constraints, each with a margin equal to the model's measured error on
that figure, and minimises the worst supply current at 500 MHz. On the committed target no trial meets
every constraint, so the sizer writes no design and `designs/dco_conv.toml` stays hand-sized. This report
gives the run, the margins that the search reached, and the checks of the sizer's own estimates against
a second method. `reports/dco_conv_attempts.md`, "Sizer over every characterised point", records the
three attempts and why they fail.

## The run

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
  the fine_step row, a point that the locked corners don't sample (`reports:crossings`).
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

- The pre-layout check's rounds: `--check` compares simulated with predicted margins, but the rounds in
  which the stages bench's edges join the fit and the search runs again are not built, and no design has
  passed the sizer for them to start from (`size:precheck_rounds`).
- Jitter is not a constraint yet, because `monodel.noise` is not built (`dco:spec:jitter`).
