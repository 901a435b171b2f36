# gecas16__c2nor2_1: uniform start, every device 0.42 um, standard pfets
[data_p]
width = 0.420
flavour = "standard"

[clock_p]
width = 0.420
flavour = "standard"

[clock_n]
width = 0.420

[data_n]
width = 0.420
