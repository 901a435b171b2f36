# gecas16__tie_1: the committed vector, because the cell has no series pair and so no width step to test
[pull_p]
width = 0.420
flavour = "standard"

[pull_n]
width = 0.420
