# gecas16__inv_1: the committed vector, because the cell has no series pair and so no width step to test
[pull_p]
width = 1.000
flavour = "standard"

[pull_n]
width = 0.640
