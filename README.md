# Monodel

Monodel sizes digitally controlled ring oscillators (DCOs) on IHP SG13G2 and proves each design as a
signed-off block. The first block is `dco_conv`, a 500 MHz conventional DCO built from sg13_lv_nmos and
sg13_lv_pmos on a 1.2 V supply. Its specification is `signoff/dco.limits.toml`, a locked copy of the
clock platform group's limits.

## Commands

| Command | What it does |
|---|---|
| `make dco` | Sizes the default design from its target (`monodel size specs/dco_conv.toml`, from the committed models and mismatch table, with the design file as its first trial), then renders its netlist and draws its layout under `build/`, runs `monodel verify` on it, which predicts every code at every characterised corner point from the committed models (`models/`) and the extracted layout, and prints the margin of every row of the specification: the model's figure where the model gives one, and the last `signoff run`'s (`build/signoff/dco-conv`), with the prediction row worked out against that run's sweep. Last it prints the area and the rows that are still open. It stops at its first step while no trial meets the target (see "Sizing"). |
| `make test` | Builds every netlist and layout from source, checks the layout's symmetry (`make symmetry`), runs the project's own layout checks (`make checks`) and the kit's KLayout LVS deck (`make klayout-lvs`), plants the layout faults (`make layout-faults`), then runs pytest and `signoff run` on what it has just built, then the second methods on that run (`make methods`), and last the prediction of every code against that run's sweep (`make accuracy`). It fails when any of these fails or signoff says FAIL or ERROR. |

`make views` copies the freshly built netlist, benches, LEF and predicted tables over the committed ones
in `cells/`, `benches/`, `views/lef/` and `views/predicted/`. Run it after you change a design, a
template or a model, because signoff's rebuilt check compares the two.

While you size, the probe bench (`benches/probe.sp`) prints `f_mhz` and `idd_ua` at one code, 10 periods
in a 70 ns transient at a 10 ps maximum step. No row reads it, so `signoff run` leaves it out. Run it on
the extracted netlist, or on the schematic, with `signoff sim`:

    signoff sim signoff/dco.toml probe --corner tt,ss,ff --at c=0,15 --at f=0,63
    signoff sim signoff/dco.toml probe --schematic --corner tt --at c=8 --at f=32

`make probe-steps` runs it over every fine code of each coarse code whose fine range meets 490 to 510 MHz,
at tt, ss and ff, and prints the largest fine step there with its codes (about 10 minutes on 8 cores).
`make unit-study` prints the drive per um of a branch stack against its width at each corner, which sets
the narrowest unit weight. Every simulation uses the KLU solver (`[spice] options` in `signoff/dco.toml`).

## Tools you need

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction, LEF, the specification's rows and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. |
| KLayout with the SG13_dev PCells | Layout (`klayout -zz -r`, with `KLAYOUT_PATH` at the kit's klayout folder) |
| ngspice, Magic, Netgen | Simulation, extraction and LVS inside signoff |
| The kit's KLayout LVS deck | `make klayout-lvs` (`run_lvs.py --run_mode=deep` under the kit's klayout folder), which signoff does not run |
| Python 3.11 | The `monodel` package; `make venv` installs its packages into `.venv` |

Set `PDK_ROOT` to the folder that holds `ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2` for ngspice.

## The block

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground |
| EN | input | high runs the ring, low stops it (OUT low) |
| C3 to C0, CB3 to CB0 | input | coarse code and its complement, on delay cells 1 and 2 |
| F5 to F0, FB5 to FB0 | input | fine code and its complement, on delay cell 3 |
| OUT | output | buffered ring output, specified into 10 fF |

The ring is three delay cells and an AND gate with EN. Each delay cell is a fixed inverter in parallel with
binary-weighted branches, as in "Low Power CMOS Digitally Controlled Oscillator", Section II, Fig. 2 and
Fig. 3. A branch is a PMOS and an NMOS stack of an input device and a switch, with the switch at the rail.
The switches are 1 um long, so that a code change settles within one period (see "Code sweep").
OUT is buffered by two inverters from s0, the enable gate's output, so a stopped clock sits low. The fine
cell's output s3 clocks the code register in the sweep. The inner nets s0 (AND output), s1, s2 and s3 are
labelled in the layout for the benches.

The fine weights are binary in drive. The unit is 0.3 um, and weights 4 to 32 are trimmed to 0.96, 0.96,
0.93 and 0.90 of their binary width, because wider fingers drive more per um. The stop bench
(`benches/stop.sp`) lets the ring run, drops EN and checks that OUT sits low 4 ns later, at every corner
(row stop_level of `signoff/dco.toml`).

## Code sweep

`rtl/dco_ctrl.v` is the block's control register and decoder. It holds the code (coarse major, fine
minor), loads it, steps it, and drives C, CB, F and FB, so the block needs no inverters for the
complements. In the sweep bench it runs inside ngspice through d_cosim. `make cosim` (part of `make build`)
compiles it with `ngspice -- vlnggen` into `build/cosim/dco_ctrl.so`, with the design's bit counts.

| Port | Direction | Function |
|---|---|---|
| clk | input | loads or steps on the rising edge |
| load, code_in | input | load code_in on the next edge (highest priority) |
| step | input | step the code by one every hold_in edges |
| hold_in[3:0] | input | edges a code is held for |
| last_in | input | last code; the edge after its hold sets done instead of stepping |
| c, cb, f, fb | output | coarse and fine code and their complements |
| done | output | high once the last code has been held |

