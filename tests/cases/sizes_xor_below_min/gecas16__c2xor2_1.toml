# gecas16__c2xor2_1: the tree nfets 5 nm under the least width
[clock_p]
width = 0.420
flavour = "hvt"

[cross_p]
width = 0.420
flavour = "hvt"

[clock_n]
width = 0.420

[data_n]
width = 0.415
