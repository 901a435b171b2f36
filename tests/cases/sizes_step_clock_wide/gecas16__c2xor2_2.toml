# gecas16__c2xor2_2: clocked devices at the widest finger, data and cross-coupled devices at 0.42 um, hvt pfets, so every series pair of the cell has a width step

[clock_p]
width = 1.96
flavour = "hvt"

[cross_p]
width = 0.42
flavour = "hvt"

[clock_n]
width = 1.325

[data_n]
width = 0.42
