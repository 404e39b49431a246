# Test case: length off grid (derived from designs/dco_conv.toml)
# Differs from the design in one line only.

[design]
name = "dco_conv"
ring = "conv"
kit = "ihp-sg13g2"
nc = 4
nf = 6
max_finger_um = 2.5

# Stages 1 and 2, coarse code C and CB
[coarse]
order = "switch_out"
fixed = { wp = 1.0, wn = 0.5, l = 0.5 }
unit = { wp = 0.3, wn = 0.15, l = 0.5, lsw = 0.5 }

# Stage 3, fine code F and FB
[fine]
order = "switch_rail"
fixed = { wp = 2.0, wn = 1.0, l = 0.132 }
unit = { wp = 0.15, wn = 0.15, l = 0.13, lsw = 2.0 }

# Enable gate, NAND2 and inverter
[and2]
wp = 0.8
wn = 0.8
l = 0.13

# Output buffer, two inverters from the AND output
[[buffer]]
wp = 0.6
wn = 0.3
l = 0.13

[[buffer]]
wp = 1.6
wn = 0.8
l = 0.13

[notes]
text = """
Starting point is the schematic probe of the plan (tt, 27 C, ideal 10 fF load):
coarse range 327 to 663 MHz, fine LSB 5.9 ps, fine range 146 ps, about 150 uA.

Hand calculation at tt, 1.2 V, for the target of 500 MHz (T = 2.0 ns):
- The ring has four inverting transitions a half period, so each stage edge
  averages T / 8 = 250 ps. With dV = 0.6 V and a stage load of about 15 fF
  (next stage's gates plus wiring), the mean pull current is
  15 fF * 0.6 V / 250 ps = 36 uA, which a 0.5 um wide, 0.5 um long NMOS gives
  near threshold (about 70 uA/um at full drive), so the coarse stages run
  half-starved at low codes and reach the top of the range with all branches on.
- Fine step: 2 MHz at 500 MHz is 8 ps of period. A fine LSB of 0.15 um
  behind a 2 um long switch adds about 0.1 uA/ps to the fine stage's edge,
  which the probe measured as 5.9 ps, so one LSB is about 1.5 MHz and the
  2 MHz row has about 25 % margin at tt.
- Fine range: 63 LSBs of about 2.3 ps each on average gives 146 ps, which must
  cover the largest coarse step near 500 MHz. With periods of 3.06 ns at the
  lowest coarse code and 1.51 ns at the highest, the 15 coarse steps average
  103 ps, so the fine range overlaps every coarse step near 500 MHz at tt.
- Supply current: C V f with about 250 fF switched per period gives
  250 fF * 1.2 V * 500 MHz = 150 uA against the 400 uA limit.
- Weights above 2.5 um are split into two fingers, so the largest coarse
  PMOS (8 * 0.3 = 2.4 um) is one finger and the largest fine branch
  (32 * 0.15 = 4.8 um) is two fingers of 2.4 um.
"""
