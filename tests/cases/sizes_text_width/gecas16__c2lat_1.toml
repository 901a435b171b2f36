# a width given as text
[data_p]
width = "wide"
[clock_p]
width = 0.42
[clock_n]
width = 0.42
[data_n]
width = 0.42
