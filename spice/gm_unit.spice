* gm_unit: one transconductor with its own common-mode feedback (hand-written)
.subckt gm_unit inp inn outp outn vcm vbn vbnc vbp vbpc vdd vss
xgm inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss gm
xcmfb outp outn vcm vcmfb vbn vdd vss cmfb
.ends gm_unit
* gm_unit_g1: the input unit g1 of a biquad, gm_g1 with its own common-mode feedback (hand-written)
.subckt gm_unit_g1 inp inn outp outn vcm vbn vbnc vbp vbpc vdd vss
xgm inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss gm_g1
xcmfb outp outn vcm vcmfb vbn vdd vss cmfb
.ends gm_unit_g1
