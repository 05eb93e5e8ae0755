* lazgmc: fourth-order Butterworth gm-C low-pass, 1 or 4 MHz by range (hand-written)
* The buffer's feedback inputs are closed here, so a testbench can break them.
.subckt lazgmc inp inn outp outn vcm range enable iref vdd vss
xbias iref enable vcm vbn vbnc vbp vbpc vbbc vdd vss bias
xa inp inn yap yan range vcm vbn vbnc vbp vbpc vdd vss biquad_a
xb yap yan ybp ybn range vcm vbn vbnc vbp vbpc vdd vss biquad_b
xbuf ybp ybn outp outn outp outn vbn vbbc enable vdd vss buffer
.ends lazgmc
