# data_p one grid step past the widest pfet finger
[data_p]
width = 1.965
[clock_p]
width = 0.42
[clock_n]
width = 0.42
[data_n]
width = 0.42
