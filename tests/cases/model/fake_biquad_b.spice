* test input: second biquad with x at 4 pF and 250 kOhm per side, y at 5 pF and 200 kOhm
.subckt biquad_b inp inn yp yn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd vss
cxp xp vss 4p
rxp xp vss 250k
cxn xn vss 4p
rxn xn vss 250k
cyp yp vss 5p
ryp yp vss 200k
cyn yn vss 5p
ryn yn vss 200k
rinp inp vss 1g
rinn inn vss 1g
.ends biquad_b
