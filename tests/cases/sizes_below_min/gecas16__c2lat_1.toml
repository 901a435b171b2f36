# clock_n one grid step below the least width
[data_p]
width = 0.42
[clock_p]
width = 0.42
[clock_n]
width = 0.415
[data_n]
width = 0.42
