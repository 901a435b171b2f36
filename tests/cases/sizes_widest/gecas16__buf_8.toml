# gecas16__buf_8 at the widest fingers that its footprint holds, standard pull-up
[input_p]
width = 1.96
flavour = "standard"

[input_n]
width = 1.325

[output_p]
width = 1.96
flavour = "standard"

[output_n]
width = 1.325
