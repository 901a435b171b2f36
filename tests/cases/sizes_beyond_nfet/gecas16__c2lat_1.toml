# data_n one grid step past the widest nfet finger
[data_p]
width = 0.42
[clock_p]
width = 0.42
[clock_n]
width = 0.42
[data_n]
width = 1.33
