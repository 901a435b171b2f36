# cut off in the middle of a table
[data_p]
width = 0.42
[clock_p
width =
