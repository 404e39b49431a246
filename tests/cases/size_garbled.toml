# Test input: a garbled sizing target
[target
name = "dco_conv"
