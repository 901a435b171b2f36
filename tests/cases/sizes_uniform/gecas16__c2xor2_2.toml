# gecas16__c2xor2_2: uniform start, every device 0.42 um, standard pfets
[clock_p]
width = 0.420
flavour = "standard"

[cross_p]
width = 0.420
flavour = "standard"

[clock_n]
width = 0.420

[data_n]
width = 0.420
