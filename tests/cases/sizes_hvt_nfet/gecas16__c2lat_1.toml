# an hvt flavour on an nfet group
[data_p]
width = 0.42
[clock_p]
width = 0.42
[clock_n]
width = 0.42
flavour = "hvt"
[data_n]
width = 0.42
