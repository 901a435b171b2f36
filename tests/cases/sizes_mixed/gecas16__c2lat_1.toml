# Unequal widths in both stacks, hvt pull-up
[data_p]
width = 0.72
flavour = "hvt"

[clock_p]
width = 1.44
flavour = "hvt"

[clock_n]
width = 0.42

[data_n]
width = 1.0
