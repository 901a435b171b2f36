# gecas16__c2xor2_1: cross-coupled loads 5 nm wider than a finger
[clock_p]
width = 0.420
flavour = "hvt"

[cross_p]
width = 1.965
flavour = "hvt"

[clock_n]
width = 0.420

[data_n]
width = 0.420
