# Test case: a limits file cut off inside a table
[[spec]
name = "area"
