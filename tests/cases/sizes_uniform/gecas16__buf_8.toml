# gecas16__buf_8: uniform start, every device 0.42 um, standard pfets
[input_p]
width = 0.420
flavour = "standard"

[input_n]
width = 0.420

[output_p]
width = 0.420
flavour = "standard"

[output_n]
width = 0.420
