* lazgmc: fourth-order Butterworth gm-C low-pass, 1 or 4 MHz by range (hand-written)
* trim6..trim0 scale every node capacitance of both biquads by 0.70 + code 0.65/127;
* the default code 59 is the untuned filter.
* The buffer's feedback inputs are closed here, so a testbench can break them.
.subckt lazgmc inp inn outp outn vcm range trim6 trim5 trim4 trim3 trim2 trim1 trim0 enable iref vdd vss
xbias iref enable vcm vbn vbnc vbp vbpc vbbc vdd vss bias
xa inp inn yap yan range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd vss biquad_a
xb yap yan ybp ybn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd vss biquad_b
xbuf ybp ybn outp outn outp outn vbn vbbc enable vdd vss buffer
.ends lazgmc
