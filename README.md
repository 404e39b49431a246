# Monodel

Monodel sizes digitally controlled ring oscillators (DCOs) on IHP SG13G2 and proves each design as a
signed-off block. The first block is `dco_conv`, a 500 MHz conventional DCO built from sg13_lv_nmos and
sg13_lv_pmos on a 1.2 V supply. Its specification is `signoff/dco.limits.toml`, a locked copy of the
clock platform group's limits.

## Commands

| Command | What it does |
|---|---|
| `make dco` | Renders the netlist and draws the layout of the default design (`designs/dco_conv.toml`) under `build/`, prints its area and the rows that are still open. |
| `make test` | Runs pytest, builds every netlist and layout from source, checks the layout's symmetry (`make symmetry`) and runs `signoff run` on what it has just built. It fails when signoff says FAIL or ERROR. |

`make views` copies the freshly built netlist and LEF over the committed ones in `cells/` and `views/lef/`.
Run it after you change a design or a template, because signoff's rebuilt check compares the two.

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
OUT is buffered by two inverters from s0, the enable gate's output, so a stopped clock sits low. The fine
cell's output s3 clocks the code register in the sweep. The inner nets s0 (AND output), s1, s2 and s3 are
labelled in the layout for the benches.

The fine weights are binary in drive. The unit is 0.3 um, and weights 4 to 32 are trimmed to 0.96, 0.96,
0.93 and 0.90 of their binary width, because wider fingers drive more per um. The stop bench
(`benches/stop.sp`) lets the ring run, drops EN and checks that OUT sits low 4 ns later, at every corner
(row stop_level of `signoff/dco.toml`).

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

## Status

The open rows, checks, views and reports are listed with their reasons in `signoff/pending`, which CI
prints. The review table of the plan's faults is `doc/design_review.rst`.
