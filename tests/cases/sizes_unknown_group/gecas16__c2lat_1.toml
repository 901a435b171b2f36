# a group that the latch does not have
[data_p]
width = 0.42
[clock_p]
width = 0.42
[clock_n]
width = 0.42
[data_n]
width = 0.42
[keeper_p]
width = 0.42
