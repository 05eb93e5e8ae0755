* biquad_b: high-Q section, Q = sqrt(C2/C1) = 1.307 from capbank_b (hand-written)
* g1 drives x from the input, g2 drives y from x, g3 feeds y back to x inverted,
* and gq damps y. Inversions are made by crossing the output pair.
* trim6..trim0 scale both nodes. The units are gm_b, whose Cc is sized for this Q,
* and g1 is gm_g1, whose shorter Rs centres both biquads' passband gain.
.subckt biquad_b inp inn yp yn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd vss
xg1 inp inn xp xn vcm vbn vbnc vbp vbpc vdd vss gm_unit_g1
xg2 xp xn yp yn vcm vbn vbnc vbp vbpc vdd vss gm_unit_b
xg3 yp yn xn xp vcm vbn vbnc vbp vbpc vdd vss gm_unit_b
xgq yp yn yn yp vcm vbn vbnc vbp vbpc vdd vss gm_unit_b
xbank xp xn yp yn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vdd vss capbank_b
.ends biquad_b
