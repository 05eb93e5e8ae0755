* biquad_a: low-Q section from capbank_a (hand-written)
* g1 drives x from the input, g2 drives y from x, g3 feeds y back to x inverted,
* and gq, gq2 damp y. Inversions are made by crossing the output pair.
* The damping is two units in parallel, 2 Gm, so Q = (Gm/2Gm) sqrt(C2/C1) = 0.541
* puts C2/C1 at 1.17: both nodes near 3 pF in the 4 MHz range, under half of
* each trimmable MIM's share lost to parasitics. trim6..trim0 scale both nodes.
.subckt biquad_a inp inn yp yn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd vss
xg1 inp inn xp xn vcm vbn vbnc vbp vbpc vdd vss gm_unit
xg2 xp xn yp yn vcm vbn vbnc vbp vbpc vdd vss gm_unit
xg3 yp yn xn xp vcm vbn vbnc vbp vbpc vdd vss gm_unit
xgq yp yn yn yp vcm vbn vbnc vbp vbpc vdd vss gm_unit
xgq2 yp yn yn yp vcm vbn vbnc vbp vbpc vdd vss gm_unit
xbank xp xn yp yn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vdd vss capbank_a
.ends biquad_a
