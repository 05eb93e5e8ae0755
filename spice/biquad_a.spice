* biquad_a: low-Q section, Q = sqrt(C2/C1) = 0.541 from capbank_a (hand-written)
* g1 drives x from the input, g2 drives y from x, g3 feeds y back to x inverted,
* and gq damps y. Inversions are made by crossing the output pair.
* g2 and gq share one cmfb on node y, which takes one sense network's capacitance
* off the small node, so that its parasitic part stays inside the 0.70 that the
* trim never switches. trim6..trim0 scale both nodes.
.subckt biquad_a inp inn yp yn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd vss
xg1 inp inn xp xn vcm vbn vbnc vbp vbpc vdd vss gm_unit
xg3 yp yn xn xp vcm vbn vbnc vbp vbpc vdd vss gm_unit
xg2 xp xn yp yn vcmfby vbn vbnc vbp vbpc vdd vss gm
xgq yp yn yn yp vcmfby vbn vbnc vbp vbpc vdd vss gm
xcy yp yn vcm vcmfby vbn vdd vss cmfb
xbank xp xn yp yn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vdd vss capbank_a
.ends biquad_a