d_cosim maps each vector to the SPICE port list most significant bit first, in the order of the compiled
model, which lists ports of up to 8 bits before wider ones. `tests/test_dco_ctrl.py` pins that order, the
hold and the end flag.

The sweep bench (`benches/sweep.sp`, rendered from `templates/bench/sweep.sp.j2` by `monodel render`)
clocks the register from s3, the fine cell's output, through an adc_bridge at half the supply. The
bridges and the register switch within 10 ps and ramp in 20 ps, so a new code is on the pins about 60 ps
after s3 rises, well before the next controlled stage (cell 1, output s1) starts to switch. Each code is
held for two periods. The first period after a code change is not the code's own period: the switches'
gates push charge into the branches' inner nodes, which moved the first period by +14 to -37 ps at the
carries, while the second period matched the settled one within 0.1 ps (report "dco_conv: sizing attempts
for the fine bank", attempt 9). The bench records OUT, s3, s1 and every code pin with wrdata, and the run
stops on the register's done flag.

The bench's command, `python -m monodel.bench.sweep_run`, runs the deck in eight slices of the code range
side by side, one ngspice thread each, so that the three corners take about ten minutes on 8 cores; each slice
starts the ring at its first code. `monodel.bench.sweep` then reads each slice's record and times the
second period of each code on s3, from one rising edge to the next. It keeps the period only if every
code pin lies within 5 % of its rail throughout, and it fails when a code has no such period, when codes
come out of order or a code is held for other than two periods, when s3 does not swing to within 10 % of
both rails in a period of the code (a runt that the register would count as an edge), or when a pin
settles after s1 starts to switch. The command fails when a slice's ngspice exits non-zero or prints an
error, or when the slices do not join code to code. It prints the figures of the specification and writes
`sweep_table.csv` (period, frequency and the first period after the change, for every code) into the run
folder.

| Figure | Meaning |
|---|---|
| fmin_mhz, fmax_mhz | lowest and highest frequency over the codes |
| nearest_err_mhz | distance from 500 MHz to the nearest code |
| fine_step_mhz | largest frequency change of one fine step with either end within 490 to 510 MHz |
| reversals | fine steps (coarse held) and coarse steps (fine held) that lower the period by no more than the resolution |
| min_step_ps | smallest period decrease over those steps |

`.ci/run` on a clean clone of commit 8cad52b measured, on the extracted netlist:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| fmin_mhz | 329.18 at (0,0) | 225.48 at (0,0) | 465.90 at (0,0) | at most 500 |
| fmax_mhz | 844.64 at (15,63) | 578.32 at (15,63) | 1192.74 at (15,63) | at least 500 |
| nearest_err_mhz | 0.349 at (4,25) | 0.029 at (12,24) | 0.247 at (0,39) | at most 1 |
| fine_step_mhz | 1.749, (5,0) to (5,1) | 1.778, (14,1) to (14,2) | 1.010, (0,31) to (0,32) | at most 2 |
| reversals | 0 | 0 | 0 | 0 |
| min_step_ps | 1.118, (15,61) to (15,62) | 1.628, (15,62) to (15,63) | 0.685, (15,59) to (15,60) | at least 0.5 (stretch) |

The table holds at the three corners only. At ss 1.14 V the fine step grows as the temperature falls,
and the fine_step row fails at 27 C (2.09 MHz, (10,31) to (10,32)) and at -40 C (2.39 MHz, (8,31) to
(8,32)), both at the fine carry 31 to 32. At ff 1.26 V the nearest row fails at -20 and 50 C (see
"Coarse overlap"). Both ss figures come from `signoff sim signoff/dco.toml sweep --corner ss --at
temp=-40,27` at commit 11330a7, and the probe bench agrees within 0.02 MHz on each step. Away from the
corners the sweep's prediction figure is compared with the corner's own predicted table, so it means
nothing there. The crossings and the ss and ff sweeps at 0 and 60 C are not run yet (`reports:crossings`).

The sweep also prints the largest first-period error, the first period after a code change against the
kept one. `make test` at commit bd92e2f, which ran each corner as one slice, found it at -36.6 ps at tt,
(8,0), +33.8 ps at ss, (0,32), and -34.0 ps at ff, (4,0). It is what a loop that changes the code sees in
the period after a carry, and the datasheet will state it. A code that starts a slice has no first-period
figure, because its slice starts the ring there.

Two runs check the figures. The report "Sweep resolution" runs slices again at a 2 ps step and with four
periods a code: a step moves by at most 0.073 ps, which the command takes as its resolution
(`--resolution-ps` in `signoff/dco.toml`), and an absolute period by at most 0.88 ps (0.1 %, at ff) from
the 10 ps step. The probe bench, a plain measurement of ten periods of OUT at one code, agrees with the
sweep's kept period within 0.016 % at 48 codes, the carries (c,0), (c,31), (c,32) and (c,63) at coarse
codes 0, 7, 8 and 15 at each corner (`python -m monodel.bench.crosscheck` on the tables of the 8cad52b
run and on `signoff sim signoff/dco.toml probe --corner tt,ss,ff --at c=0,7,8,15 --at f=0,31,32,63`, run
on a copy of commit bd92e2f, whose netlist and layout are the same). The report "Bench cost" holds the CPU
time of every sweep run.

The bench takes `start`, `last`, `hold` and `step_ps` parameters, so you can run a slice:

    signoff sim signoff/dco.toml sweep --corner ff --at start=960 --at last=1023
    signoff sim signoff/dco.toml sweep --corner tt --at start=504 --at last=520 --at hold=4

`make sweep-resolution` runs the slices of the report "Sweep resolution" and writes it
(`reports/sweep_resolution.md`). `make cost` reads the sweep's CPU time from the logs of the last
signoff run, times every other bench with `signoff sim` one corner at a time, and writes the report
"Bench cost" (`reports/bench_cost.md`).

## Supply current and enable

Two benches work at the code nearest 500 MHz, which each finds for itself at its own corner. The code
pins are static sources, set with `alter` in the deck's control block, and every trial starts the ring
from a stopped state (EN low at time zero). The first period after EN rises is longer than the settled
one, so a trial times the second period of OUT, from one rising edge to the next.

The coarse codes overlap, so frequency does not rise with the whole code across a coarse step: (5,0)
lies below (4,32) at tt. A search over the whole 10-bit code would stop at the first crossing of
500 MHz and miss a nearer code in a lower coarse code. The search therefore runs in three steps:

1. Successive approximation on the coarse code at fine code 0, for the largest coarse code at or below
   500 MHz.
2. Successive approximation on the fine code inside that coarse code. Both ends of the last step are
   timed.
3. The top fine code of the next lower coarse code is timed. While it still lies above 500 MHz, that
   coarse code's fine range holds a crossing too and is searched in the same way.

Every timed code is a candidate, and the nearest to 500 MHz wins. At ss 500 MHz lies inside the ranges of
coarse codes 12, 13 and 14, so the search times three times as many codes there as at tt and ff.

| Bench | After the search | Prints |
|---|---|---|
| run500 (`benches/run500.sp`) | 22 periods at the code, the last 20 measured | `code`, `f_mhz`, `err_mhz`, `idd_ua` (mean supply current, OUT into 10 fF), `duty_pct` (OUT high time over the period) |
| enable (`benches/enable.sp`) | 8 periods at the code, EN falls, EN rises again 30 ns later | `off_edges` (OUT crossings of half the supply, either sense, from 5 to 25 ns after EN falls), `start_ns` (EN rising to OUT's first rising edge) |

Both are rendered from `templates/bench/run500.sp.j2` and `templates/bench/enable.sp.j2`, which share
the search in `templates/bench/nearest500.inc.j2`. A trial runs for 8 ns, and again for 16, 32 and 64 ns
until OUT has risen often enough, so a code under about 35 MHz cannot be timed. A bench that never sees
the ring run prints no figure, so its row fails, and enable prints no figure either when OUT did not
toggle in the four periods before EN fell. You can run them alone:

    signoff sim signoff/dco.toml run500 --corner tt,ss,ff
    signoff sim signoff/dco.toml enable --corner ss

`.ci/run` on a clean clone of commit d2cffe1 measured, on the extracted netlist:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| code | 281, (4,25) | 792, (12,24) | 39, (0,39) | the sweep's nearest |
| f_mhz | 499.655 | 499.977 | 500.240 | |
| idd_ua | 198.6 | 185.4 | 251.1 | at most 400 |
| duty_pct | 49.99 | 47.38 | 51.01 | 45 to 55 (stretch) |
| off_edges | 0 | 0 | 0 | 0 |
| start_ns | 0.387 | 0.556 | 0.274 | |
| codes timed by the search | 11 | 33 | 11 | |

Between the schematic and the extracted netlist the frequency at (4,25) falls by 20 % but the supply
current by only 7 % (212.6 uA at 626.9 MHz against 198.5 uA at 499.7 MHz, `signoff sim` of the probe
bench at tt), because the wiring slows the edges and each stage conducts from rail to rail for longer.
So idd is compared with a simulation, not with C V f (review row R4).

`make methods`, the last step of `make test`, checks these figures against a second simulation of the
same code on the same run (`monodel.bench.methods`):

| Figure | Second method | Limit |
|---|---|---|
| The sweep's kept period | The probe bench, ten periods of OUT at static code inputs | 0.1 % |
| run500's idd_ua | The lumped bench: the schematic with every extracted wiring capacitor to ground at both its nets | 25 % |
| run500's code | The sweep's nearest code at the same corner | the same code, or a near tie within 0.5 MHz |

The lumped bench (`python -m monodel.bench.lumped`, a command bench that `signoff sim` runs) matches each
extracted net to its schematic net by name, and the few nets the extractor leaves unnamed (branch inner
nodes) by the devices on them. It sets `pre_layout=0` on the schematic's devices, as the extractor does.
The kit's models add their own estimate of the layout's overlap capacitance when `pre_layout` is 1, their
default, and with that estimate and the extracted wiring both in, the schematic ran at 431.4 MHz against
499.7 MHz for the extracted netlist (`signoff sim` at tt, code (4,25)). The report "Second methods for
run500 and the sweep" (`reports/second_methods.md`) holds the figures of the d2cffe1 run: the periods
agree within 0.008 % and idd within 3.0 %, and run500's code is the sweep's nearest at every corner. The
lumped schematic runs 3 to 6 % fast. The wiring's resistance explains less than 1 % of that: with its 581
resistors set to 1 mOhm the extracted netlist ran at 503.5 MHz against 499.7 MHz (an ngspice run of the
tt probe at (4,25) outside the project). The rest is not traced. The likeliest cause is that the
schematic's devices take their drain and source areas from the kit's defaults, not from the layout.

## Delay model

Monodel predicts the period of a ring from a per-branch delay model. Each stage's rise and fall are
charge over current, summed over the stage's parts (the fixed inverter and each branch, on or off), and
grow with the transition of the edge that drives the stage:

    own   = (C_fixed + sum C_branch + C_wire + C_in,next) * (VDD / 2) / (I_fixed + sum I_branch,on)
    delay = t0 + sqrt(own^2 + b * own * tin) + (k + m * ln r) * tin
    tout  = sqrt((a * own)^2 + c * own * tin) + (p + q * ln r) * tin

C and I are per um of width, fitted per family, edge and corner point; a branch's drive is its current
per um times its width less e on each finger's edge. `tin` is the 20 to 80 % transition of the edge that
drives the stage and `tout` the one it hands on; round the ring the transitions are solved to a fixed
point. `r` is the opposing side's current over the driving side's, so the term in `ln r` moves the
switching threshold with the code's P to N drive. The coefficients of a stage are its conducting parts'
own, weighted by their current. The period is the sum of every stage's rise and fall.

The model refuses a stage outside what was characterised, on every axis it reads: each part's width
against its family's, and the stage's input transition, load per um of drive, P to N ratio and branch to
fixed drive against the ranges of its families' rows. The error names the stage, the edge, the axis and
the range (`s3 fall: tin_ps = 1669 lies outside inverter_0.13's characterised 17.64 to 1500`).

| Command | Reads | Writes |
|---|---|---|
| `make characterise` (`monodel characterise`) | the kit's mos_tt, mos_ss, mos_ff, mos_sf and mos_fs at -40, 27 and 125 C and 1.14, 1.2 and 1.26 V, and mos_tt at 1.2 V, mos_ss at 1.14 V and mos_ff at 1.26 V at 0 and 60 C (51 points) | `data/char/mos_*.csv` |
| `make fit` (`monodel fit`) | `data/char`, and `build/extracted/dco_conv.spice` when signoff has extracted the block | `models/mos_*.json`, `models/wiring_dco_conv.json` |
| `make verify` (`monodel verify`) | the models, and the layout just built, which it extracts with `signoff extract` | `build/predicted/dco_conv.{tt,ss,ff}.csv`, committed as `views/predicted/` |
| `make accuracy` (`monodel verify --run`) | those, and the sweep tables of the last `signoff run` | each corner's share of codes within 10 % and every code that misses; the step figures against the sweep's (every coarse code's fine range and overlap, the fine_step figure, the steps whose sign differs, every step of the monotonic_mismatch code set) with the worst code of each; `build/verify/*.compare.csv` and `*.steps.txt` |
| `make accuracy-report` (`monodel.accuracy`) | the same, and the `stages` bench at eight codes a corner | `reports/prediction_accuracy.md` and its plot |
| `make table2` (`monodel.reference`) | the tt model | `reports/reference_table2.md` |

`make dco` reads the committed models, so it never runs the characterisation. `make verify` and
`make accuracy` are steps of `make test`.

### Verification of the prediction

The specification's row `prediction` asks for at least 90 % of codes whose predicted frequency lies
within 10 % of the extracted netlist's ngspice frequency, at tt, ss and ff. `monodel verify` predicts
every code at each corner of the specification with the wiring of the layout's extracted netlist, never
the estimate, and writes one table a corner (c, f, f_mhz). Its header names the design file and each
model file with its SHA-256, and the wiring it used. The sweep bench reads the committed table of its
corner before it simulates, and refuses a table that is missing, garbled, made for another design or
another version of the design or models, or short of a code. After the sweep it prints
`predict_within_10pct` and every code that misses, with both frequencies. The error of a code is its
predicted frequency over the simulated one, less 1, so a model that runs fast has positive errors.

The `stages` bench (`benches/stages.sp`) prints the delay of every stage's rise and fall at one code,
from the half-supply crossing of its input to that of its output, once round the loop after 10 ns. It also
prints each ring net's transition from 20 to 80 % of its own swing, with the net's low and high, because
s2 does not reach the rails at coarse code 0:

    signoff sim signoff/dco.toml stages --corner tt --at c=15 --at f=63

`reports/prediction_accuracy.md` compares those delays and slews with the model's edges at eight codes a
corner, and `make accuracy` prints the model's step figures against the sweep's (the fine range of every
coarse code, every coarse overlap, the fine_step figure, the steps whose sign differs and every step of
the monotonic_mismatch code set), each with its worst code.

| Corner | Codes within 10 % | Largest error | Worst fine range | Worst overlap, model / sweep | fine_step, model / sweep |
|---|---|---|---|---|---|
| tt | 1024 of 1024 | -9.13 % at (0,17) | -10.2 % at c = 0 | -2.18 / +2.42 MHz at c = 1 | 1.350 / 1.750 MHz |
| ss | 1024 of 1024 | -9.04 % at (0,17) | -11.2 % at c = 0 | -1.98 / +1.82 MHz at c = 1 | 1.557 / 1.778 MHz |
| ff | 1024 of 1024 | -9.58 % at (0,33) | -14.1 % at c = 0 | -1.33 / +2.08 MHz at c = 1 | 1.112 / 1.009 MHz |

These figures come from `make accuracy` on the sweep of `make signoff` on the working tree of commit
4ec1731 (design, layout and benches as committed), with the models fitted on the tables of this change.
The model runs slow at the low coarse codes and meets the prediction row at every code, but it misses the
step targets of the plan (within 4 % on every code's frequency, 5 % on a fine range, 2 MHz and the same
sign on an overlap, 10 % on the fine step); `reports/delay_model.md`, "Step figures", records four attempts, and the row
`model:step_targets` stays open.

A characterised stage sits in a chain: a shaping inverter, a twin of the stage, the stage, a load stage
and the load's own load. The twin gives the stage an input edge of its own kind, and ammeters on the
stage's input and output give the input and load capacitance as charge over the supply. The second cycle
is measured, because an off branch's floating inner node keeps charge from the first. Every stage runs at
two loads (a 0.6/0.3 um and a 9.6/4.8 um inverter), and at the heavy load once more with the heavy load on
its input too, which slows its input edge. A subset runs at an extra load (a 38.4/19.2 um inverter, about
80 fF), because s2 drives 122 fF per um of NMOS at coarse code 0. Branches sit beside two reference inverters, 1.2/0.6 um at
L = 0.13 um and 0.6/0.3 um at L = 0.45 um, because branch parameters fitted beside one strong inverter
predicted a weak cell's delay 35 % long.

A subset of each family is also driven by an ideal ramp in place of its twin, at 50, 150, 400, 900 and
1500 ps from 20 to 80 % of the supply: the ring's edges take 58 to 1422 ps (`reports/delay_model.md`).
Every row records the transition of the input edge that makes each output edge and the output's own
transition, both from 20 to 80 %, and its drive (`twin` or `ramp`). The fit reads every row. The
reader refuses a row whose stage lies outside the declared ranges: widths 0.3 to 80 um, lengths 0.13 to
2 um, input transitions 5 to 4800 ps, and the four loads.

| Family | Lengths (um) | Sizes (um) | Ramp rows | Held back from the fit |
|---|---|---|---|---|
| fixed inverter | 0.13, 0.25, 0.35, 0.45, 0.6 | eight P/N pairs from 0.6/0.3 to 10/5, with ratios from 1 to 4; five of them at the extra load | 0.6/0.3 and 5/2.5 at the small load, 1.2/0.6 and 10/5 at the heavy load, 0.6/0.3 at the extra load (2400 ps) | 1.6/1.0 |
| branch (input device, switch), both stack orders | (0.13, 0.13), (0.13, 0.5), (0.13, 1.0), (0.13, 2.0), (0.35, 0.35), (0.45, 1.0) | four widths beside each reference, from 0.3/0.3 to 19.2/19.2 beside the strong one and to 9.6/4.8 beside the weak one, off and on; at (0.35, 0.35) also 40/40 and 80/80 beside the strong one, on | each reference alone at the heavy load, and with its widest branch on at the heavy load and off at the small load; at (0.35, 0.35) also 40/40 and 80/80 so; the weak reference with its widest branch off at the extra load (2400 ps) | pairs of branches on together, one on and one off, both off, at a third load |
| NAND2 and AND2 (the enable gate) | 0.13, 0.35 | seven P/N pairs to 4.8/3.6; four of them at the extra load | 0.6/0.45 at the small load, 2.4/1.8 and 4.8/3.6 at the heavy load, 1.2/0.9 at the extra load (2400 ps) | 1.6/0.8 |

## Sizing

`monodel size specs/dco_conv.toml` (`make size`, the first step of `make dco`) sizes the conventional ring
from the per-branch model at every characterised point: five processes at -40, 27 and 125 C and 1.14, 1.2
and 1.26 V, and tt, ss and ff at 0 and 60 C (51 points). The target file holds the target frequency, the
trial count, the seed, the choices and the margins. The limits come from `signoff/dco.limits.toml`. The
search is optuna's TPE sampler with the target's seed and trial count. A trial that misses a constraint
scores 1000 plus its violations, each in units of the constraint's scale, so the search looks for a design
that meets every constraint before it lowers the supply current.

| Choice | Range in `specs/dco_conv.toml` |
|---|---|
| Bits | 4 or 5 coarse and 6 fine (10 or 11 code bits) |
| Stack order of each bank | switch at the rail or at the output |
| Fixed inverter of each bank | L of 0.13 to 0.6 um, NMOS width on a 0.05 um grid, P to N ratio 1 to 2 |
| Branch unit of each bank | one of the six characterised (L, switch L) pairs, NMOS width, P to N ratio |
| Fingers | the bit from which a branch is two fingers, at most 4.8 um each |
| Trims | coarse weights 4 and up and fine weights 4 to 32, 0.85 to 1.0 |

| Constraint | Where | Met on the model when |
|---|---|---|
| fmin | every point | the slowest code lies at least 9.6 % under 500 MHz |
| fmax | every point | the fastest code lies at least 1.3 % over 500 MHz |
| overlap | every coarse step at every point | f(c,63) - f(c+1,0) is at least 2.5 MHz |
| fine_step | every point, the coarse codes whose range meets 490 to 510 MHz | no fine step with an end there is over 1.54 MHz |
| carries | the monotonic_mismatch code set at tt, 27 C, 1.2 V | the decrease over 1.35 is at least 4.5 times 1.8 sigma plus 0.29 ps (after round 1, the sampled ratio in place of 1.8) |
| supply_current | every point, the coarse end nearest 500 MHz | the C V f estimate at 500 MHz is at most 302 uA |
| area | estimate from the device columns | at most 5000 um2 |
| devices | the schematic | at most 110 transistors |

Each margin is the model's measured error on that figure, taken on the side that would fail the limit,
and the target file names the run that measured it. The fmin margin is 9.6 % because the model predicts
the slow codes up to 9.58 % low. The sigma of a step is the root sum over the branches that switch of the
period's sensitivity to each branch's drive, rise and fall apart, times the drive sigma of its input
devices from the mismatch table. A coarse branch counts in both coarse cells. That sigma came out 1.74
times low against the probe bench over 30 mismatch samples at one major carry, hence the factor 1.8.

### Rounds against ngspice

`make size` runs `monodel size specs/dco_conv.toml --start designs/dco_conv_5_6.toml` in up to three
rounds. Each round searches (400 trials, seed 16) and checks the chosen trial in ngspice. Where no trial
meets every constraint on the model, the round checks the trial nearest to all of them, because the
model's margins can be wrong either way. The check does this:

1. It draws and extracts the candidate (`monodel.bench.candidate`, seconds) and runs its schematic with
   each device's extracted diffusion and the ring nets' extracted wiring, at the codes where each
   constraint binds and at the point where the model puts its least margin.
2. It samples the least coarse and fine carry (in sigmas of the model), and at 5 + 6 bits the carries
   (15,0) to (16,0) and (15,63) to (16,63), over 30 fixed-seed mismatch draws of that schematic at tt
   (`monodel.bench.carry_sigma`). The carries margin uses the sampled sigma; the other steps take the
   model's sigma times the largest sampled ratio.
3. It runs the binding codes on the schematic and on the extracted netlist at tt, ss and ff, and makes
   each figure's shift at its worst corner part of the margin.

A round accepts the design when every simulated margin is at least 0. Otherwise each short row's stage
edges at up to 12 checked codes a point join the fit as characterised stages (`monodel.bench.ring_rows`,
each ring stage weighted 16 times), the next search holds the checked design's bits, stack orders and
lengths, and it takes the sampled sigma ratio in place of the target's 1.8. After three rounds the sizer
fails and names the rows that are still short; the row `size:dco_conv` holds them.

An accepted design is written to the target's design file, `designs/dco_conv_sized.toml`, with a header
that says `monodel size` generated it and names the target, seed, trial count and commit. CI signs the
hand-sized `designs/dco_conv.toml` (4 + 6 bits) until a sized block of either ring is laid out and signed.
`monodel size TARGET --check DESIGN` runs the check of one design and searches nothing; `--no-layout`
checks the schematic with estimated wiring instead. `--report FILE` writes every round's margins as a
Markdown table.

`make size` at commit d87847a ran three rounds in 323.5 CPU-minutes (60 minutes on 8 workers) and failed
with the overlap (-4.7 MHz at tt coarse step 0) and the carries (-2.6 ps) short in ngspice after round 3.
No trial of any round met every constraint on the model, so each round checked the nearest one, and
`designs/dco_conv_sized.toml` was not written. `reports/sizing.md`, "Rounds", gives every round's
predicted and simulated margins, the shifts and the sampled sigmas, and `reports/dco_conv_attempts.md`,
"Rounds against ngspice at 5 + 6 bits", the analysis.

`python -m monodel.bench.code_cost` times one code for 70 ns at tt on a candidate's extracted netlist
beside the signed block, and `python -m monodel.bench.ci_estimate` turns the ratio into CI minutes by
signoff's two phases. The eleventh bit lands in CI only when that estimate is inside 45 minutes on
8 cores (`budget:eleven_bits`).

`make mismatch` (`python -m monodel.mismatch`) writes `data/mismatch/unit_tt.csv`: 200 mismatch samples
(`mos_tt_mismatch`, 27 C, 1.2 V, fixed seeds) of one finger of every branch stack (n and p, both orders, the
six (L, switch L) pairs, 0.3 to 4.8 um) and of the input device alone with its source at the rail, each
at full drive into half the supply. The sizer reads the input device's rows. During an edge the inner
node of a branch holds its charge at the rail, so the input device sets the pull, while at DC the switch
shares it (2.86 against 5.28 % for the 0.3 by 0.13 um NMOS). `--check` compares the stack rows with a
Pelgrom estimate from the kit's mismatch parameters.

`make precheck` simulates the design's schematic, with the estimated wiring on s0 to s3, at codes (0,0)
and (15,63) at tt, and prints each code's `f_mhz`. Each code runs from a stopped ring and is timed from
the 3rd to the 5th rise of s3. `python -m monodel.bench.precheck DESIGN --point ss,-40,1.14 --codes 0,0
7,31` runs other codes and points. A code costs about 1.6 CPU-seconds at tt. With estimated wiring and no
diffusion the schematic runs 9 to 12 % slower than the extracted layout; with the layout's diffusion and
ring wiring it runs 7 to 10 % faster, because the inner nodes' wiring is left out.

## Coarse overlap

The coarse_overlap row is the project's own, in `signoff/dco.toml`. The code nearest 500 MHz moves across
coarse boundaries as the temperature changes, so the row holds at -40, 0, 27, 60 and 125 C at each corner,
15 points in all. The overlap bench (`benches/overlap.sp`, from `templates/bench/overlap.sp.j2`) times both
ends of every coarse step, f(c,63) and f(c+1,0). Each code is set on static sources with `alter`, the ring
starts from a stopped state and its second period of OUT is timed. Among the steps with either end within
450 to 550 MHz, the bench prints the least overlap as `coarse_overlap_mhz` and its step as
`coarse_overlap_step`. It prints no figure when no step has an end in that window or a code does not run
three periods, and the row then fails. You can run it alone:

    signoff sim signoff/dco.toml overlap --corner tt,ss,ff

`signoff sim` at commit 22a7292 measured on the extracted netlist (MHz, least step in parentheses):

| Corner | -40 C | 0 C | 27 C | 60 C | 125 C |
|---|---|---|---|---|---|
| tt | 12.20 (2) | 9.27 (2) | 16.11 (3) | 13.42 (3) | 11.88 (4) |
| ss | 23.41 (5) | 26.05 (6) | 28.76 (7) | 27.96 (7) | 32.76 (9) |
| ff | -12.42 (0) | -15.34 (0) | -17.06 (0) | -6.73 (1) | -10.73 (1) |

The hand-sized design misses the row at ff at every temperature (`dco:spec:coarse_overlap`). At ff -40 C
step 0 leaves a gap from 510.2 to 522.7 MHz, so the nearest row still passes there while this row fails.
At other ff temperatures a gap holds 500 MHz and the nearest row fails as well. The sweep at ff 1.26 V
puts the nearest code 6.98 MHz from 500 MHz at -20 C, between (0,63) at 492.99 MHz and (1,0) at
506.98 MHz, and 1.07 MHz at 50 C, between (1,63) at 495.05 MHz and (2,0) at 501.07 MHz, against the
row's 1 MHz. The miss at 50 C (0.27 ps of period) is smaller than the 0.88 ps by which a 10 ps step
moved an absolute period in the report "Sweep resolution", so (2,0) was run again on a copy of the probe
bench at a 2 ps step, which read 501.05 MHz. The sweep ran at commit 11330a7:

    signoff sim signoff/dco.toml sweep --corner ff --at temp=-20,50

The planted fault coarse_gap (`tests/faults/coarse_gap.patch`) draws the coarse branches at twice their
width and the fine branches at the narrowest finger, and gave -28.2 to -100.0 MHz at all 15 points.
While the row fails without the fault, signoff can't judge the fault (`dco-conv:faults:coarse_gap`). The
row's 15 points take 10.7 CPU-minutes alone on an idle machine, past the plan's 10
(`budget:coarse_overlap`).

## Noise, jitter and supply sensitivity

Three benches work at the code nearest 500 MHz, which each finds with run500's search at its own corner.

| Bench | Corners | Method | Prints |
|---|---|---|---|
| jitter (`python -m monodel.bench.jitter`) | tt, ss, ff | trnoise sources sized from .noise, sampled every 20 ps, then a noisy and a noiseless transient side by side at a 10 ps step: 20 periods to settle, 160 timed on OUT's rising edges | `period_jitter_ps` (RMS of the periods about their mean), `floor_jitter_ps`, `periods`, `sample_ps`, `step_ps`, `code`, `f_mhz` |
| pnoise (`python -m monodel.bench.pnoise`) | tt | impulse sensitivity of each ring net from short noiseless transients, with the .noise densities | `pn_1mhz_dbc` and its white part, and the sensitivity figures |
| supply (`benches/supply.sp`, from `templates/bench/supply.sp.j2`) | tt | the code at 1.14, 1.2 and 1.26 V, each from a stopped state, 10 periods timed after 3 | `sens_pct_per_pct`, `f_low_mhz`, `f_nom_mhz`, `f_high_mhz`, `code` |

`monodel.noise` sizes the sources. It finds the DC operating point of the block at the code with EN high.
A ring has no stable DC point, so this is its balanced point, where every stage sits at its switching
point. Each transistor is then copied alone into a deck at its own terminal voltages, and .noise gives its
drain current density from 1 kHz to 10 GHz. A fit of white + k / f^alpha to each density sets one trnoise
current source across the device's channel in a copy of the netlist. The copy's first line names the
sample time, the seed and the corner. The white amplitude is sqrt(S / (2 T)) for a sample time T, and the
1/f amplitude follows Kasdin's sequence, whose density is 2 A^2 T / (2 pi f T)^alpha. .noise does not run
with KLU, so the noise decks select the sparse solver.

The jitter bench fails when the noiseless run's jitter (the numerical floor) is not under a tenth of the
noisy figure, when fewer than 150 periods are timed, or when a run or a reader fails. Sources at zero
amplitude still break the time step at every sample, so the floor run keeps the noisy run's time grid.
ngspice fills the pool that trnoise draws from with its process id, and `.option seed` reseeds only its
uniform streams. Each noisy run is therefore ngspice as process 1 of a pid namespace of its own
(`unshare --pid --fork`), so two runs on the same extracted netlist print the same figure. A new
extraction orders the devices differently and draws another sequence.

You can run them alone:

    signoff sim signoff/dco.toml jitter --corner tt,ss,ff
    signoff sim signoff/dco.toml pnoise --corner tt
    signoff sim signoff/dco.toml supply --corner tt

`.ci/run` on a clean clone of commit 5fb8f32, pinned to two cores, measured on the extracted netlist:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| code | (4,25) | (12,24) | (0,39) | |
| period_jitter_ps | 0.725 | 0.963 | 0.602 | at most 2 |
| floor_jitter_ps | 0.0034 | 0.0011 | 0.0087 | under a tenth of the noisy figure |
| pn_1mhz_dbc | -102.38 | | | at most -90 (stretch) |
| sens_pct_per_pct | 1.899 | | | at most 1.0 (stretch, missed) |

At tt the figure of merit at 1 MHz is -162.6 dBc/Hz, with run500's 198.5 uA at 1.2 V. `make methods`
turns the pnoise bench's white phase noise into a period jitter (white FM, L(f) = f0^3 sigma^2 / f^2) and
compares it with the jitter bench at tt, within 30 %: 0.630 ps against 0.725 ps (-13.2 %) in the same run.

`python -m monodel.noise --check-stage RUN` checks the sources on one static stage, an inverter with its
input tied to its output (`tests/cases/noise_stage.spice`, 20 fF load), at tt. The output density of a
transient with the sources, by Welch's method, must match .noise within 1 dB from 300 MHz to 1 GHz, where
the output is white.
`tests/test_noise.py` runs it, and runs it again on a copy patched by
`tests/faults/noise/double_source.patch`, which doubles one source, and that copy must fail.

The report "Noise and jitter" (`reports/noise_jitter.md`) holds the figures, the sample-time check and the
comparisons of the phase noise.

## Layout

`monodel layout` runs `monodel/layout/draw.py` in KLayout. Devices are the kit's PCells, one finger each,
placed in chains that share diffusion. PMOS sit in one NWell row above the NMOS row. Gates are contacted on
Metal2 tracks in the channel between the rows: the ring's nets in the middle on a wider pitch, the static
code lines on either side. A PMOS output stripe and the NMOS one below it are joined by a Metal3 vertical
through the channel. Other stripes are strapped outward to the rails or to tracks above and below the
rows. Metal3 columns in the gaps between chains carry the code pins to the top (CB, FB) and bottom (C, F,
EN, OUT) edges.

The cells are placed in the order cell 2, cell 1, AND gate, buffer, cell 3, which folds the ring so that no
ring net runs across the whole block. In each delay cell the weights of 8 and more are two fingers of half
width, one on either side of the cell's centre line, with the largest innermost, and the three single-finger
weights sit in the middle. Each row ends in a dummy that shares the end device's outer diffusion, with every
pin on the rail. A closed ring of substrate taps encloses the block and a tap strip sits in the NWell. The
LEF is written from the GDS. `make symmetry` checks that each weight's centroid lies within one finger pitch
of its cell's centre line (a two-finger weight within 5 nm) and that each row-end dummy shares its stripe.

## Layout checks

Three checks of the project's own read the GDS. Each prints what it measured, exits 1 on a violation and
2 on input it cannot read. `make checks` runs them on the built block.

| Check | Command | Fails when | dco_conv |
|---|---|---|---|
| guard ring | `python -m monodel.layout.guard_ring GDS` | the substrate taps (Activ under pSD outside NWell) are not one shape with one hole, the ring carries no contact, or a transistor's Activ is not inside the hole | one loop, 85.610 by 29.580 um, 0.780 um wide, 1332 contacts; 52 transistor Activ shapes (96 gates) inside, the nearest 1.700 um from the ring |
| LU.b | `python -m monodel.layout.latchup GDS` | some part of an N+ area outside a well lies more than 20 um from a contacted substrate tie (Euclidean, to 1 nm) | largest distance 6.020 um |
| wide-metal spacing | `python -m monodel.layout.wide_metal GDS` | a facing edge is under 0.22 um from Metal1 wider than 0.3 um (any run), under 0.24 um from Metal2 to Metal5 wider than 0.39 um (run above 1 um), under 0.6 um from Metal1 to Metal5 wider than 10 um (run above 10 um), or under 5 um from TopMetal2 wider than 5 um (run above 50 um) | Metal1: 2 wide shapes, smallest space beside them 0.570 um; no wide line on Metal2 or Metal3 |

The dco_conv column comes from `.ci/run` on a clean clone of commit 8cad52b. Each figure agrees with a calculation from
the boxes of the GDS: 6.020 um is the top of the NMOS row (y = 6.800 um) less the ring's inner edge (0.780 um),
and 0.570 um is the bottom of the ntap strip's Metal1 (26.130 um) less the top of a via pad below it
(25.560 um). `make klayout-lvs` runs the kit's KLayout LVS
deck on the block. The deck extracts the ring and the NWell strip as ptap1 and ntap1 devices, puts the
bodies on the substrate and well nets and keeps the row-end dummies, so its reference
(`build/lvs/TOP.cdl`, written by `monodel.layout.klayout_lvs`) is the rendered schematic, flattened, with
the bodies on those nets, the dummies from the device report and the two taps with the area and perimeter
measured on the GDS. The deck's script exits 0 on a mismatch, so the verdict is read from its log. At
commit 8cad52b all 96 devices (94 transistors after the deck joins each row's two dummies, and the two
taps) and 71 nets pair. The ptap1 area, 177.263 um2, is the ring's outer box less its hole,
85.61 by 29.58 um less 84.05 by 28.02 um.

`make layout-faults` patches each fault of `LAYOUT_FAULTS` in the Makefile into a copy of the project
(`build/faults/NAME`), draws the layout there and requires its check to exit 1:

| Fault | Patch | Check | What it measured at commit 8cad52b |
|---|---|---|---|
| ring_gap | right ring strip lifted by 5 nm | guard ring | the tap shape has no hole |
| no_bottom_taps | bottom ring strip left out | LU.b | 25.340 um |
| rail_near | VDD rail widened down by 0.53 um | wide-metal spacing | 0.210 um beside Metal1 |
| out_to_gate | signoff's LVS fault | KLayout LVS | netlists do not match |

## Status

The open rows, checks, views and reports are listed with their reasons in `signoff/pending`, which CI
prints. The review table of the plan's faults is `doc/design_review.rst`.
