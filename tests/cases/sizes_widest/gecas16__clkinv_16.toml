# gecas16__clkinv_16 at the widest fingers that its footprint holds, standard pull-up
[pull_p]
width = 1.96
flavour = "standard"

[pull_n]
width = 1.325
