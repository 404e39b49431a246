# dco_conv: sizing attempts for the fine bank

The fine step row asks that no fine step near 500 MHz (either end within 490 to 510 MHz) moves the
frequency by more than 2 MHz at tt, ss or ff on the extracted netlist, and the repair aims at 1.6 MHz. This
report lists every attempt made on the way to the sizes in `designs/dco_conv.toml`, with the figures each
gave and the run that made them. The final figures are in the last section.

## How the attempts were run

Attempts 9a to 9d are the exception: each is a copy of the tree that became commit bd92e2f with only the
design file changed, measured with the sweep bench (`signoff sim signoff/dco.toml sweep`, extracted
netlist, KLU, 10 ps), one period a code in 9a and 9b and two in 9c and 9d. 9b was stopped after ff.

Unless a row says otherwise, an attempt is a copy of the tree that became commit ad57089 with only the
design file changed, built with `make views` and measured with `signoff sim signoff/dco.toml probe` on the
extracted netlist (KLU, 10 ps maximum step). To save time the attempts used the probe shortened to 45 ns
and five periods a code. At tt code (0,0) of the adopted design, five periods gave 336.71 MHz and the
committed ten-period probe 336.64 MHz.

A carry step is the step from fine code 2^k - 1 to 2^k. The local step is the mean of the two steps beside
it. R is the fine range, from fine code 0 to 63 at one coarse code.

## Unit width

`make unit-study` (`benches/unit.sp`, schematic, one stack with both gates on and the output at half the
supply) gives the drive per um of a branch stack with a 4 um switch:

| Width (um) | NMOS tt | NMOS ss | NMOS ff | PMOS tt | PMOS ss | PMOS ff |
|---|---|---|---|---|---|---|
| 0.15 | 30.09 | 16.14 | 49.82 | 8.69 | 4.92 | 14.04 |
| 0.3 | 28.55 | 15.50 | 47.08 | 7.91 | 5.01 | 11.80 |
| 0.6 | 29.08 | 15.85 | 47.86 | 7.29 | 4.78 | 10.52 |
| 1.2 | 29.86 | 16.27 | 49.18 | 6.80 | 4.52 | 9.66 |
| 2.4 | 30.76 | 16.75 | 50.68 | 6.45 | 4.31 | 9.11 |
| 4.8 | 31.91 | 17.36 | 52.54 | 6.22 | 4.17 | 8.76 |

Figures are in uA per um. The NMOS stack's drive per um is flat within 1 % of its least value from 0.25 to
0.5 um, and 5 % higher at 0.15 um (10 % with a 2 um switch). Above 0.5 um it rises by about 2 % for each
doubling of width, and the PMOS stack's falls by about 3 %, so no width is flat over the 32 to 1 span of a
bank. The unit is therefore 0.3 um, the narrowest width in the flat part, and the upper weights are
trimmed.

## Attempts

