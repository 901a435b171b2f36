# clock_p between two grid points
[data_p]
width = 0.42
[clock_p]
width = 0.4225
[clock_n]
width = 0.42
[data_n]
width = 0.42
