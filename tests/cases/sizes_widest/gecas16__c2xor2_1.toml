# gecas16__c2xor2_1 at the widest fingers that its footprint holds, hvt pfets
[clock_p]
width = 1.96
flavour = "hvt"

[cross_p]
width = 1.96
flavour = "hvt"

[clock_n]
width = 1.325

[data_n]
width = 1.325
