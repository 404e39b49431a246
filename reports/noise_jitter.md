# Noise and jitter

dco_conv's period jitter, phase noise and supply sensitivity are simulated on the extracted netlist at the
code nearest 500 MHz. Every transistor carries a trnoise current source across its channel, sized from
.noise at the ring's balance point, where each stage sits at its switching point (`monodel.noise`). The
jitter bench runs the ring with those sources, the pnoise bench takes the ring's impulse sensitivity with
the .noise densities, and the supply bench runs the same code at three supplies.

## Results

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| code | (4,25) | (12,24) | (0,39) | |
| period_jitter_ps | 0.725 | 0.963 | 0.602 | at most 2 |
| floor_jitter_ps | 0.0034 | 0.0011 | 0.0087 | under a tenth of the noisy figure |
| pn_1mhz_dbc | -102.38 | | | at most -90 (stretch) |
| sens_pct_per_pct | 1.899 | | | at most 1.0 (stretch) |

These figures come from `.ci/run` on a clean clone of commit 5fb8f32 pinned to two cores (`taskset -c
0,1`). Each jitter figure is the RMS deviation of 162 periods of OUT about their mean, after 20 periods to
settle, with a 20 ps trnoise sample time at a 10 ps maximum step. A period count of 162 leaves each figure
a statistical spread of about 6 %. Each noisy run is ngspice as process 1 of its own pid namespace, because
ngspice fills its trnoise pool from its process id, so a run on the same extracted netlist repeats its
figure exactly. A new extraction orders the devices differently: tt read 0.712 ps in `.ci/run` on a clean
clone of 6905ec5.

The jitter row is met at every corner with about half the limit to spare. Supply sensitivity misses its
stretch limit: the frequency moves 1.9 % for each 1 % of supply at tt (451.78, 499.64 and 546.66 MHz at
1.14, 1.2 and 1.26 V). Which stages set it was not traced.

## Sources against .noise

The static stage check (`python -m monodel.noise --check-stage RUN`, run by `tests/test_noise.py`) holds an
inverter of 2.4/1.2 um at L = 0.13 um with its input tied to its output, at tt, into 20 fF. Its two sources
are sized as the block's are. A 1 us transient at a 10 ps sample time is analysed by Welch's method and
compared with .noise of the same stage from 300 MHz to 1 GHz, where the output is white.

| Case | .noise | Transient | Difference | Verdict |
|---|---|---|---|---|
| the generator, ngspice as process 1 | -164.97 dB | -164.95 dB | +0.02 dB | pass (at most 1 dB) |
| the generator, eight runs at other process ids | -164.97 dB | | -0.33 to +0.13 dB | pass |
| a copy patched by `tests/faults/noise/double_source.patch`, process 1 | -164.97 dB | -160.36 dB | +4.61 dB | fail, as it must |

The densities are in V^2/Hz at the stage's output. Doubling the PMOS source's amplitude quadruples its
6.05e-24 A^2/Hz against the NMOS's 3.62e-24, which predicts +4.59 dB. The first and last rows used
`monodel.noise` at commit 88e0901, the eight others the same check at commit 305e417, before the runs
were given a pid namespace of their own.

## Sample time

The sample time sets the time step, because ngspice breaks the step at every trnoise sample. It was chosen
once at tt, code (4,25), on the extracted netlist of `signoff sim` at the working tree of 86396e0, with
300 periods timed for each sample time (`python -m monodel.bench.jitter --sample-ps T --periods 300`).

| Sample time | Maximum step | period_jitter_ps | floor_jitter_ps | CPU-seconds, each transient |
|---|---|---|---|---|
| 5 ps | 5 ps | 0.713 | 0.0025 | 1183 |
| 20 ps | 10 ps | 0.755 | 0.0026 | 432 |
| 50 ps | 10 ps | 0.733 | 0.0118 | 250 |

The three figures agree within the statistical spread of two 300-period figures (about 6 %). 20 ps was
adopted. A 50 ps sample time was tried in `.ci/run` on a clean clone of 305e417 and failed at ff: the
period lay near 40 sample times, so the edges slid slowly across the breakpoint grid, and the noiseless
run's periods wandered by 0.23 ps (a floor of 0.1005 ps against a noisy 0.5696 ps). The CPU times were read
with other runs on the machine, so they compare the sample times with one another only.

## Phase noise

