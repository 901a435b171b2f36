# hvt data pfet beside a standard clock pfet
[data_p]
width = 0.42
flavour = "hvt"
[clock_p]
width = 0.42
flavour = "standard"
[clock_n]
width = 0.42
[data_n]
width = 0.42
