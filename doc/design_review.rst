Design review table
===================

This table follows every finding of the review of the plan ("Design review of the Monodel plan") and of
the second review of the plan. Each row gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. A finding whose part is not built yet names its row in
``signoff/pending`` and the step of the plan that will cover it.

Severity is *high* where the case lets a failing block pass or breaks CI, *medium* where it breaks a
budget or a figure by a margin that a later step can still correct, and *low* where it costs time only.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The budget lines summed to at least 130 CPU-minutes against 120, and 75 minutes of CI on 2 cores.
     - medium
     - One period a code, complements from the decoder (the block has no inverters for them), at most two
       fingers a weight, a device budget near 80.
     - Partly. ``tests/test_design.py`` holds the schematic to 92 transistors and two fingers a weight,
       the plan's revised budget with the split upper weights. The extracted netlist of ``signoff run``
       holds 96 (92 and 4 dummies). The sweep now holds each code for two periods (row W1), which doubles
       its cost, so the measured budget misses the 2-core machine (``budget:measured``,
       ``reports/bench_cost.md``).
   * - R2
     - ``views`` needed signoff's output to write the LEF that signoff needs, and ``render`` wrote into the
       committed folders, so the rebuilt check compared files with themselves.
     - high
     - ``monodel render`` and ``monodel layout`` write under ``build/`` only, and the LEF is written from
       the GDS. ``make views`` copies them to ``cells/`` and ``views/lef/``, and signoff's rebuilt check
       compares the committed copies with ``build/``.
     - ``tests/test_render.py`` (render writes under the build folder it is given);
       ``tests/test_lef.py`` (the LEF comes from a GDS alone); the rebuilt items of ``signoff run`` in
       ``make test``.
   * - R3
     - The prediction row is judged after extraction, but the model saw no layout; wiring lengthens the
       period by 12 to 18 %.
     - high
     - The model carries a wiring term from ``signoff extract`` of the laid-out design, and before a layout
       an estimate of 0.95 fF a transistor terminal on each ring net.
     - ``monodel fit`` writes ``models/wiring_dco_conv.json`` (s0 to s3: 14.9, 22.4, 30.4 and 23.1 fF);
       ``monodel verify`` predicts every code from the wiring of ``signoff extract`` on the layout just
       built, and the sweep bench judges the row ``prediction`` against it: met at tt, ss and ff (review
       row V4 gives the figures); ``tests/test_predict.py`` (wiring read by net, a missing net fails, the
       estimate's terminal count). The effect is larger than the review's
       estimate: with the probe bench at tt, code (15,63), the schematic runs at 855.65 MHz and the
       extracted netlist at 635.75 MHz (commit 4d17546).
   * - R4
     - idd against C times V times f could not agree within a factor of 2.
     - medium
     - Compare with a schematic run of the same code with the extracted wiring as lumped capacitors, within
       25 %.
     - ``make methods`` in ``make test`` (run500's idd against the lumped schematic at run500's code at
       tt, ss and ff, within 25 %; figures in ``reports/second_methods.md``); ``tests/test_methods.py``
       (25 % just inside and just past, in both senses); ``tests/test_lumped.py``. The lumped
       schematic sets ``pre_layout=0`` (row E2).
   * - R5
     - Phase noise at 1 MHz could not come from a 300-period record.
     - medium
     - Impulse sensitivity method at tt, compared once with a long Welch run and the white-FM value.
     - Open: ``stretch:phase_noise`` (noise step).
   * - L1
     - The code settled about 2 ns after the clocking edge, inside the kept period, so carries leaked into
       the next fine step.
     - high
     - Bridge delays of 20 ps or less, the register clocked by the fine cell's output (s3, labelled in the
       layout), every code pin recorded, a reader that fails on an unsettled, missing or out-of-order code.
     - ``tests/test_dco_ctrl.py`` (bit order, hold, end flag, through d_cosim); ``tests/test_render.py``
       (bridge and register delays of 20 ps or less, every code pin recorded); ``tests/test_sweep.py``
       (a pin settling after s1 starts to switch, a pin moving inside the kept period, codes missing,
       swapped or held for other than two periods, a record that ends early, garbled and missing
       records); ``tests/test_layout.py`` (s3 and s1 labelled in the top cell); the sweep items of
       ``signoff run``.
   * - L2
     - In a ring whose bits share one cell the fine step falls to 0.35 to 0.7 ps at ff, near the sweep's
       resolution of about 0.2 ps.
     - high
     - The conventional ring is laid out first; the sizer keeps steps above four times the measured
       resolution, which a 2 ps rerun measures.
     - Partly. The conventional ring is the one laid out and signed off here (``signoff run``), and
       ``reports/sweep_resolution.md`` measures the resolution with a 2 ps rerun and with four periods a
       code (row W1). The sizer holds every carry above four times that resolution (``monodel size``);
       no trial meets its target yet. Open: ``size:dco_conv``.
   * - L3
     - The fault patches targeted one ring's generated files, so a re-size broke them and the other ring
       was untouched.
     - high
     - Both layout faults patch shared generator code (``monodel/layout/cells.py`` and
       ``monodel/layout/block.py``) and have a ``build`` line that draws the layout again.
     - ``tests/test_faults.py`` dry-runs every patch and checks its first lines; the faults items of
       ``signoff run`` (out_to_gate fails lvs, poly_space fails drc).
   * - L4
     - The views step needed signoff output that a clean clone lacks.
     - high
     - As R2.
     - As R2; ``.ci/run`` on a clean clone.
   * - L5
     - Unmet stretch rows on the pending list would make signoff fail.
     - high
     - Pending holds binding rows not met and everything not built. Stretch rows are listed under the
       project's own keys (``stretch:*``) until their benches run, and faults or checks that do not exist
       yet under ``faults:*`` and ``checks:*``.
     - ``tests/test_pending.py`` (every row has a key and a reason, no stretch row under a signoff key);
       ``signoff run`` refuses a signoff row under which nothing fails.
   * - B1
     - The sweep alone came to about 142 CPU-minutes for about 186 transistors.
     - medium
     - One period a code and about 80 transistors.
     - Partly: 96 extracted transistors in ``signoff run``. Two periods a code (row W1) puts the sweep at
       12.7, 16.9 and 23.5 CPU-minutes at ff, tt and ss run as one ngspice a corner, and 65.0 in all in
       eight slices a corner (``reports/bench_cost.md``). Open: ``budget:measured``.
   * - B2
     - CI's wall time broke 60 minutes on 2 cores.
     - high
     - The plan's budget table of 110 CPU-minutes, with the sweep's fault counted.
     - Open: ``budget:measured``. On 8 cores CI ends inside 60 minutes (20.9 minutes on a clean clone of
       commit 8cad52b, ``reports/bench_cost.md``); on 2 cores the measured CPU time (65 CPU-minutes for
       the sweep and as much for msb_quarter) does not fit (row W4).
   * - B3
     - The 30-sample carries bench was in no budget.
     - medium
     - The code set is fixed in the locked row. Its codes are the carries, where the first period after
       a change is furthest off (row W1), so the carries bench must hold each code for two periods too.
     - Open: ``dco:spec:monotonic_mismatch`` (carries step).
   * - B4
     - The jitter bench runs at a small time step because ngspice breaks at each trnoise sample.
     - medium
     - At least 150 periods, the sample time checked once against 5 ps at tt.
     - Open: ``dco:spec:jitter`` (noise step).
   * - B5
     - Release 2's lock co-simulation and crystal start-up were unbudgeted.
     - low
     - Successive approximation with M set by the fine step, tt only, and a Release 2 review first.
     - Open: ``release2:fll``, ``release2:xo_pierce``.
   * - S1
     - The slow corner ran only at 1.2 V, and a gap could open between corners near -10 C at ff.
     - high
     - The specification holds ss at 1.14 V and ff at 1.26 V; the sweep runs once at ss and ff at 0 and
       60 C.
     - The corners of ``signoff/dco.limits.toml`` (the spec item "corners" of ``signoff run``). The sweep
       between the corners fails fine_step at ss 1.14 V at -40 and 27 C (2.39 and 2.09 MHz, ``signoff
       sim`` at commit 11330a7) and nearest at ff 1.26 V at -20 and 50 C (row Q1). Open:
       ``reports:crossings``, ``dco:spec:coarse_overlap``.
   * - S2
     - The budget did not hold at 1024 codes.
     - medium
     - Ranges in the table, pytest beside signoff, faults counted in series.
     - ``make test`` runs pytest and ``signoff run`` side by side (``make -j2``). The measured figures
       are in ``reports/bench_cost.md``. Open: ``budget:measured``.
   * - S3
     - The first work item held three items, and a pending row for a fault that did not exist turned OPEN
       into FAIL; the layout faults had no build line.
     - high
     - Own layout checks and the KLayout LVS deck move to a second item; rows for things not built use the
       project's own keys; every fault has a build line.
     - ``tests/test_faults.py``; the faults items of ``signoff run``, msb_quarter among them. The own checks and the KLayout LVS deck run in ``make test`` (``make checks``,
       ``make klayout-lvs``), each with a fault of its own in ``make layout-faults`` (rows K1 to K7).
   * - S4
     - The sweep item was oversized, and its clock net might be unreachable under a layout fault.
     - high
     - Every inner net a bench probes is labelled on metal in the top cell.
     - ``tests/test_layout.py`` (s0 to s3 labelled on Metal2 in the top cell). The sweep and the
       msb_quarter fault were built as one item; the sweep reaches s3 and s1 by their labels, also in the
       fault's copy (the msb_quarter item of ``signoff run``).
   * - S5
     - The model item asked for a ring with no design and stages it never characterised.
     - medium
     - Units characterised over six pairs of input and switch length, both stack orders and three widths
       beside each of two reference inverters, and fitted per unit width; the NAND2 and AND2 gates and the
       inverters (the buffer among them) characterised as stages; the reduced ring built only at the
       reference's sizes, from templates of its own, for the Table 2 report, which states its assumed
       sizes, its resolution and that the reference shows no reversal for the conventional ring.
     - ``tests/test_char.py``, ``tests/test_fit.py`` (a synthetic point recovered, missing corners and
       families fail), ``tests/test_reference.py``; ``reports/reference_table2.md``,
       ``reports/delay_model.md``.

