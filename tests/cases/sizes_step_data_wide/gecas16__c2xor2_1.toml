# gecas16__c2xor2_1: data and cross-coupled devices at the widest finger, clocked devices at 0.42 um, so every series pair of the cell has a width step

[clock_p]
width = 0.42
flavour = "standard"

[cross_p]
width = 1.96
flavour = "standard"

[clock_n]
width = 0.42

[data_n]
width = 1.325
