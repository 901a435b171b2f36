# gecas16__c2xor2_1: a table left open
[clock_p
width = 0.420