Second review
-------------

These cases came from reading the plan and the specification; nothing was simulated for them. Each part
they name is not built yet, so each case is a rule in the description of that part and a row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The reader keeps a period that starts after the code pins settle but may end at the next code, so
       with the register loading on one edge of s3 and OUT timed on the other, a 4 ps reversal in the
       carries bench reads as a decrease.
     - high
     - Time each period on the clocking stage's output, from the edge that loads the code to the next edge
       of the same sense, and fail when a settled code pin moves before that second edge.
     - ``tests/test_sweep.py`` (a pin moving inside the kept period, a pin settling after s1 starts to
       switch, a runt on s3). The reader times the second period of each code on s3 from one rising edge
       to the next, and every code pin must stay settled through it.
   * - N2
     - A step smaller than the sweep's resolution counts as monotonic, so a true 0.1 ps reversal can read
       as a decrease at a 0.3 ps resolution.
     - high
     - Rerun steps within the measured resolution at a finer time step, and count any step still not
       resolved as a decrease as a reversal, in sweep and carries.
     - Partly. The reader counts a step that lowers the period by no more than the measured resolution
       (``--resolution-ps``, from ``reports/sweep_resolution.md``, which takes the time step and the
       settling after a code change) as a reversal, without the finer rerun;
       ``tests/test_sweep.py::test_step_within_the_resolution_counts_as_a_reversal``. Open:
       ``reader:unresolved_steps`` (the rerun, and the carries bench).
   * - N3
     - After a re-size the committed period tables and datasheet keep the earlier design's frequencies,
       because neither ``make dco`` nor ``make test`` runs ``handover`` and the Icarus test reads a fixed
       table.
     - high
     - After signoff in ``make test``, compare the committed tables and datasheet figures with that run's
       report and per-code tables, and fail on any difference.
     - Open: ``handover:stale_tables`` (hand-over step).

Findings on the first block
---------------------------

