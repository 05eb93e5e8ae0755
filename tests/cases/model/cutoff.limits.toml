# test input: two rows, the cutoff row second
[[spec]]
name = "gain"
min = -1

[[spec]]
name = "cutoff"
figure = "ac.fc_ratio"
min = 0.7
max = 1.35
