* test input: stand-ins with known values for the cells the model bench simulates

* bias: vcm at 0.6 V from a divider, every other line tied down
.subckt bias iref enable vcm vbn vbnc vbp vbpc vbbc vdd vss
rtop vdd vcm 1k
rbottom vcm vss 1k
riref iref vss 10k
renable enable vss 1meg
rvbn vbn vss 1meg
rvbnc vbnc vss 1meg
rvbp vbp vss 1meg
rvbpc vbpc vss 1meg
rvbbc vbbc vss 1meg
.ends bias

* unit: 100 uS differential, -20 uA/V^3, 1 mV of input offset, 2 MOhm from each output to vcm
.subckt gm_unit inp inn outp outn vcm vbn vbnc vbp vbpc vdd vss
bp vss outp i = 50u * (v(inp, inn) - 1m) - 10u * v(inp, inn) * v(inp, inn) * v(inp, inn)
bn outn vss i = 50u * (v(inp, inn) - 1m) - 10u * v(inp, inn) * v(inp, inn) * v(inp, inn)
rp outp vcm 2meg
rn outn vcm 2meg
rinp inp vss 1g
rinn inn vss 1g
.ends gm_unit

* first biquad: x is 2 pF and 1 MOhm per side, y 3 pF and 500 kOhm
.subckt biquad_a inp inn yp yn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd vss
cxp xp vss 2p
rxp xp vss 1meg
cxn xn vss 2p
rxn xn vss 1meg
cyp yp vss 3p
ryp yp vss 500k
cyn yn vss 3p
ryn yn vss 500k
rinp inp vss 1g
rinn inn vss 1g
.ends biquad_a

* buffer: gain 0.8 through 1 kOhm per side into the bench's 1 pF between the outputs
.subckt buffer inp inn outp outn fbp fbn vbn vbbc enable vdd vss
ep np vss inp vss 0.8
en nn vss inn vss 0.8
rp np outp 1k
rn nn outn 1k
.ends buffer
