# Test input: the hand-sized dco_conv of commit f7cff3a, a design for the sizer's tests

[design]
name = "dco_conv"
ring = "conv"
kit = "ihp-sg13g2"
nc = 4
nf = 6
max_finger_um = 4.8

# Stages 1 and 2, coarse code C and CB
[coarse]
order = "switch_rail"
fixed = { wp = 1.5, wn = 0.75, l = 0.45 }
unit = { wp = 0.6, wn = 0.3, l = 0.13, lsw = 1.0 }
two_fingers_from = 3

# Stage 3, fine code F and FB
[fine]
order = "switch_rail"
fixed = { wp = 5.2, wn = 2.6, l = 0.13 }
unit = { wp = 0.3, wn = 0.3, l = 0.13, lsw = 1.0 }
two_fingers_from = 3
trim = [1.0, 1.0, 0.96, 0.96, 0.93, 0.90]

# Enable gate, NAND2 and inverter
[and2]
wp = 1.2
wn = 0.9
l = 0.13

# Output buffer, two inverters from the enable gate's output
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
The sizes aim at a code range that reaches above 500 MHz at the slow corner's fastest code and below
500 MHz at the fast corner's slowest code, with overlapping coarse codes and a fine step of at most
2 MHz near 500 MHz. They come from the report "dco_conv: sizing attempts for the fine bank"; the sizer will
replace them.

Fine bank:
- The unit is 0.3 um for both stacks. The unit drive study (make unit-study) puts the NMOS stack's drive
  per um within 1 % of its least value from 0.25 to 0.5 um, and 5 to 10 % higher at 0.15 um. Narrower units
  made the LSB step twice the mean on the first block.
- Weights 8, 16 and 32 are two fingers of half width. Their widths are trimmed by 0.96, 0.93 and 0.90
  (weight 4 by 0.96), because wide fingers drive more per um and the carries 15 to 16 and 31 to 32 came out
  at 1.6 and 2.6 times the local step untrimmed (attempt 5 of that report).
- The switch length barely sets the step (1, 2, 4 and 8 um gave the same fine range within 15 %), because
  the charge held on the inner node dominates the branch's pull at these widths (attempt 3). It does set
  how fast a code change settles, because a switch's channel charge is pushed into the branch's inner
  node when its gate moves. With 4 um switches the first period after a change was up to 37 ps off the
  settled period and a change once kicked s3 back through mid-supply; with 1 um switches, in both banks,
  the second period after a change is settled (attempt 9).
- The fine range is set by the largest coarse step near 500 MHz, which is at the fast corner (about 36 MHz
  at code 0). The strong fixed inverter (5.2 and 2.6 um) sets it. The fine steps shrink with code, because
  each branch adds current to a growing total, so the first step of a coarse code is about 1.5 times the
  mean step.

Coarse bank: the fixed inverter (1.5 and 0.75 um at L = 0.45 um) holds the fast corner's slowest code
under 500 MHz, which keeps the coarse steps there as small as the range allows. At L = 0.4 um the shorter
switches and the smaller layout lifted it to 501 MHz (attempt 9).

Supply current at 500 MHz: C V f with about 300 fF switched a period gives 180 uA against 400 uA. With
4 um switches the probe bench measured 152.8 to 268.4 uA over the corners at the codes near 500 MHz
(make probe-steps at commit ad57089); the run500 bench will measure these sizes.
"""
