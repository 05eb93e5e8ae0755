* gm_unit: one transconductor with its own common-mode feedback (hand-written)
* gm_unit is biquad A's, gm_unit_b and gm_unit_g1 the same around biquad B's gm_b and
* its g1, gm_g1.
.subckt gm_unit inp inn outp outn vcm vbn vbnc vbp vbpc vdd vss
xgm inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss gm
xcmfb outp outn vcm vcmfb vbn vdd vss cmfb
.ends gm_unit
.subckt gm_unit_b inp inn outp outn vcm vbn vbnc vbp vbpc vdd vss
xgm inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss gm_b
xcmfb outp outn vcm vcmfb vbn vdd vss cmfb
.ends gm_unit_b
.subckt gm_unit_g1 inp inn outp outn vcm vbn vbnc vbp vbpc vdd vss
xgm inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss gm_g1
xcmfb outp outn vcm vcmfb vbn vdd vss cmfb
.ends gm_unit_g1
