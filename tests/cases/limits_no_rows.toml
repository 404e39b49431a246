# Test case: a limits file with corners and no rows
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