The pnoise bench injects 1 fC on each ring net (s0, s1, s2, s3 and the enable gate's inner net x4_nb) at 16
phases of the period, in noiseless transients at a 10 ps step, and takes each net's impulse sensitivity
from the shift of s0's rising edges. The noise that drives each net is the current that .noise finds into
that net while every ring net is held at its balance point, so the switch below each input device
degenerates it as in the ring. The sum of the devices' own densities counts that noise in full and reads
4.6 dB higher (`pn_device_sum_1mhz_dbc`, -97.72 dBc/Hz). The output buffer and the row-end dummies drive no
ring net, so they add no phase noise to the ring.

| Net | ISF RMS (rad/fC) | L(1 MHz) of the net alone (dBc/Hz) |
|---|---|---|
| s0 | 0.00693 | -113.99 |
| s1 | 0.0128 | -107.24 |
| s2 | 0.0144 | -106.14 |
| s3 | 0.00255 | -114.29 |
| x4_nb | 0.0103 | -111.57 |

The coarse cells' outputs s1 and s2, whose edges are the slowest of the ring, set the phase noise. These
figures come from `signoff sim signoff/dco.toml pnoise --corner tt` at commit 305e417. The ISF at twice the
charge on x4_nb moved by 1.84 % of its RMS (the bench fails past 5 %), 64 phases gave -102.34 against
-102.37 dBc/Hz, and a 2 ps step gave -102.37.

The ISF figure was compared once, outside CI, with two other methods (`python -m monodel.bench.pnoise
--study`, 50 CPU-minutes, on the same extracted netlist).

| Method | L(1 MHz) (dBc/Hz) |
|---|---|
| impulse sensitivity (the bench) | -102.37 (white part -103.06) |
| the same with the ISF of every device's own inner node | -101.45 |
| Welch's method on the excess phase of a noisy transient, 4 records of 1.9 us, the 0.976 MHz bin | -105.0 |
| the same, mean of f^2 L(f) from 0.5 to 10 MHz scaled to 1 MHz | -101.46 |
| white FM from the jitter bench's 0.714 ps at tt (L = f0^3 sigma^2 / f^2) | -101.97 |

The noisy transient and the jitter bench put the white FM level 0.4 to 1.5 dB above the bench's figure, so
the bench is somewhat optimistic. The ISF of each device's own inner node closes about 0.9 dB of that. The
1 MHz bin rests on 8 Welch segments (about 1.5 dB of spread), so the band figure is the steadier one.

`make methods` compares the period jitter from the bench's white phase noise with the jitter bench at tt
in the same run, within 30 %. In `.ci/run` on a clean clone of 5fb8f32 (two cores) it gave 0.630 ps from
-103.06 dBc/Hz against the jitter bench's 0.725 ps (-13.2 %), and in the runs of the study 0.630 against
0.714 ps (-11.8 %).

## Cost

`signoff sim` one bench at a time on an otherwise idle machine (commit 88e0901, report "Bench cost"):

| Bench | CPU-minutes | Plan's figure |
|---|---|---|
| jitter, three corners | 23.2 (7.0, 8.3 and 7.9) | 6 |
| pnoise, tt | 2.8 | 3 |
| supply, tt | 1.0 | 3 with run500 and enable, which take 6.5 |

The jitter bench is four times its figure. trnoise breaks the time step at every sample, which costs about
four time points a sample, and the floor run repeats the noisy run on the same grid. A 50 ps sample took
about 40 % less time but failed the floor bar at ff. The row `budget:noise_benches` holds this open.

## Against the usual estimate

| Figure | This block at tt | The white-noise estimate for a ring |
|---|---|---|
| L(1 MHz) | -102.4 dBc/Hz | about -104 dBc/Hz |
| period jitter | 0.725 ps | about 0.5 ps |
| power | 238 uW (run500's 198.5 uA at 1.2 V) | about 240 uW |
| figure of merit, L - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW) | -162.6 dBc/Hz | about -164.2 dBc/Hz |

The estimate is for a ring of equal inverters ("Phase Noise and Jitter in CMOS Ring Oscillators"). The
block lies 1.6 dB from it in phase noise and 1.45 times in period jitter. The ISF table points to the
coarse cells: s1 and s2, whose edges are the ring's slowest (500 to 900 ps from 20 to 80 % at ss), set
most of the phase noise, and a slow edge is exposed to noise for longer. The sources are also held at their switching-point density for the whole
period, which overstates the noise of a device while it is off or at the rail.

## Known misses

- The sources are stationary: each device's noise is taken at the ring's balance point for the whole
  period. The jitter bench and the pnoise bench share that choice, so their agreement checks the methods,
  not the noise model.
- The 1/f amplitude follows Kasdin's formula. A lone 1/f source at a 10 ps sample time over 4 us read 0.82
  to 0.98 of the formula's density from 10 MHz to 10 GHz, and the stage check compares the white region
  only.
- The bench's phase noise reads 0.4 to 1.5 dB under the noisy transient and the jitter bench; about 1 dB of
  that is not traced.
- The study's noisy record is 7.6 us, not the 10 us first planned, so its lowest bins rest on few segments.
- Each `signoff sim` extracts the layout again, and the code nearest 500 MHz moved between (0,38) and
  (0,39) at ff between extractions.
