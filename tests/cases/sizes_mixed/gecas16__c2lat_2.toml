# Unequal widths in both stacks
[data_p]
width = 0.5
flavour = "standard"

[clock_p]
width = 0.5
flavour = "standard"

[clock_n]
width = 1.2

[data_n]
width = 1.325
