# gecas16__clkinv_16: the committed vector, because the cell has no series pair and so no width step to test
[pull_p]
width = 1.960
flavour = "standard"

[pull_n]
width = 1.300
