# gecas16__buf_8: no series pair, so the step here is the one between the stages across their shared supply contact, input stage at 0.42 um and output stage at the widest finger
[input_p]
width = 0.42
flavour = "standard"

[input_n]
width = 0.42

[output_p]
width = 1.96
flavour = "standard"

[output_n]
width = 1.325
