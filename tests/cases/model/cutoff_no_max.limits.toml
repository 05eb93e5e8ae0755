# test input: a cutoff row without its max
[[spec]]
name = "cutoff"
min = 0.7
