# gecas16__c2nand2_1 at the widest fingers that its footprint holds
[data_p]
width = 1.96
flavour = "standard"

[clock_p]
width = 1.96
flavour = "standard"

[clock_n]
width = 1.325

[data_n]
width = 1.325
