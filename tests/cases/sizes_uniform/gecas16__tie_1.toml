# gecas16__tie_1: uniform start, every device 0.42 um, standard pfets
[pull_p]
width = 0.420
flavour = "standard"

[pull_n]
width = 0.420