These cases were found by measuring the signed-off layout of commit c030b5f and are repaired in
``dco_conv`` (the plan's sections "Delay cell", "Layout" and "Budgets").

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - 70 ns of one code on the extracted netlist took 33 CPU-seconds at a 5 ps step with the default
       solver, which put 1024 codes at 30 to 45 CPU-minutes a corner.
     - medium
     - ``[spice] options = "klu"`` in ``signoff/dco.toml`` and the probe at a 10 ps maximum step. At tt
       code (5,31) of commit c030b5f both solvers gave 517.322 MHz and 155.336 uA at 10 ps, in 20.00
       CPU-seconds with the default solver and 10.98 with KLU (ngspice run directly on signoff's deck).
     - Every ``signoff run`` and ``signoff sim`` runs KLU. The sweep's own measured budget is open
       (``budget:measured``).
   * - P2
     - The fine steps near 500 MHz ran from 0.57 to 3.59 MHz at ss and 0.40 to 3.08 MHz at tt. The
       0.15 um LSB drove as much as 1.6 units, and the carry from 31 to 32 was three times the mean step.
     - high
     - A 0.3 um unit, the narrowest width where the NMOS stack's drive per um is flat (``make
       unit-study``). Weights 4 to 32 trimmed to 0.96, 0.96, 0.93 and 0.90 of their binary width. The
       fine range cut to what the fast corner's coarse step needs, with a stronger fine inverter. Eight
       attempts are recorded in ``reports/dco_conv_attempts.md``.
     - ``make probe-steps`` at commit ad57089 (figures in the report and in ``signoff/pending``). The row
       stays pending until the sweep bench measures it (``dco:spec:fine_step``).
   * - P3
     - The dummies stood 1 um off the row ends and shared no diffusion with the end devices.
     - medium
     - Each row ends in a dummy of the end device's width that shares its outer stripe, with every pin on
       the rail. The end chains are turned so that their outer stripes are rails.
     - ``make symmetry`` in ``make test``; ``tests/test_layout.py`` (a dummy moved 5 nm out or in fails).
   * - P4
     - No weight was split about the centre line, so a linear gradient moved the MSB against the sum of
       the LSBs.
     - medium
     - Weights of 8 and more are two fingers of half width, one on either side of the cell's centre line,
       largest innermost, and the three single-finger weights sit in the middle. The schematic grows from
       76 to 92 transistors.
     - ``make symmetry`` in ``make test``; ``tests/test_layout.py`` (a two-finger weight moved 11 nm off
       the line, or two weights swapping fingers, fails).
   * - P5
     - With EN low, s3 stopped high, so OUT stopped at the supply (1260 mV at ff on the extracted
       netlist), while the pin table said low.
     - high
     - OUT is buffered by two inverters from s0, the enable gate's output, which EN holds low. The pin
       table says low.
     - Row ``stop_level`` of ``signoff/dco.toml`` (``benches/stop.sp``, OUT at most 60 mV from 4 to 8 ns
       after EN falls, every corner) and its fault ``stop_high``, which buffers OUT from s3 again and is
       caught with OUT at 1260 mV at ff.

Found while building
--------------------

These cases showed up while the first block was built and signed off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The kit's PCell library writes fixed file names in the temporary folder while it loads. The two
       fault builds ran KLayout at once, one crashed, and LVS ran on the GDS left from before the patch,
       so out_to_gate was not caught.
     - high
     - Each KLayout run gets a TMPDIR of its own, and ``monodel layout`` deletes the old GDS and LEF
       before it draws.
     - ``tests/test_layout.py::test_two_layouts_at_once_both_draw`` (eight layouts at once; without the
       fix it failed in two of three runs); the faults items of ``signoff run``.
   * - F2
     - ``make layout`` piped its output through ``tee``, so a failed layout did not fail make.
     - high
     - The Makefile runs recipes with ``pipefail``.
     - ``tests/test_make.py``.
   * - F3
     - The corners of the substrate ring left a Metal1 notch under 0.18 um at some block heights,
       because the vertical ptap strips place their Metal1 by their own length.
     - medium
     - Metal1 is drawn over the whole ring, so the strips' corners merge.
     - The drc item of ``signoff run``.
   * - F4
     - ngspice ignores OMP_NUM_THREADS and runs two threads unless ``set num_threads=1`` is given. A
       schematic sizing study outside the project ran that way for its first six runs.
     - low
     - signoff's runs set ``num_threads=1`` in their own ``.spiceinit``. Benches that the project runs
       itself must set it too.
     - The ``.spiceinit`` of each signoff run. ``make unit-study``, the one ngspice run outside signoff,
       writes ``set num_threads=1`` into its own ``.spiceinit``.
   * - F5
     - The Makefile set ``PDK ?= ihp-sg13g2``, which lets a machine's own ``PDK`` win. Here it is sky130A,
       so ``make unit-study`` looked for the models under sky130A and failed.
     - low
     - The Makefile sets ``PDK := ihp-sg13g2``.
     - ``make unit-study``; ``.ci/run`` also exports the name.
   * - F6
     - The centroid rule of one finger pitch holds for at most three single-finger weights a cell. With
       four, organ-pipe order puts two of them about 1.4 pitches off the line.
     - low
     - None. Every design keeps weights from 8 up as two fingers (``two_fingers_from = 3``), and
       ``make symmetry`` fails a design that does not.
     - ``tests/test_layout.py`` on the default design.
   * - F7
     - With one Metal3 slot a gap, a design with few chains (every weight one finger) runs out of slots
       and does not draw.
     - low
     - None yet. ``monodel layout`` stops with "no Metal3 slot left; widen the gaps", so such a design
       fails loudly.
     - Known miss; no test holds a design with fewer chains.
   * - F8
     - Only the block's P and N rows end in dummies. Every branch finger is a chain of its own between the
       gaps that hold the Metal3 columns, so the end devices of each chain still face a gap and not a
       neighbour, and the inner weights match no better than before the repair in that respect.
     - medium
     - None yet. Chains of a delay cell that share diffusion need a router without per-gap slots.
     - Open: ``dco:spec:monotonic_mismatch`` (carries step) will measure the effect.

Own layout checks
-----------------

These cases came from writing the three own layout checks and the reference for the kit's KLayout LVS
deck, and from running them on dco_conv at commit 73f8955.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The kit's ``run_lvs.py`` exits 0 when the netlists do not match, and reads the rendered schematic
       as no circuit at all, because its transistors are ``x`` elements.
     - high
     - ``monodel.layout.klayout_lvs`` writes a reference with ``M`` elements and takes the verdict from
       the deck's log: its match line, its mismatch line, and neither or both as no verdict, which fails.
     - ``tests/test_klayout_lvs.py`` (log cases in ``tests/cases``); the out_to_gate fault of
       ``make layout-faults``.
   * - K2
     - The deck extracts the ring and the NWell strip as ptap1 and ntap1 devices and the bodies on their
       own nets, so the schematic alone cannot match.
     - high
     - The reference puts the bodies on a substrate and a well net and adds the two taps, with the area
       and perimeter measured on the GDS, and the row-end dummies from the device report.
     - ``make klayout-lvs`` in ``make test``. Known miss: because the tap sizes and the dummy sizes come
       from the layout, the deck cannot catch a wrong tap or dummy size; it does check their nets.
   * - K3
     - The guard ring check asks for one tap shape, so a tie strip drawn inside the ring is refused as a
       second shape. Allowing it would let the issue's case of an open ring inside a closed one pass.
     - low
     - None. No block draws ties inside its ring; one that needs them must extend the check.
     - Listed miss: ``test_extra_tie_strip_inside_the_ring_passes`` (strict xfail).
   * - K4
     - The guard ring check asks for contacts on the ring, but only for one; a long stretch without
       contacts passes. LU.b counts a tie that carries at least one contact.
     - low
     - None yet.
     - Known miss; no test.
   * - K5
     - The wide-metal check measures facing edges (projection), as the kit's deck does, so a corner of a
       neighbour diagonal to a wide line's corner is not checked against the wide-line space.
     - low
     - None. The kit's plain Metal spacing (Euclidean) in signoff's drc covers the corner at the plain
       rule.
     - Known miss; no test.
   * - K6
     - The plan's table gives Metal1 no run condition, and the kit's M1.e asks a run above 1 um. The check
       follows the plan, so it is stricter than the kit on Metal1.
     - low
     - None needed; dco_conv passes with 0.570 um beside its wide Metal1.
     - ``tests/test_wide_metal.py`` (a 0.16 um stripe end at 0.215 um from a wide line fails).
   * - K7
     - The checks read drawn layers only: the wide-metal check ignores fill (datatype 22), and LU.b and
       the guard ring ignore the kit's PWell block layer. No block draws either yet.
     - low
     - None yet.
     - Known miss; no test.

Code sweep
----------

These cases came from building the control register, the sweep bench and its reader, and from running
the sweep on dco_conv. Unless a row names another run, the figures come from ``make test`` at commit
bd92e2f, which ran each corner's sweep as one ngspice run and was stopped in its faults, once the sweeps
had run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - One period a code times the code change, not the code. The switches' gates push charge into the
       branches' inner nodes when a code changes, and that charge comes out in the next transition of
       each stage. With 4 um switches the first period after a change was up to 34 ps off the settled
       one (schematic, tt, (0,7) to (0,8)) and at ff, (15,47) to (15,48), 16 ps, against steps of 0.7
       to 6 ps; at tt the change (7,63) to (8,0) kicked s3 back through mid-supply, the register stepped
       twice, and periods settled only in the second period after the change. With 1 um switches the
       error stays in the first period (+14 ps at (0,32), -37 ps at (8,0), tt), and a one-period sweep
       counted 57 to 66 reversals a corner, all at carries that the settled probe shows lowering the
       period.
     - high
     - Every code is held for two periods and the second is timed; the switches are 1 um long in both
       banks (attempt 9 of ``reports/dco_conv_attempts.md``). The reader fails a code held for other than
       two periods, a pin that moves inside the kept period, and a runt on s3 in any period of a code. One
       reviewer read the proposal while it was being built and asked for the runt and hold checks, the
       settling study and the budget figures below.
     - ``tests/test_sweep.py`` (the first period after a change is not kept, runts, hold counts);
       ``tests/test_dco_ctrl.py`` (two clocks a code); the sweep items of ``signoff run`` (no reversal at
       tt, ss or ff); ``reports/sweep_resolution.md`` (second period against the fourth at the largest
       carry and the fastest codes); ``python -m monodel.bench.crosscheck`` (the kept periods against the
       probe bench at 48 codes, within 0.016 %; the README, section "Code sweep").
   * - W2
     - d_cosim lists the register's inputs in the order of the compiled model, which puts ports of up to
       8 bits before wider ones, not in the order of the Verilog port list. A bench written from the
       port list would have fed the 10-bit code to the hold input.
     - high
     - The narrow inputs are declared first in ``rtl/dco_ctrl.v``, and the bench lists them in that order.
     - ``tests/test_dco_ctrl.py`` (a loaded code reaches the pins most significant bit first; hold and
       last codes act as given).
   * - W3
     - At ff, s1 was still rising toward the supply (0.97 of 1.26 V) when s3 rose, so the next controlled
       stage counted as switching at the loading edge, and every code failed the settle check.
     - medium
     - The reader takes the stage as switching when its output has turned back by 5 % of the supply from
       its extreme, not when it leaves the rail.
     - ``tests/test_sweep.py`` (settling before and after the switch, one period a code).
   * - W4
     - Two periods a code doubles the sweep: 12.7, 16.9 and 23.5 CPU-minutes at ff, tt and ss, 53 for
       three corners and as much again for msb_quarter, against the plan's 15 to 24 for each. Run as one
       ngspice a corner, the sweep took 24 minutes of wall time, and signoff gave the msb_quarter fault two
       cores, so its three sweeps took about 30 more: CI would have ended near 56 minutes on 8 cores.
     - medium
     - The bench is a command that runs the deck in eight slices of the code range side by side, one
       ngspice thread each, and reads them as one; each slice starts the ring at its own first code.
       ``.ci/run`` on a clean clone of commit 8cad52b then took 20.9 minutes, with 65.0 CPU-minutes for
       the sweep and 64.9 for msb_quarter as the OS counts them (more than one run a corner, since 24
       slices share 8 cores). No bench change that keeps the row's meaning and lowers the CPU time was
       found, and fewer devices were not tried. On 2 cores those 130 CPU-minutes alone need at least 65
       minutes, past the 60-minute limit (CI has not run on 2 cores). The carries bench would add about 79
       CPU-minutes (the reviewer's estimate, not measured).
     - ``tests/test_sweep_run.py`` (slices cover every code once, join code to code, fail on a failed
       simulation); ``reports/bench_cost.md``. Open: ``budget:measured``.
   * - W5
     - ngspice prints "Too many iterations without convergence" when ``stop when`` ends the sweep's
       transient, which reads like a failed run.
     - low
     - None needed. The reader fails a record that ends before the last code, so a run that did fail is
       caught there.
     - ``tests/test_sweep.py::test_record_ending_early_fails``.
   * - W6
     - The one-period error is real behaviour: a lock loop that changes the code sees a first period up
       to 37 ps off at a carry.
     - low
     - The reader prints the largest first-period error, and the per-code table holds every first period.
     - Open: ``views:datasheet`` must state it.
   * - W7
     - The first msb_quarter patch tested the fine cell's code prefix as "F", but the design code names it
       "f", so the patch applied, the layout was drawn again, and nothing changed. signoff's fault item
       reported that no item of spec:monotonic went from pass to fail (``.ci/run`` on a clean clone of
       commit 9f7acf1).
     - high
     - The patch tests "f". With it, a tt slice of (0,28) to (0,36) reads 2742.4 ps at (0,31) and
       2827.9 ps at (0,32), a reversal of 85.5 ps.
     - ``tests/test_faults.py::test_msb_quarter_draws_the_top_fine_pull_down_at_a_quarter`` (renders a
       patched copy and compares the fine cell's widths); the msb_quarter item of ``signoff run``.

Supply current, enable and second methods
-----------------------------------------

These cases came from building the run500 and enable benches, the lumped bench and the second methods.
Unless a row names another run, the figures come from ``signoff sim`` and ``signoff run --only spec`` on
the working tree of this step, whose design, netlist and layout are those of commit 9bafb73.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The coarse codes overlap, so frequency does not rise with the whole 10-bit code across a coarse
       step ((5,0) at 502.3 MHz lies below (4,32) at 505.7 MHz at tt). A successive approximation over the
       whole code stops at the first crossing of 500 MHz: at ss it ends at (14,0), 499.78 MHz, where
       (12,24) lies 0.01 MHz from 500 MHz, and run500 would measure idd at a code the sweep does not call
       nearest.
     - medium
     - The search takes the coarse code first at fine code 0, then the fine code inside it, then each
       lower coarse code whose top fine code still lies above 500 MHz, and keeps the nearest of every
       code it timed. At ss it times 33 codes, at tt and ff 11.
     - ``tests/test_nearest500.py`` (behavioural oscillators whose nearest code lies in a lower coarse
       code, below the lowest code and above the highest); ``make methods`` (run500's code against the
       sweep's nearest at each corner).
   * - E2
     - The kit's models add their own estimate of the layout's overlap capacitance when ``pre_layout``
       is 1, their default. The schematic with the extracted wiring added on top ran at 431.4 MHz against
       499.7 MHz for the extracted netlist (tt, (4,25)), so the idd comparison ran 14 % off the block's
       frequency.
     - medium
     - The lumped bench sets ``pre_layout=0`` on every kit device, as the extractor does. It then runs
       at 521.6 MHz, 4.4 % above the extracted netlist, whose wiring resistance it leaves out.
     - ``tests/test_lumped.py::test_post_layout_marks_kit_devices_only``; ``make methods``.
   * - E3
     - The extractor leaves some nets unnamed (20 of 69 in dco_conv, the branch inner nodes, 8.5 fF of
       wiring), so matching by name alone would drop their capacitance without a word.
     - medium
     - Unnamed nets are matched to the schematic's by the devices on their drain and source sides
       (model, width, length and gate net); a net that matches nothing fails the bench.
     - ``tests/test_lumped.py`` (an unnamed inner node matched, a net that matches nothing, a named net
       with no schematic net, a netlist with no wiring).
   * - E4
     - run500 and enable at ss did not finish within the 5 minutes of wall time first set for them while
       the sweep's 24 slices shared the 8 cores (``signoff run --only spec``), so their rows gave no value.
     - high
     - ``minutes = 15`` for both. The search's cost is set by the number of trials, never by time.
     - ``make test`` in ``.ci/run``.
   * - E5
     - Two extractions of the same layout list the nets in another order, and ngspice's result moves with
       it by up to 0.04 % at the 10 ps step. run500 at ff chose (0,39), 500.20 MHz, on one extraction
       (``signoff sim``) and (0,38), 499.86 MHz, on another (``signoff run``). Where two codes lie nearly
       as near to 500 MHz, the nearest code can differ between two runs.
     - low
     - The code check of ``make methods`` passes another code only as a tie within 0.5 MHz (0.1 % of
       500 MHz) of the sweep's least distance.
     - ``tests/test_methods.py::test_another_code_is_met_only_as_a_near_tie``.
   * - E6
     - ngspice's ``rusage`` gives analysis time and elapsed time, not CPU time: with twelve copies of a
       one-code deck running at once on 8 cores, one printed 14.5 s elapsed against 9.6 s of CPU time that
       the OS counted, so a deck bench cannot report its own CPU time.
     - low
     - ``make cost`` runs ``signoff sim`` one bench and corner at a time and reads the CPU time of it and
       its children from the OS.
     - ``tests/test_cost.py``; ``reports/bench_cost.md``.
   * - E7
     - No planted fault makes spec:disable fail. The layout generator cannot draw an enable gate that
       ignores EN: with EN left unconnected the layout stops ("ports with nothing to connect"), and a
       gate tied to VDD is not routed, so LVS fails before the bench runs.
     - medium
     - None yet.
     - ``tests/test_nearest500.py`` (a behavioural oscillator that runs on past 5 ns after EN falls is
       counted, one that stops before is not). Open: ``faults:disable``.

Delay model and characterisation
--------------------------------

These cases came up while the characterisation and the per-branch model were built. Figures marked as
development runs come from characterisation runs at tt, 27 C and 1.2 V of earlier stage lists, which were
not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Branch parameters fitted beside one strong reference inverter (1.2/0.6 um at L = 0.13 um) put the
       rise of dco_conv's coarse cell at code 0 (a 1.5/0.75 um inverter at L = 0.45 um and 15 units off) at
       318 ps against 235 ps in ngspice (development run), because an off branch's inner node loads a weak
       stage differently.
     - high
     - Every branch is characterised beside a strong and a weak reference (0.6/0.3 um at L = 0.45 um) and
       fitted to both.
     - ``python -m monodel.model.cells`` (the design's own cells against the model at tt, ss and ff,
       ``reports/delay_model.md``).
   * - M2
     - With the stage's own twin as its driver, the input's slope and the stage's load move together, so a
       slew coefficient could not be told apart from the output capacitance. Fits put capacitances at their
       bounds and the coefficient anywhere from 0 to 2.
     - high
     - Every stage also runs at the heavy load with the heavy load on its input, which slows only its input
       edge. The ammeter on that extra load gives its capacitance, so the twin's swing is known.
     - ``tests/test_fit.py::test_fit_recovers_known_coefficients`` (a synthetic point from known
       coefficients, recovered within 0.1 %).
   * - M3
     - A slew term linear in the input's swing put dco_conv's fine cell, driven by the slow coarse cell at
       code 0, at 709 ps on its falling edge against 233 ps in ngspice (development run), because a stage
       much faster than its input follows the input's crossing.
     - high
     - The slew term is bounded by both times (``swing_in * own / (swing_in + own)``).
     - ``tests/test_delay_model.py::test_one_stage_agrees_with_a_hand_calculation``; ``make accuracy``.
   * - M4
     - An off branch's floating inner node keeps charge from the cycle before: the first falling edge of a
       branch off beside the weak reference was up to 5 % slower than the second (development run).
     - medium
     - The second cycle is measured.
     - ``tests/test_char.py::test_a_deck_measures_every_stage_and_its_slow_input``.
   * - M5
     - A 5 ps maximum step at ngspice's default tolerance moved a stage's delay by up to 1.4 % (0.23 ps)
       from a 1 ps step; a 20 ps step with ``reltol=1e-5`` moved it by at most 0.021 ps at a third of the
       cost of a 2 ps step (development run, one branch family at ss, 125 C, 1.14 V).
     - medium
     - 20 ps with ``reltol=1e-5 trtol=1`` (``monodel/char.py``).
     - The development run only; no test holds the step.
   * - M6
     - An n-heavy branch (2.4/4.8 um) on beside the weak reference switched before its input's midpoint, so
       its fall delay measured -14 ps, which a relative fit cannot use.
     - low
     - The branch widths keep the P to N ratio at 0.5 or more; the reader fails on a delay that is not
       positive.
     - ``tests/test_char.py::test_the_reader_fails_on_a_bad_figure``.
   * - M7
     - spicelib given a relative run folder passes ngspice a log path relative to the folder it runs in, so
       the log was written nowhere and the run failed.
     - low
     - Run folders are made absolute.
     - ``make characterise``.
   * - M8
     - An AND2 at L = 0.35 um driving the heavy load from a slow input at ss, 125 C, 1.14 V had not settled
       within a 2 ns half period, and the run stopped after about a third of its decks.
     - medium
     - A deck whose stage has not settled runs again at twice the half period, at most twice. Finished
       decks are kept under ``build/char/done``, named by a digest of the deck, so a run started again
       skips them.
     - ``tests/test_char.py::test_the_reader_fails_on_a_bad_figure`` (an unsettled stage fails).
   * - M9
     - The reduced ring at the reference's sizes barely swings at the second NAND's output (0.40 to 0.51 V
       at D<5>, 10 ps step), so a period timed there found no crossing of half the supply.
     - low
     - The Table 2 bench times the delay cell's output, which swings from rail to rail.
     - ``tests/test_reference.py::test_the_bench_times_the_delay_cell_output``.
   * - M10
     - The model's delay of dco_conv's fine cell is short on the rise at every code and corner (-16 to
       -39 %) and on the fall by up to 19 %, and it puts the fine range of a coarse code at 0.71 to 1.17
       times the sweep's. Fitted stages reach 31 % error and held-back stages 23 % (fit RMS 7 to 10 %).
     - high
     - None yet. The fine cell's 0.3/0.3 um units and 5.2/2.6 um inverter make a stage whose N side fights
       a slow rise more than any characterised stage; the sizer issue must characterise or correct such
       stages before it sizes the fine step on the model.
     - ``python -m monodel.model.cells`` and ``make accuracy`` (``reports/delay_model.md``). The sizer takes
       the fine step's measured error (23 %) as its margin. Open: ``model:step_targets``, ``size:dco_conv``.
   * - M11
     - Several fitted coefficients are not physical: slew coefficients at their bound of 5, currents 1.7
       times the drain current of ``make idsat``, and the NAND2 family at L = 0.35 um with a negative
       offset (-137 ps rise) and large capacitances. The model still predicts the characterised stages
       within its stated error, but such coefficients extrapolate badly (the reference ring's 80 um
       branches, ``reports/reference_table2.md``).
     - medium
     - The model's new form has no slew coefficient, and its offsets are bounded at zero, so no offset is
       negative; the fitted current per um at L = 0.13 um is 0.96 (rise) and 1.36 (fall) times ``make
       idsat``'s. About twenty coefficients a point still sit at a bound (row S6).
     - ``models/mos_*.json``; ``reports/delay_model.md``, "Fit" and "Hand checks". Open:
       ``model:step_targets``.
   * - M12
     - The model does not predict the reversal at this node. At the reference's sizes both rings turn at
       D<1> in the model and in ngspice, but only because Table 1 prints D<1> narrower than D<0>. With 2 um
       switches at the output beside a weak inverter, ngspice finds the reference's kind of turn in the
       reduced ring (the frequency falls by 3.5 MHz over D<0> and D<1>, then rises), which the model misses;
       with a fixed inverter four times the reference's, the model finds a turn that ngspice does not.
     - high
     - None yet. On the model's new form (``make table2`` at commit 6015792) the model refuses 35 of the 42
       codes of the report's size sets and all 14 at the reference's sizes: their edges take 2.5 to 6.7 ns,
       past the slowest characterised ramp of 2400 ps, their stages' P to N ratios of 2.2 to 2.5 lie past
       the branch families' 1 to 2, their gates' loads reach 251 fF/um, past the gate families', and one
       branch drives 32 times its fixed inverter, past 16. Characterising that far is not built.
     - ``make table2`` (``reports/reference_table2.md``). Open: ``reports:reference_table2``.
   * - M13
     - The test that refits one corner point of the committed table compared coefficients within 0.01 %,
       and failed on a clean clone: inverter_0.45's offset came out 0.92154 ps against 0.92137 ps. An
       offset against a capacitance is a flat direction of the fit, which moves with the solver's
       floating-point order while every delay stays put.
     - low
     - The test compares the delays that the refit and the committed model predict for every stage of the
       point, within 0.1 %.
     - ``tests/test_fit.py::test_the_committed_model_is_the_fit_of_the_committed_table``.

Prediction row
--------------

These cases came from building the verify verb, the sweep's prediction figure and the accuracy report.
Unless a row names another run, the figures come from ``make accuracy-report`` on the sweep tables named in
``reports/prediction_accuracy.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A prediction made before the design or the models changed would still be judged, and the row would
       pass on figures of another design.
     - high
     - The predicted table's header names the design file and every model file with its SHA-256, and the
       sweep refuses a table whose names or digests differ from the files it runs with. The committed
       tables also have a ``[[rebuilt]]`` entry.
     - ``tests/test_verify.py::test_a_table_of_another_design_or_version_fails`` and
       ``::test_a_table_of_changed_models_fails``; the rebuilt items of ``signoff run``.
   * - V2
     - A prediction from the schematic's wiring estimate would not see the layout's own wiring (review
       row R3).
     - high
     - ``monodel verify`` always runs ``signoff extract`` on the layout just built and fails when it can't,
       with no fallback to the estimate.
     - ``tests/test_verify.py::test_verify_fails_when_signoff_extract_cannot_run`` and
       ``::test_verify_fails_without_a_layout_or_a_schematic``.
   * - V3
     - The first comparison took the error in period. A band of 10 % in period misjudges codes near the
       edge, because a period 9.1 % short is a frequency 10.0 % fast.
     - medium
     - The error is the predicted frequency over the simulated one, less 1, and a code is within the band
       when its size is at most 10 %.
     - ``tests/test_verify.py::test_the_band_is_ten_percent_of_frequency_either_way`` (9.99 % within,
       10.01 % not, either sign) and ``::test_equal_errors_of_either_sign_count_alike``.
   * - V4
     - The row is met with little room. Every code lies within the band at tt, ss and ff, but the largest
       error is +9.5 % at (15,63) at tt, +8.9 % at ss and +9.0 % at ff (+9.76, +9.16 and +9.35 % on the
       models fitted to the tables with ramp rows, ``.ci/run`` on a clean clone of commit 925a1cd). The model leaves out most of the
       fine stage's and the AND2's delay (115 to 641 ps short over their two edges at the four codes of the
       stages bench), and the coarse stages' slew term hides part of it at the slow codes. Two runs of the
       stages bench on two extractions of the same layout differ by up to 1 ps an edge, which moves these
       sums by a picosecond or two.
     - high
     - None yet. The sizer issue re-sizes the block on this model and must keep the row. The report names
       the term and its figures.
     - The row ``prediction`` of ``signoff run``; ``make accuracy`` in ``make test``;
       ``reports/prediction_accuracy.md``.
   * - V5
     - The model's split of the period between stages is far from ngspice's even where the period agrees:
       at (0,0) at tt the fine stage's rise is 123 ps in the model and 238 ps in ngspice, and the second
       coarse stage's fall 697 ps against 497 ps, while the periods differ by 3.6 %. A design rule taken
       from one stage's modelled delay, such as the fine step, can be wrong where the period is right.
     - medium
     - None yet; see review row M10.
     - The stages bench in ``reports/prediction_accuracy.md`` (section "Two codes, edge by edge" and the table
       of halves).
   * - V6
     - A sweep that found no prediction table would have run for about 40 CPU-minutes before failing.
     - low
     - The sweep command reads and checks the table of its corner before it simulates.
     - ``tests/test_verify.py::test_the_sweep_refuses_a_missing_prediction_before_simulating``.
   * - V7
     - The report's edge-by-edge calculation could share a swapped edge with the model, because both are
       worked from the same terms.
     - medium
     - The calculation pairs each edge with the edge that drives it from its own list, in the order
       the stages bench walks the loop, and the stages bench gives ngspice's delay of each edge.
     - ``tests/test_predict.py::test_the_edges_worked_one_by_one_add_up_to_the_model_period``.
   * - V8
     - ``signoff extract`` compares the layout with the committed schematic, so after a change of design
       ``monodel verify`` refused the new layout until ``make views`` had copied the netlist; the planted
       fault stop_high, whose build is ``make views``, failed to build in CI (clean clone of commit
       c94c42a).
     - high
     - The schematic folder is a variable of the sign-off configuration (``schematics``, ``cells`` by
       default), and ``monodel verify`` sets it to the folder just rendered. ``signoff run`` still judges
       the committed schematic.
     - ``tests/test_verify.py::test_verify_fails_without_a_layout_or_a_schematic``; the fault stop_high
       in ``signoff run``.
   * - V9
     - ``reports/prediction_accuracy.md`` is written by ``make accuracy-report`` outside ``make test``, so
       after a re-size its figures can stand for an earlier design. Its first paragraph names the run.
     - low
     - None yet. The row itself is judged on every run by the sweep, and ``make accuracy`` prints each
       corner's figure in ``make test``.
     - The run named in the report.
   * - V10
     - The model turns every fine carry from 31 to 32 into a reversal at tt, ss and ff (16 a corner, the
       period rising by 1.2 to 2.5 ps), where the extracted sweep finds none and its least step is +0.68 ps
       (``make dco`` on the predicted tables of this issue; sweep of ``.ci/run`` on a clean clone of commit
       c679392). The model's step figures therefore can't judge the monotonic rows, although every
       frequency lies within 10 %.
     - high
     - None yet. The sizer must not hold the carries on this model alone (review row M10).
     - ``make dco`` prints the model's ``monotonic`` and ``monotonic_margin`` beside the run's.

Third review
------------

The third review ("Findings at the third review") read the hand-sized block of commit 9bafb73. These rows
came with the sizer, the mismatch table and the coarse_overlap row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - Q1
     - Coarse codes 0 and 1 do not overlap at any corner, and at the fast process a temperature between
       -40 and 27 C puts 500 MHz in that gap. The overlap bench finds the hand-sized design -12.42,
       -15.34 and -17.06 MHz short at ff at -40, 0 and 27 C (step 0), and -6.73 and -10.73 MHz at 60 and
       125 C (step 1), while tt and ss hold at least 9.27 MHz (``signoff sim`` at commit 22a7292).
       Where a gap holds 500 MHz the nearest row fails as well: the sweep puts the nearest code 6.98 MHz
       from 500 MHz at ff -20 C and 1.07 MHz at ff 50 C (``signoff sim`` at commit 11330a7).
     - high
     - The row coarse_overlap holds the least overlap of the coarse steps with an end within 10 % of
       500 MHz at each corner at -40, 0, 27, 60 and 125 C; the planted fault coarse_gap must fail it. The
       sizer holds every coarse step to overlap at every characterised point with a margin of 2.5 MHz.
       No trial of the sizer's target meets its constraints together, so the hand-sized design and its
       gap remain.
     - ``tests/test_overlap.py`` (an overlap just under and just over 0 MHz, the least in both orders, a
       step outside the window, no step in it), the fault coarse_gap in ``signoff run``,
       ``tests/test_size.py`` (an overlap just inside its margin fails). Open:
       ``dco:spec:coarse_overlap``, ``size:dco_conv``.
   * - Q2
     - The major carries hold little margin against mismatch: over 30 mismatch samples at tt on the
       extracted netlist the carry (15,31) to (15,32) lowers the period by 3.12 ps with a sigma of
       1.22 ps, 2.55 sigma against the plan's 4.5 (probe bench, ``signoff sim`` seeds 1 to 30).
     - high
     - ``data/mismatch/unit_tt.csv`` holds the drive sigma of every branch stack and of the input device
       alone over width and length. The sizer's carry sigma is the root sum over the switching branches
       of the period's sensitivity to each branch's drive times its input devices' sigma; against the
       probe bench it came out 0.70 against 1.22 ps, so the constraint takes 1.8 times it. The stacks'
       DC sigma gave 0.37 ps, 3.3 times low, because the switch shares the pull at DC but not during an
       edge. No trial of the sizer's target meets the carries.
     - ``tests/test_mismatch.py``, ``tests/test_size.py`` (the root sum worked by hand, a sensitivity
       against the period change of removing the branch, the least carry in both orders);
       ``reports/sizing.md``, "Second methods". Open: ``size:dco_conv``, ``dco:spec:monotonic_mismatch``.
   * - Q3
     - CPU time read on a busy machine overstated the sweep's cost (65 against 40.5 CPU-minutes).
     - medium
     - Budget figures come from ``.ci/run`` on a clean clone on an otherwise idle machine and name their
       run. The coarse_overlap row took 10.7 CPU-minutes alone (``signoff sim`` one corner at a time,
       idle machine, commit 1bc6895) and 18.0 inside ``.ci/run``, where it shares the cores, so the report
       gives both. The sizer's own run (24.7 CPU-minutes) ran beside other work and is named so.
     - ``reports/bench_cost.md`` (``tests/test_cost.py``); ``budget:measured``, ``budget:coarse_overlap``.

Fourth review
-------------

The fourth review ("Findings at the fourth review") read the model, the verify verb and the prediction
row at commit 72805f5. Rows Q9 and Q11 are the part that the characterisation repaired; Q4, Q5, Q6, Q8 and
Q10 came with the model's repair. The parts of Q5, Q9 and Q10 that belong to the sizer were built with its
rounds (section "Fifth review: the sizer's rounds and the eleventh bit"); the sizing itself stays open
under ``size:dco_conv``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q9
     - coarse_overlap is judged at 0 and 60 C, where the model had no fitted point: ``fit.point`` failed at
       tt 0 C 1.2 V. The pre-layout check ran only the model's binding codes and skipped the sweep's largest
       fine steps near 500 MHz ((5,0)-(5,1) at tt, (14,1)-(14,2) at ss, (0,31)-(0,32) at ff).
     - high
     - The specification's three corners are characterised and fitted at 0 and 60 C too (tt at 1.2 V, ss
       at 1.14 V, ff at 1.26 V; 51 points in all), and ``monodel fit`` refuses a table without them. The
       check of every fine step of each coarse code reaching 490 to 510 MHz belongs to the sizer.
     - ``tests/test_fit.py::test_a_missing_extra_point_fails``; the committed tables and models. The check
       of the rounds runs every fine step of those coarse codes (``make size`` at d87847a). Open:
       ``size:dco_conv``.
   * - Q11
     - No strong stage was characterised behind a slow edge, yet the fine stage sits behind s2, whose edges
       take 58 to 1422 ps from 20 to 80 % of their swing (stages bench below); dco_conv's fine inverter
       (5.2/2.6 um) and fine MSB (8.64 um on the N side) lay past the characterised widths, and Table 1's
       branches (up to 80 um at L = 0.35 um) too.
     - high
     - Every family is also driven by ideal ramps of 50, 150, 400, 900 and 1500 ps (20 to 80 %), and every
       row records its input and output transitions. Widths reach 10/5 um for inverters, 19.2/19.2 um for
       branches beside the strong reference, 9.6/4.8 um beside the weak one, 40 and 80 um at L = 0.35 um,
       and 4.8/3.6 um for gates. The reader refuses a row outside the declared ranges of width, length,
       input transition and load, naming the axis.
     - ``tests/test_char.py`` (ramp rows in every family, the reader's range cases, a ramp deck within 2 %
       of its set ramp, an output transition against a hand calculation); the committed tables.
       Refusal on the P to N ratio and the branch to fixed drive belongs to the model's repair.

   * - Q4
     - The model predicted periods but not steps: on the sweep of 72805f5 the fine range of a coarse code
       was 0.72 to 1.35 times the sweep's, the overlap of coarse step 1 -9.4, -6.8 and -14.9 MHz against
       +2.4, +1.8 and +2.1 MHz at tt, ss and ff, and 16 fine steps a corner had the wrong sign. The slew
       term s * swing_in * own / (swing_in + own) can't pass s * own.
     - high
     - A stage's delay grows without bound with the transition that drives it, its output transition is a
       figure of its own, a term in the log of the opposing over the driving current moves the threshold
       with the code, and the ring's transitions are solved to a fixed point; the fit reads the ramp rows.
       ``make accuracy`` prints every step figure against the sweep. The targets are still missed at
       every corner (fine range -10.2 to -14.1 %, overlap of step 1 -1.3 to -2.2 MHz against +1.8 to
       +2.4, fine step -22.9 to +10.3 %, 0, 0 and 13 steps of the wrong sign); four attempts and what
       limits them are in ``reports/delay_model.md``, "Step figures".
     - ``tests/test_delay_model.py`` (a strong stage behind a slow input past the old bound, a two-stage
       loop's fixed point by hand, refusal on each axis), ``tests/test_steps.py``; ``make accuracy`` in
       ``.ci/run``. Open: ``model:step_targets``.
   * - Q5
     - A sizer can't trust a margin smaller than its model's error: with step errors of 30 % of a fine
       range, a coarse overlap met on the model by 2 MHz says nothing about ngspice.
     - high
     - ``make accuracy`` prints the model's error on every step figure at each corner (the worst of each
       with its code, and every coarse code's fine range and overlap and every carry), and the accuracy
       report keeps them, so the sizer can take its margins from them. The pre-layout check at the
       binding codes and its three rounds are the sizer's.
     - ``reports/prediction_accuracy.md``, "Step figures"; the rounds of ``make size`` at d87847a
       (``reports/sizing.md``, "Rounds"). Open: ``size:dco_conv``.
   * - Q6
     - ``monodel/char.py`` and ``monodel/bench/lumped.py`` imported the ngspice runner from the sweep
       command, and ``monodel/model/wiring.py`` the netlist reader from ``monodel/bench/lumped.py``, so char,
       bench and model imported each other in a circle (with ``bench.sweep_run`` reading
       ``model.predict``, and ``model.predict`` reading ``bench.sweep``).
     - medium
     - ``monodel/spice.py`` runs ngspice and ``monodel/netlist.py`` reads netlists, below char, bench and
       model; the sweep's table reader moved from ``model.predict`` to ``monodel.verify``.
     - ``tests/test_layers.py`` (no circle among char, bench and model; spice and netlist import none of
       them), which named all four sources of the circle on the code before the change.
   * - Q8
     - The carries bench was to run a subset of the locked code set chosen by the model, whose carries had
       the wrong sign.
     - high
     - The model's target on each step of the monotonic_mismatch code set (every coarse step at fine codes
       0 and 63 and every fine carry, 192 codes) is its period decrease within 0.5 ps or 20 % of the
       sweep's, which ``make accuracy`` judges. The carries bench is not built.
     - ``tests/test_steps.py`` (the code set's 192 codes, the limit at 0.5 ps and at 20 %, the worst
       carry in both orders). Open: ``dco:spec:monotonic_mismatch``, ``model:step_targets`` (carry excess
       2.4 to 5.7 times its allowance).
   * - Q10
     - One factor per stage and edge can't correct the model: ngspice over the model for s2's rise ran
       0.88 at (0,0) and 1.11 at (15,63) at tt.
     - medium
     - The accuracy report now gives every stage edge at eight codes a corner beside ngspice (at tt s2's
       rise 0.81 at (0,0) and 1.03 at (15,63) on the new form), the figures the sizer's correction must fit.
       The correction loop, the search within the checked design's choices and the three rounds are the
       sizer's.
     - ``reports/prediction_accuracy.md``, "Stage edges at eight codes";
       ``tests/test_ring_rows.py`` and the rounds of ``make size`` at d87847a. Open: ``size:dco_conv``.

Characterisation of what the ring presents
------------------------------------------

These cases came from building the ramp rows, the transitions and the new widths. Unless a row names
another run, the figures come from single-point runs of ``monodel characterise`` on this machine while the
code was written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The stages bench timed s2's edges from 20 to 80 % of the supply and found nothing at coarse code 0:
       s2 turns at 0.83 to 0.97 V of swing there (tt, ss and ff, (0,63)).
     - medium
     - The bench times each net from 20 to 80 % of its own swing and prints the net's low and high. The
       characterisation's ramps are full swings, so a stage behind s2 at coarse code 0 sees an edge that
       no row holds; the model's repair must take the swing as well as the transition.
     - The stages run in ``reports/delay_model.md``. The model's transitions are still of the supply
       (a known miss of ``reports/delay_model.md``); open under ``model:step_targets``.
   * - R2
     - The stages bench's summary line stops after 30 figures; with the slews printed first, the accuracy
       report would have found no delays and failed.
     - low
     - The bench prints its delays before its slews.
     - ``monodel.accuracy.parse_stages`` on one stages run at tt (0,0) while this was built.
   * - R3
     - A transition counted by crossing number took the next stage's kick back across 80 % for an edge:
       branch_0.45_1_switch_rail, weak reference with 4.8/2.4 on, heavy load, at tt -40 C 1.2 V gave an
       input transition of -9.7 ns, then 4.7 ns.
     - high
     - Each transition is timed in the window of its own edge (the second cycle's first or second half).
     - ``tests/test_char.py::test_a_ramp_deck_drives_the_stage_from_an_ideal_ramp_in_the_twin_sense``;
       the reader's check that no delay leads its input's start.
   * - R4
     - A stage behind a slow edge can cross half supply before its input does (-22 ps at tt 27 C for an
       on 40 um branch at the small load, -394 ps behind a 1500 ps ramp at ss 125 C), and the reader
       refused every delay under zero.
     - medium
     - A delay may lead its input by less than half the input's 0 to 100 % time; the fit reads these rows
       as they are.
     - ``tests/test_char.py::test_a_delay_may_lead_its_input_by_less_than_half_the_input_ramp``.
   * - R5
     - Table 1's 40 and 80 um branches, off beside the strong reference, load its twin so that the stage's
       input edge takes 6.3 ns at ss 125 C 1.14 V, and at twice and four times the half period the stage
       had still not settled.
     - medium
     - These widths are driven by their twin only when on, and by the five ramps on and off.
     - The committed tables (rows ``strong:40/40`` and ``strong:80/80``).
   * - R6
     - A deck's cost grows faster than its stage count: 31 strong stages took 26.5 CPU-seconds in one
       deck and 13.1 in decks of four (tt 27 C), and the first full estimate came to about 880 CPU-minutes
       against the budget of 600.
     - medium
     - Decks hold at most six stages; the ramp rows of a reference alone at the small load are the
       inverter families' own; beside the weak reference the widest branch is 9.6/4.8 um.
     - The characterisation run's CPU-minutes in ``reports/delay_model.md``.

Model form and step targets
---------------------------

These cases came from building the model's new form, its refusal and the step comparison. Unless a row
names another run, the figures come from fits of tt, ss and ff at the specification's corners compared
with the sweep of ``make signoff`` on the working tree of commit 4ec1731.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With refusal on load in fF, the model refused dco_conv at every corner: s1 rise, 50.6 fF past
       inverter_0.45's characterised 20.2 fF. s2 at coarse code 0 drives 91 fF on 0.75 um of NMOS, 122 fF
       per um against the heavy load's 67.
     - high
     - The load axis is the load per um of driving width, and every family holds stages at an extra load
       of about 80 fF (up to 267 fF per um).
     - ``tests/test_delay_model.py`` (load per um just past and just inside); ``tests/test_char.py``
       (the extra load in every family, its decks apart).
   * - S2
     - With the first extra-load rows (ramps to 900 ps), the model refused dco_conv at ss: s3 fall,
       tin_ps = 1669, past the slowest characterised ramp of 1500 ps.
     - high
     - The extra-load rows hold a 2400 ps ramp in every family. The axes are checked one at a time, so a
       strong stage behind a 1669 ps edge passes on the small stages' ramps; a joint check is not built.
     - ``tests/test_delay_model.py``; ``make accuracy`` at ss.
   * - S3
     - The second extra-load set (400 and 2400 ps ramps, the widest branch on as well) took 73.3
       CPU-minutes, 604.6 with the first run, past the budget of 600.
     - medium
     - The widest branch on and the 400 ps ramps were dropped: 58.7 CPU-minutes, 590.0 in all.
     - ``reports/delay_model.md``, "Characterisation run".
   * - S4
     - Without a term for the finger, dco_conv's carries 31 to 32 came out of the wrong sign at every
       coarse code and corner (-2.7 against +7.6 ps at tt (0,31)), because the trims that level them in
       ngspice make the MSB's width less than the lower bits' together.
     - high
     - A branch's drive is its current per um times its width less e at each finger's edge; the ring's
       parts carry their finger count. 0 fine steps of the wrong sign at tt and ss, 13 at ff; e sits at
       its bound of 0.15 um in several families.
     - ``tests/test_delay_model.py::test_a_branch_adds_current_only_when_on`` (one and two fingers);
       ``make accuracy``. Open: ``model:step_targets``.
   * - S5
     - Fitting the delays and then the transitions apart, with a power of the load on each, cut the
       stages' delay error from 10.9 to 7.8 % RMS at tt 27 C, but the ring's share of codes within 10 %
       fell to 55.6 % at tt: the transitions, fitted with the delays' coefficients held, were 14 to 37 %
       off, and the error grows round the loop.
     - medium
     - Not adopted; delays and transitions are fitted together.
     - Attempt 4 in ``reports/delay_model.md``.
   * - S6
     - About twenty fitted coefficients a point sit at a bound (c, e and b most), against the request's
       "no fitted coefficient at a bound".
     - medium
     - None yet; each point's ``errors.at_bound`` names them, and the fit prints their count.
     - ``tests/test_fit.py::test_a_coefficient_at_a_bound_is_named`` and
       ``::test_a_recovered_model_has_no_coefficient_at_a_bound``. Open: ``model:step_targets``.
   * - S7
     - The test of reused rows keyed a table's rows by stage name, and its helper gave a fast and a slow
       stage the same name, so one row took the other's place.
     - low
     - The test names the slow stage as the tables do (``@heavy:slow``); the tables' names are unique
       in a family, which ``tests/test_char.py::test_every_family_has_fitted_and_held_back_stages`` holds.
     - ``tests/test_char.py::test_rows_of_a_table_are_reused_only_for_a_deck_whose_stages_it_holds``.

Noise, jitter and supply sensitivity
------------------------------------

These rows follow the budget finding Q7 of the fourth review and the cases met while the noise benches
were built. Each names the run that measured it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q7
     - CI misses 60 minutes on 2 cores: from the 109 CPU-minutes measured at 72805f5, adding carries,
       coarse_overlap, jitter, pnoise and supply gives about 190 CPU-minutes, about 95 minutes on 2 cores.
     - medium
     - The 2-core figure is read with ``.ci/run`` on a clean clone pinned to two cores (``taskset -c
       0,1``) and written down; no corner, sample or code is dropped. ``.ci/run`` on a clean clone of
       commit 5fb8f32 pinned so, on an otherwise idle 8-core machine, took 88.0 minutes of wall time
       (``make test`` 87.5), past the 60-minute limit and inside CI's 120. It holds the jitter, pnoise and
       supply benches; the carries bench is not built yet.
     - ``reports/bench_cost.md``, "Two cores". Open: ``budget:measured``.
   * - N1
     - .noise stops with "Noise simulation is not (yet) supported with 'option KLU'", and signoff's header
       selects KLU, so every noise deck failed.
     - high
     - The noise decks add ``.option sparse`` after the header; the transients keep KLU.
     - ``tests/test_noise.py::test_static_stage_matches_noise_analysis`` (its header selects KLU).
   * - N2
     - In the static stage check over 100 MHz to 1 GHz the transient read 0.13 to 0.75 dB under .noise over
       five runs, because the 1/f part (corners near 14 and 26 MHz) still weighs 10 to 20 % there and one
       realisation of its Kasdin sequence scatters; a 4 us record of a lone 1/f source read 0.82 to 0.98
       of the formula's density between 10 MHz and 10 GHz.
     - medium
     - The check compares 300 MHz to 1 GHz, where the stage's output is white: -0.33 to +0.13 dB over
       eight runs and +0.02 dB with ngspice as process 1 (N6). The 1/f amplitude keeps the formula; its
       scatter is a known miss of the report "Noise and jitter".
     - ``tests/test_noise.py`` (the stage check, and the doubled-source copy that must fail it).
   * - N3
     - A floor run that left its sources out would not keep the noisy run's time grid, which trnoise breaks
       at every sample, so its floor would not be the noisy run's.
     - medium
     - The floor run writes every source at zero amplitude; ngspice still breaks the step at every sample
       (25005 time points in 100 ns at a 20 ps sample, as with a source of 1e-15 A, against 10008 without).
     - ``monodel/bench/jitter.py`` (``FLOOR_SCALE``); the floor figures of the jitter row in the report
       "Noise and jitter".
   * - N4
     - The trnoise breakpoints cost about four times the time points of a plain run: the jitter bench took
       11.4 CPU-minutes at tt at a 10 ps sample time (162 thousand time points for 366 ns), against the
       plan's 6 for three corners.
     - medium
     - The sample time is 20 ps at a 10 ps maximum step, checked at tt against 5 ps over 300 periods
       (0.755 against 0.713 ps, within the two figures' statistical spread of about 6 %). The bench is
       still over the plan's figure; the report "Bench cost" gives it.
     - The sample-time table of the report "Noise and jitter". Open: ``budget:noise_benches``.
   * - N5
     - At a 50 ps sample time the jitter bench failed at ff in ``.ci/run`` on a clean clone of 305e417: the
       noiseless run's periods wandered from 1998.90 to 1999.13 ps, a floor of 0.1005 ps against a noisy
       0.5696 ps. The period lies near 40 sample times, so the edges slide slowly across the breakpoint
       grid and the step error beats with it. At tt and ss the floor was 0.0135 and 0.0151 ps.
     - high
     - Back to a 20 ps sample time, where the floors at tt, ss and ff were 0.0026, 0.0013 and 0.0061 ps
       (``signoff sim`` and the sample-time study on the working tree of 86396e0). The bench's floor bar
       caught it, which is its purpose.
     - ``tests/test_jitter.py::test_floor_just_under_a_tenth_passes_and_just_past_fails``; the jitter row of
       every ``signoff run``.
   * - N6
     - Two runs of the same noisy deck gave different figures (the stage check read +0.07, -0.14, -0.06 and
       -0.33 dB with one seed), though every deck set its seed. ngspice fills the pool that trnoise draws
       from with its process id, and neither ``.option seed``, ``set rndseed`` nor ``setseed`` made a small
       trnoise deck repeat.
     - high
     - Every noisy run is ngspice as process 1 of a pid namespace of its own (``unshare --pid --fork``), so
       a run repeats its figure exactly (the stage check reads +0.02 dB every time). The copy's header
       names its sequence "pid 1". A machine that refuses the namespace fails the run.
     - ``tests/test_noise.py::test_a_noisy_deck_repeats_as_process_one_of_its_own_namespace``.

Fifth review: the sizer's rounds and the eleventh bit
-----------------------------------------------------

These rows follow the findings Q12 to Q21 of the fifth review ("Findings at the fifth review") and the
cases met while the rounds were built. Q15, Q17 and Q19 belong to the sign-off of the chosen block and
Q18 to the carries bench, so their pending rows hold them open. Unless a row names another run, the
figures come from ``make size`` at commit d87847a (``reports/sizing.md``, "Rounds").

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q12
     - Ten bits leave the conventional ring no room: on the extracted hand-sized block the ff overlap of
       coarse step 0 is -12.4 to -17.1 MHz, and closing it takes the ss fine step to about 2.9 MHz.
     - high
     - The design format, parser, templates, register, benches and model take nc + nf of 10 or 11, and
       ``specs/dco_conv.toml`` offers 4 + 6 and 5 + 6. A design of 9 or 12 bits is refused, naming the
       count. The hand-sized 5 + 6 variant is ``designs/dco_conv_5_6.toml``, the first trial of
       ``make size``.
     - ``tests/test_design.py`` (8, 9, 10, 11 and 12 bits), ``tests/test_size_rounds.py::
       test_the_target_takes_ten_or_eleven_bits``, ``tests/test_dco_ctrl.py`` at 4 + 6 and 5 + 6,
       ``tests/test_render.py`` at 5 + 6. Open: ``size:dco_conv``.
   * - Q13
     - The fine stage behind the enable gate raised the ratio of fine range to coarse step 0 by 1.1 to 1.2
       only, and narrowed the coarse range.
     - low
     - None: the fine bits stay on stage 3 as in the reference's Fig. 3, because the eleventh bit gains a
       factor of 2.
     - The review's schematic runs; nothing in CI.
   * - Q14
     - The carry margin stacked 4.5 sigma, the unit table's DC sigma and a factor of 1.8 measured at one
       carry of one design.
     - high
     - The check samples the schematic with the layout's diffusion and wiring over 30 fixed-seed mismatch
       draws at the least coarse and fine carry (in sigmas of the model) and, at 5 + 6, at (15,0) to
       (16,0) and (15,63) to (16,63) (``monodel.bench.carry_sigma``). The check's carries margin uses
       the sampled sigma, the other steps the model's sigma times the largest sampled ratio, and the next
       round's search takes that ratio in place of 1.8.
     - ``tests/test_carry_sigma.py`` (sampled sigma 4.23 ps against the root sum's 5.48 ps at (15,0) to
       (16,0) of the 5 + 6 variant, bound 0.6 to 1.6 fixed before the run), ``tests/test_size_rounds.py``
       (carry sigmas in both orders).
   * - Q15
     - At 5 + 6 the sweep, its fault and the carries bench take about 440 CPU-minutes at a 10 ps step.
     - medium
     - The 20 ps step with its resolution gate comes with the sign-off of the chosen block (plan, "Order
       of work", step 12).
     - Open: ``budget:step_20ps``.
   * - Q16
     - The hand-sized design's header said it was "in the format that monodel size will write", so a check
       for those words passed it.
     - high
     - The sizer's header says that ``monodel size`` generated the file and names target, seed, trial count
       and commit; ``size.generated_by`` reads that line and refuses a header that says hand-sized.
     - ``tests/test_size_rounds.py`` (the header, both hand-sized designs refused, a garbled line refused).
   * - Q17
     - CI at 11 bits runs 50 to 60 minutes on 8 cores, not 34, because faults run as one job each.
     - high
     - The eleventh bit lands in CI only when a timed 70 ns code on the candidate's extracted netlist and
       the two phases show CI inside 45 minutes on 8 cores (``monodel.bench.ci_estimate``,
       ``monodel.bench.code_cost``).
     - ``tests/test_ci_estimate.py`` (a ratio just past the bar fails), ``tests/test_code_cost.py``. Open:
       ``budget:eleven_bits``.
   * - Q18
     - The carries bench can't keep the sweep's rate with a counting register.
     - medium
     - A list mode of the register comes with the carries bench.
     - Open: ``dco:spec:monotonic_mismatch``.
   * - Q19
     - The 20 ps gate was circular and its study fixed at 4 + 6.
     - medium
     - Every step figure of the slice at 20 ps within 0.1 ps of a 2 ps reference, slices from nc and nf;
       not built.
     - Open: ``budget:step_20ps``.
   * - Q20
     - At the 0.6/0.3 um coarse unit at L 0.13 um the carry (15,f) to (16,f) is about 3.3 sigma.
     - high
     - Coarse trims (0.85 to 1.0 for weights 4 and up) and the longer coarse units among the target's
       choices; the check samples (15,0) to (16,0) and (15,63) to (16,63) at 5 + 6 and prints their margin.
     - ``tests/test_size_rounds.py::test_the_binding_carries_are_the_least_in_sigmas_in_either_order``;
       the check's carry lines in ``reports/sizing.md``.
   * - Q21
     - The check's diffusion and wiring came from the 4 + 6 layout.
     - high
     - The check draws and extracts the candidate (``monodel.bench.candidate``, seconds) and runs its
       schematic with each device's extracted diffusion and the ring nets' extracted wiring; each figure's
       shift from that schematic to the extracted netlist at tt, ss and ff is part of the margin.
     - ``tests/test_candidate.py``, ``tests/test_size_rounds.py`` (shifts in both orders).
   * - S1
     - With the extracted diffusion (pre_layout=0) and the ring nets' extracted wiring, the check's
       schematic runs 7 to 10 % fast against the extracted netlist of the same layout, where the
       estimated-wiring schematic ran 9 to 12 % slow (5 + 6 variant, ``python -m monodel.bench.candidate``
       at the working tree of 59da4fe). The inner nodes' wiring and the distributed resistance are left out.
     - medium
     - The shift to the extracted netlist at the worst of tt, ss and ff is part of every margin, in either
       sense. Lumping every net's extracted capacitance, as ``monodel.bench.lumped`` does, is not built.
     - ``tests/test_size_rounds.py`` (shifts); the shift table of ``reports/sizing.md``, "Rounds".
   * - S2
     - ``monodel verify --build DIR`` extracted the layout under the project's ``build/gds`` whatever DIR
       said, because ``signoff/dco.toml`` fixes the layout's path; a 5 + 6 draw elsewhere failed with
       "port C4 has no label" on the 4 + 6 layout.
     - high
     - A build outside the project's gets an extraction configuration of its own
       (``verify.extract_config``).
     - ``tests/test_verify.py::test_a_build_outside_the_project_is_extracted_from_its_own_layout``.
   * - S3
     - No trial of any round met every constraint on the model, so the rounds as planned would have
       stopped before any check.
     - medium
     - A round checks the trial nearest to every constraint when none is feasible, and accepts on ngspice
       alone. The record marks such a trial "nearest".
     - ``tests/test_size_rounds.py``; ``make size`` at d87847a.
   * - S4
     - A refit with each ring stage weighted once closed about a third of the period error at the fitted
       codes (tt, hand-sized design); the fixed inverter families are not refitted, so s3 at (0,0) stays
       at 182 against 273 ps.
     - medium
     - Ring stages weigh 16 in the rounds (about two thirds closed, also on held-out codes). The fixed
       inverters: none yet, listed in ``reports/sizing.md``, "Known misses".
     - ``tests/test_ring_rows.py``. Open: ``size:dco_conv``.
   * - S5
     - The check's fine_step runs the coarse codes that the model puts near 500 MHz, one either side; in
       round 2 the schematic put 500 MHz further off and the row read no figure.
     - medium
     - None yet: a row with no figure counts as short, so no design passes on it. Listed in
       ``reports/sizing.md``, "Known misses".
     - ``make size`` at d87847a, round 2. Open: ``size:dco_conv``.
   * - S6
     - At the fine carries of the fastest coarse codes the sampled sigma was up to 3.3 times the model's
       (0.383 against 0.116 ps at (31,7) to (31,8)), while at the coarse carries it was 1.5 to 1.8 times.
       One factor for every step then over-asks the coarse carries or under-asks the fine ones.
     - medium
     - The next round takes the largest sampled ratio, which errs on the safe side for every step.
     - ``reports/sizing.md``, "Sampled carry sigmas". Open: ``size:dco_conv``.