| # | What changed | Figures | Verdict |
|---|---|---|---|
| 0 | Commit c030b5f, 0.15 um fine unit, one finger a weight | tt code 5: LSB step 2.12 MHz, carry 31 to 32 3.08 MHz; ss code 14: carry 3.59 MHz (issue's table, five periods, 10 ps) | misses the row |
| 1 | Layout repaired (weights of 4 and more split, dummies abutted, OUT from s0), sizes of attempt 0 | tt code 5: 427.1 to 488.3 MHz, steps 0.38 to 2.39 MHz. Steps that add only the LSB are 1.75 times their neighbours (1.91 against 1.09 at the start), so the 0.15 um LSB drives as much as 1.6 units. Carry 15 to 16 1.64, 31 to 32 2.39 MHz | misses the row |
| 2 | Fine unit 0.3 and 0.3 um, 4 um switch, weights of 8 and more split | tt code 7: R 107 MHz, LSB steps equal their neighbours (3.01 and 3.02 MHz) but every step is too large; carry 31 to 32 4.13 MHz | misses the row |
| 3 | As 2 with switch lengths of 1, 2, 5 and 8 um, and an input length of 0.26 um | tt code 9: R 101, 91, 110 (code 7), 105 and 86 MHz. The switch length does not set the step, because the charge held on the branch's inner node dominates its pull | no lever |
| 4 | As 2 with the fine fixed inverter at 4.0 and 2.0, 4.8 and 2.4, 6.4 and 3.2, 8.0 and 4.0 um | tt code 9: R 92, 78, 58 and 45 MHz. With 6.4 and 3.2 um ff leaves a gap (code 1 ends at 494.9, code 2 starts at 501.1 MHz, nearest 1.06 MHz); with 4.8 and 2.4 um the ff range (45 MHz) covers the coarse step (37 MHz). Carry 31 to 32 stays 2.6 to 2.9 times the local step | range set, carries miss |
| 5 | As 4 (4.8 and 2.4 um) with the coarse fixed inverter at 1.4 and 0.7 um | Full sweeps at tt code 7, ss code 15 and ff code 1. Fitted excess strength of weight 32: 11.6 % at tt, 14.6 % at ss, 6.1 % at ff; weight 16: 7.7, 11.1 and 2.8 % | trims found |
| 6 | As 5 with the fine weights trimmed by 1.0, 1.0, 0.96, 0.96, 0.93 and 0.90 | Carries 15 to 16 and 31 to 32 at tt 1.31 and 1.04 MHz, at ss 1.51 and 1.03, at ff 0.77 and 0.51. The largest step is now the first of a coarse code: 1.74 MHz at tt (7,0) to (7,1), from 498.4 MHz | meets 2 MHz, misses the aim |
| 7 | As 6 with the coarse fixed inverter at 1.5 and 0.75 um and the fine one at 5.2 and 2.6 um | tt first step 1.46 MHz at 484.9 MHz; ss code 15 first step 1.68 MHz at 472.9 MHz; ff fmin 476.8 MHz, codes 0 and 1 overlap by 3 MHz | adopted |
| 8 | As 7 with 1.6 and 0.8 um and 5.6 and 2.8 um | ff fmin 495.2 MHz, 1 % under the row | too little margin |
| 9a | As 7 with every switch 1 um long instead of 4 um | One-period sweep: 57, 65 and 66 reversals at ff, tt and ss, every one at a carry, where the first period after the change was +14 to -37 ps off the settled period of the probe; ff fmin 500.99 MHz, over the row | settles in one period, fmin missed |
| 9b | As 9a with the switch at the output in both stacks | ff: 916 reversals in 1968 steps, because an enabled branch adds its inner node to the cell's output | rejected |
| 9c | As 7 with only the fine switches 1 um long, two periods a code | ff: fine step 1.34 MHz, no reversal; tt: fine step 2.07 MHz, over the row | rejected |
| 9d | As 9a with the coarse fixed inverter at L = 0.45 um, two periods a code | tt 329.27 to 844.86 MHz, fine step 1.75 MHz; ss 225.52 to 578.41 MHz, 1.78 MHz; ff 466.06 to 1193.13 MHz, 1.01 MHz; no reversal at any corner | adopted |

The coarse fixed inverter also sets the fast corner's slowest code. At 1.6 and 0.8 um it rose to
482.8 MHz and at 2.0 and 1.0 um to 539.7 MHz, past the fmin row.

## Why the first step stays large

Each fine branch adds current to a growing total, so the period falls as 1/I and the steps shrink along
a coarse code. The first step of a coarse code is about 1.5 times the mean step at every attempt. The mean
step is set by the fine range, and the fine range by the largest coarse step near 500 MHz, which is at ff
(about 36 MHz at coarse code 0). The fine range is about 1.5 times larger at tt and ss than at ff, because
at ss and tt 500 MHz falls at high coarse codes, where the fine cell is a larger share of the period. The
first step of a coarse code that starts inside 490 to 510 MHz is therefore the largest step of the row.
Which coarse code that is depends on the corner, so the row's figure moves with small changes of the coarse
sizes or the temperature. At ss the first step of coarse code 15 is 1.77 MHz at 473 MHz. Scaled as the
square of the frequency it would be about 1.97 MHz if that code started at 500 MHz, so the crossings and
the 0 and 60 C sweeps may find the row close to its limit.

## Why the switches are 1 um long

A code change moves the switches' gates, and their channel charge goes into the branches' inner nodes,
which hand it to the cell's output at its next transition. With 4 um switches the first period after a
change was up to 34 ps off the settled one (schematic, tt), a change kicked s3 back through mid-supply so
that the register stepped twice, and the periods settled only in the second period after the change. With
1 um switches the error stays in the first period. A single register step at tt with the sizes of attempt
9a gave these periods of s3 (ps):

| Change | Before | First after | Second | Third | Settled |
|---|---|---|---|---|---|
| (0,31) to (0,32) | 2644.5 | 2651.4 | 2637.4 | 2637.3 | 2637.3 |
| (7,63) to (8,0) | 1540.9 | 1610.6 | 1647.7 | 1647.7 | 1647.7 |

So the sweep times the second period of each code (the README, section "Code sweep"). Shorter switches
also shrank the block from 4215 to 2532 um2, which lifted every frequency, and the coarse fixed inverter
went to L = 0.45 um to hold the fast corner's slowest code under 500 MHz.

## Adopted design (attempt 9d)

`.ci/run` on a clean clone of commit 8cad52b passed the adopted sizes through every check but the open
specification rows. Its sweep meets fmin, fmax, nearest, fine_step and monotonic at tt, ss and ff (the
README, section "Code sweep", holds the figures); the worst are fine_step 1.778 MHz at ss and nearest
0.349 MHz at tt. The block is 2539.3 um2 (signoff's bounding box), its extracted netlist holds 96
transistors, and its wiring is 176.1 fF and 581 resistors.

## Attempt 7 (commit ad57089)

The figures of attempt 7 come from `make probe-steps` at commit ad57089, the committed
probe of ten periods a code in a 70 ns transient:

| Figure | tt | ss | ff |
|---|---|---|---|
| Slowest code (0,0) | 336.64 MHz | 231.48 MHz | 476.61 MHz |
| Fastest code (15,63) | 787.63 MHz | 541.15 MHz | 1119.40 MHz |
| Coarse codes whose fine range meets 490 to 510 MHz | 5, 6 | 13, 14, 15 | 0 |
| Largest fine step with an end in 490 to 510 MHz | 1.37 MHz, (6,4) to (6,5) | 1.47 MHz, (15,11) to (15,12) | 0.82 MHz, (0,14) to (0,15) |
| Largest fine step at those coarse codes | 1.47 MHz, (6,0) to (6,1) | 1.77 MHz, (15,1) to (15,2) | 1.05 MHz, (0,0) to (0,1) |
| Smallest fine step at those coarse codes | 0.49 MHz, (5,59) | 0.57 MHz, (13,62) | 0.33 MHz, (0,59) |
| Code nearest 500 MHz | (6,11), 0.01 MHz off | (14,32), 0.13 MHz off | (0,30), 0.10 MHz off |
| Supply current at those codes | 173.5 to 226.9 uA | 152.8 to 193.8 uA | 206.3 to 268.4 uA |

Every fine step at those coarse codes lowers the period. The carries 15 to 16 and 31 to 32 are 0.99 to
1.39 MHz and 0.82 to 0.96 MHz at tt and ss. The block is 4225.8 um2 (`signoff run` at ad57089) and its
extracted netlist holds 96 transistors: 92 of the schematic and the four row-end dummies.

The 70 ns probe at tt code (6,4) took 14.04 CPU-seconds with KLU and 30.53 with the default solver, with the
same figures (490.842 MHz and 184.54 uA). Both ran ngspice directly on the deck that `signoff sim` wrote,
one thread each, at the same time on an otherwise idle 8-core machine.

## Sizer over every characterised point

`monodel size` (README, "Sizing") was run on three targets, each with 400 trials, seed 16 and 8 workers,
at commit 21efc23 with other work running on the machine. Every run is `monodel size TARGET --workers 8
--trials-log FILE`, with `--start designs/dco_conv.toml` in attempts 1 and 2, whose choices hold the
hand-sized design. No attempt found a trial that meets every constraint, so `designs/dco_conv.toml` stays
hand-sized and the rows `size:dco_conv` and `dco:spec:coarse_overlap` stay open. The margins below are in
MHz, and in ps for the carries, with the model's measured error already taken off; a negative margin is
a miss.

| Attempt | Target | CPU-minutes | Constraint no trial met | Nearest trial | fmin | fmax | overlap | fine_step | carries |
|---|---|---|---|---|---|---|---|---|---|
| 1 | `specs/dco_conv.toml`: every coarse step at every point | 24.7 | carries (best -1.05) | 371 | +9.46 | -0.40 | -8.50 (ff 125 C 1.26 V, step 0) | -1.10 (ss 60 C 1.14 V) | -1.95 |
| 2 | `specs/attempts/dco_conv_near.toml`: only the coarse steps with an end within 10 % of 500 MHz, as coarse_overlap | 21.8 | carries (best -2.52) | 355 | +51.34 | +9.50 | -17.77 (ff 0 C 1.26 V, step 1) | -0.62 (ss -40 C 1.14 V) | -3.09 |
| 3 | `specs/attempts/dco_conv_5_5.toml`: 5 coarse and 5 fine bits, overlap as in attempt 2 | 22.1 | carries (best -2.49) | 392 | -1.52 | -90.89 | -11.71 (ff -40 C 1.26 V, step 0) | +0.15 (sf 125 C 1.26 V) | -2.96 |

The nearest trial is the one with the least sum of violations. Attempt 1's is coarse 1.2/2.4 um at
L 0.6 um with 0.3/0.5 um units, fine 3.0/5.55 um at L 0.25 um with 0.3 um units at L 0.13 um. Attempt 2's
is coarse 0.7/1.3 um at L 0.45 um, fine 4.3/8.6 um at L 0.13 um.

### Why no trial meets the target

Two constraints pull the fine range apart, and the model's errors leave no room between them.

- The overlap is least at coarse step 0 or 1 at the fast points (ff at 0 to 125 C, 1.26 V), where 500 MHz
  lies at the slowest coarse codes. There the coarse step is at its largest, because each coarse code adds
  the same current to a small total. The fine range must exceed it by the 2.5 MHz margin.
- The fine step is largest at the slow points (ss and sf at -40 to 60 C, 1.14 V), where 500 MHz lies at
  the fastest coarse codes. A fine step in period is about twice as long at ss 125 C as at ff -40 C, and
  the first step of a coarse code is about 1.5 times the mean. The fine range must stay small enough that
  no step near 500 MHz passes 1.54 MHz (2 MHz less the model's 23 % error).
- The range must reach 9.6 % under 500 MHz at the fastest point, because the model predicts the slow
  codes up to 9.58 % low, which widens every coarse step.

The trade is seen in one line of the search space. With the coarse bank at 2.0/4.0 um (L 0.45 um) and
0.6/1.2 um units, fine units of 0.3 um at L 0.45 um, no trims, and the fine inverter's NMOS width w
(PMOS 2w, L 0.13 um), `size.Evaluator` on the target of attempt 2 gives:

| w (um) | overlap | fine_step | fmax | carries | supply_current (uA) |
|---|---|---|---|---|---|
| 3.0 | +18.74 | -1.86 | -17.44 | +1.28 | -76.5 |
| 3.5 | +12.81 | -1.52 | -15.68 | +1.05 | -79.2 |
| 4.0 | +8.00 | -1.13 | -14.26 | +0.89 | -87.5 |
| 4.5 | +4.01 | -0.87 | -13.12 | +0.78 | -89.2 |
| 5.0 | +0.63 | -0.64 | -12.20 | +0.69 | -84.4 |

At 5.5 um and wider the fine inverter's PMOS passes the characterised 10 um. As w grows the overlap falls
by about 4.5 MHz for each 0.5 um while the fine step gains about 0.25 MHz, so the overlap reaches its
margin while the fine step is still 0.6 MHz short. With every margin set to zero (the model taken as
exact, `build/size/zero.toml`, an analysis and not a target) the same line gives an overlap of +3.13 MHz
and a fine step 0.18 MHz short at 5.0 um, and a search of 400 trials (`--start designs/dco_conv.toml`)
came no nearer than a fine step 0.33 MHz and the carries 0.11 ps short. The wall therefore lies close to
the model's own figures, and the model's errors (9.6 % on frequency, 2.5 MHz on overlap, 23 % on the fine
step) put the target past it.

The carries meet their constraint with fine units at L 0.45 um (the line above, +0.69 to +1.28 ps), whose
input devices spread about half as much as at L 0.13 um at 0.3 um and a fifth as much at 4.8 um. The trials that come nearest to the other
constraints keep 0.13 um units, and no trial holds both.

### What would close it

- A smaller model error on the fine step and the slow codes (`model:step_targets`), which is what the
  pre-layout check's rounds are for (built since; section "Rounds against ngspice at 5 + 6 bits").
- A wider characterised fine inverter, whose PMOS the model holds to 10 um.

## Rounds against ngspice at 5 + 6 bits

`make size` at commit d87847a ran the sizer's three rounds on `specs/dco_conv.toml` (4 + 6 or 5 + 6
bits, coarse trims, 400 trials a round, seed 16), with the hand-sized 5 + 6 variant
`designs/dco_conv_5_6.toml` as the first trial. The three rounds are the three recorded attempts of the
rounds; `reports/sizing.md`, "Rounds", gives every margin, shift and sampled sigma.

| Round | What the search used | Trial checked | Short in ngspice |
|---|---|---|---|
| 1 | the committed models, sigma factor 1.8, every choice | 389 (5 + 6) | fmax -43.1 MHz, carries -5.16 ps |
| 2 | tt and ss 125 C refitted with 52 ring stages, sigma factor 3.31, round 1's bits, orders and lengths | 379 | fmax -16.1, overlap -5.0, fine_step (no figure), carries -3.38 |
| 3 | tt, ss 60 C and sf -40 C refitted with 100 more, sigma factor 1.99 | 278 | overlap -4.7 MHz, carries -2.56 ps |

### Why the rounds stop short

- No trial of any round met every constraint on the model. Each round checked the trial nearest to all of
  them, so every design checked was one the model already called short, and the rounds could only move the
  model, not the search's wall.
- The checked designs missed less with each round (fmax from -43.1 to +0.6 MHz), but the last one still
  missed the overlap at tt coarse step 0 by 4.7 MHz. Rounds 2 and 3 held round 1's discrete choices
  (coarse units at L 0.35 um with 0.35 um switches, fine units at L 0.45 um); whether other lengths overlap
  better at 5 + 6 was not searched after round 1.
- The carries miss at the fine carries of the fastest coarse codes. There a fine step is about 1 ps, and
  its sigma is 0.15 to 0.38 ps, so 4.5 sigma and four resolutions (0.29 ps) ask for 1 to 2 ps. The fine
  step near 500 MHz bounds the fine range from above at the slow points, and the fine range falls with
  the coarse code, so the fastest coarse codes get the smallest fine steps. At (31,7) to (31,8) the sampled
  sigma was 3.3 times the model's, and the sigma factor of the next round then held the whole fine bank
  to it.
- No trial of rounds 2 and 3 met the supply current on the model (best margins -88.5 and -73.3 uA), because
  the strong fine inverter that keeps the overlap costs current at the fast points. The check does not simulate
  the supply current; run500 measures it on the signed block only.

### What would close it

- A search that meets the model first: the rounds assume a feasible trial, and here the model's margins
  (9.6 % on fmin, 23 % on the fine step) rule out the region where the checked designs land.
- Fine carries judged per coarse code against the sampled sigma of that code, instead of one factor for
  every fine carry.
- The reduced ring, whose coarse unit can be made smaller than the fine range, so that every coarse step
  overlaps without an eleventh bit (plan, "Rings").
