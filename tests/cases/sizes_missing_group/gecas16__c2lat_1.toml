# clock_n left out
[data_p]
width = 0.42
[clock_p]
width = 0.42
[data_n]
width = 0.42
