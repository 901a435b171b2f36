# gecas16__c2nor2_2 at the widest fingers that its footprint holds, hvt pull-up
[data_p]
width = 1.96
flavour = "hvt"

[clock_p]
width = 1.96
flavour = "hvt"

[clock_n]
width = 1.325

[data_n]
width = 1.325
