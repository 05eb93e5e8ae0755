* lazgmc cmfb: common-mode loop gain of every filter node, built from the leaf cells
* Each node is driven by its two units (g2 and gq of node ya under one cmfb), whose cmfb sense
* inputs are broken from the unit outputs by Tian probes, and loaded by the units and the bank that follow it.
* Inputs that come from other nodes are held at vcm, which is AC ground here. Each
* node is also tied to vcm through 1 MH, which sets its DC level and is open from
* 1 kHz up, so the probes see the loop about the balanced operating point even when
* the loop is wrong in sign and would otherwise latch to a rail.
.include spice/gm_unit.spice
.include benches/trim_code.spice

vdd vdd 0 {vdd}
iref_xa vdd iref_xa 10u
iref_ya vdd iref_ya 10u
iref_xb vdd iref_xb 10u
iref_yb vdd iref_yb 10u
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
vrange range_drive 0 {fc_mhz > 2 ? vdd : 0}
rrange range_drive range 1k

* node ya: g2 from xa (held), gq from ya itself, both under one cmfb; loads g3 of biquad_a and g1 of biquad_b
xbias_ya iref_ya enable vcm_ya vbn_ya vbnc_ya vbp_ya vbpc_ya vbbc_ya vdd 0 bias
ehold_ya hold_ya 0 vcm_ya 0 1
xg2_ya hold_ya hold_ya yap yan fb2_ya vbn_ya vbnc_ya vbp_ya vbpc_ya vdd 0 gm
xgq_ya yap yan yan yap fb2_ya vbn_ya vbnc_ya vbp_ya vbpc_ya vdd 0 gm
xc2_ya sense_yap sense_yan vcm_ya fb2_ya vbn_ya vdd 0 cmfb
lhold_yap yap hold_ya 1meg
lhold_yan yan hold_ya 1meg
vinj_yap sense_yap yap dc 0 ac 1
vinj_yan sense_yan yan dc 0 ac 1
iinj_yap 0 sense_yap dc 0 ac 0
iinj_yan 0 sense_yan dc 0 ac 0
xl3_ya yap yan hold_ya hold_ya vcm_ya vbn_ya vbnc_ya vbp_ya vbpc_ya vdd 0 gm_unit
xl1_ya yap yan hold_ya hold_ya vcm_ya vbn_ya vbnc_ya vbp_ya vbpc_ya vdd 0 gm_unit_g1
* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xbank_ya hold_ya hold_ya yap yan range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn_ya vdd 0 capbank_a

* node xa: g1 from the mixer, g3 from ya (both held); load g2 of biquad_a
xbias_xa iref_xa enable vcm_xa vbn_xa vbnc_xa vbp_xa vbpc_xa vbbc_xa vdd 0 bias
ehold_xa hold_xa 0 vcm_xa 0 1
xg1_xa hold_xa hold_xa xap xan fb1_xa vbn_xa vbnc_xa vbp_xa vbpc_xa vdd 0 gm
xc1_xa sense_xap sense_xan vcm_xa fb1_xa vbn_xa vdd 0 cmfb
xg3_xa hold_xa hold_xa xan xap fb3_xa vbn_xa vbnc_xa vbp_xa vbpc_xa vdd 0 gm
xc3_xa sense_xan sense_xap vcm_xa fb3_xa vbn_xa vdd 0 cmfb
lhold_xap xap hold_xa 1meg
lhold_xan xan hold_xa 1meg
vinj_xap sense_xap xap dc 0 ac 1
vinj_xan sense_xan xan dc 0 ac 1
iinj_xap 0 sense_xap dc 0 ac 0
iinj_xan 0 sense_xan dc 0 ac 0
xl2_xa xap xan hold_xa hold_xa vcm_xa vbn_xa vbnc_xa vbp_xa vbpc_xa vdd 0 gm_unit
xbank_xa xap xan hold_xa hold_xa range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn_xa vdd 0 capbank_a

* node xb: g1 from ya, g3 from yb (both held); load g2 of biquad_b
xbias_xb iref_xb enable vcm_xb vbn_xb vbnc_xb vbp_xb vbpc_xb vbbc_xb vdd 0 bias
ehold_xb hold_xb 0 vcm_xb 0 1
xg1_xb hold_xb hold_xb xbp xbn fb1_xb vbn_xb vbnc_xb vbp_xb vbpc_xb vdd 0 gm_g1
xc1_xb sense_xbp sense_xbn vcm_xb fb1_xb vbn_xb vdd 0 cmfb
xg3_xb hold_xb hold_xb xbn xbp fb3_xb vbn_xb vbnc_xb vbp_xb vbpc_xb vdd 0 gm_b
xc3_xb sense_xbn sense_xbp vcm_xb fb3_xb vbn_xb vdd 0 cmfb
lhold_xbp xbp hold_xb 1meg
lhold_xbn xbn hold_xb 1meg
vinj_xbp sense_xbp xbp dc 0 ac 1
vinj_xbn sense_xbn xbn dc 0 ac 1
iinj_xbp 0 sense_xbp dc 0 ac 0
iinj_xbn 0 sense_xbn dc 0 ac 0
xl2_xb xbp xbn hold_xb hold_xb vcm_xb vbn_xb vbnc_xb vbp_xb vbpc_xb vdd 0 gm_unit_b
xbank_xb xbp xbn hold_xb hold_xb range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn_xb vdd 0 capbank_b

* node yb: g2 from xb (held), gq from yb itself; loads g3 of biquad_b and the buffer
xbias_yb iref_yb enable vcm_yb vbn_yb vbnc_yb vbp_yb vbpc_yb vbbc_yb vdd 0 bias
ehold_yb hold_yb 0 vcm_yb 0 1
xg2_yb hold_yb hold_yb ybp ybn fb2_yb vbn_yb vbnc_yb vbp_yb vbpc_yb vdd 0 gm_b
xc2_yb sense_ybp sense_ybn vcm_yb fb2_yb vbn_yb vdd 0 cmfb
xgq_yb ybp ybn ybn ybp fbq_yb vbn_yb vbnc_yb vbp_yb vbpc_yb vdd 0 gm_b
xcq_yb sense_ybn sense_ybp vcm_yb fbq_yb vbn_yb vdd 0 cmfb
lhold_ybp ybp hold_yb 1meg
lhold_ybn ybn hold_yb 1meg
vinj_ybp sense_ybp ybp dc 0 ac 1
vinj_ybn sense_ybn ybn dc 0 ac 1
iinj_ybp 0 sense_ybp dc 0 ac 0
iinj_ybn 0 sense_ybn dc 0 ac 0
xl3_yb ybp ybn hold_yb hold_yb vcm_yb vbn_yb vbnc_yb vbp_yb vbpc_yb vdd 0 gm_unit_b
xbuf_yb ybp ybn outp outn outp outn vbn_yb vbbc_yb enable vdd 0 buffer
xbank_yb hold_yb hold_yb ybp ybn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn_yb vdd 0 capbank_b
xcload outp outn cap_cmim w=25.77u l=25.77u m=1

* differential test currents for each node's capacitance in both ranges
idm_yap 0 yap dc 0 ac 0
idm_yan 0 yan dc 0 ac 0
idm_xap 0 xap dc 0 ac 0
idm_xan 0 xan dc 0 ac 0
idm_xbp 0 xbp dc 0 ac 0
idm_xbn 0 xbn dc 0 ac 0
idm_ybp 0 ybp dc 0 ac 0
idm_ybn 0 ybn dc 0 ac 0

* KLU fails on the 1 MH hold inductors (every gmin step fails and ngspice falls back
* to a transient op), so this bench solves with the sparse solver
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcm_v = v(vcm_ya)
let ya_cm_v = (v(yap) + v(yan)) / 2
let xa_cm_v = (v(xap) + v(xan)) / 2
let xb_cm_v = (v(xbp) + v(xbn)) / 2
let yb_cm_v = (v(ybp) + v(ybn)) / 2
print vcm_v ya_cm_v xa_cm_v xb_cm_v yb_cm_v
* what the inductors carry is the common-mode current the feedback leaves unbalanced
let hold_ya_ua = 1e6 * (i(lhold_yap) + i(lhold_yan))
let hold_xa_ua = 1e6 * (i(lhold_xap) + i(lhold_xan))
let hold_xb_ua = 1e6 * (i(lhold_xbp) + i(lhold_xbn))
let hold_yb_ua = 1e6 * (i(lhold_ybp) + i(lhold_ybn))
print hold_ya_ua hold_xa_ua hold_xb_ua hold_yb_ua
let supply = v(vdd)
set supply = "$&supply"

* voltage injection, every probe in common mode
ac dec 40 1k 2g
let vx_ya = (v(sense_yap) + v(sense_yan)) / 2
let ix_ya = (i(vinj_yap) + i(vinj_yan)) / 2
let vx_xa = (v(sense_xap) + v(sense_xan)) / 2
let ix_xa = (i(vinj_xap) + i(vinj_xan)) / 2
let vx_xb = (v(sense_xbp) + v(sense_xbn)) / 2
let ix_xb = (i(vinj_xbp) + i(vinj_xbn)) / 2
let vx_yb = (v(sense_ybp) + v(sense_ybn)) / 2
let ix_yb = (i(vinj_ybp) + i(vinj_ybn)) / 2

* current injection
alter vinj_yap acmag=0
alter vinj_yan acmag=0
alter vinj_xap acmag=0
alter vinj_xan acmag=0
alter vinj_xbp acmag=0
alter vinj_xbn acmag=0
alter vinj_ybp acmag=0
alter vinj_ybn acmag=0
alter iinj_yap acmag=1
alter iinj_yan acmag=1
alter iinj_xap acmag=1
alter iinj_xan acmag=1
alter iinj_xbp acmag=1
alter iinj_xbn acmag=1
alter iinj_ybp acmag=1
alter iinj_ybn acmag=1
ac dec 40 1k 2g
let vx_ya = (v(sense_yap) + v(sense_yan)) / 2
let ix_ya = (i(vinj_yap) + i(vinj_yan)) / 2
let vx_xa = (v(sense_xap) + v(sense_xan)) / 2
let ix_xa = (i(vinj_xap) + i(vinj_xan)) / 2
let vx_xb = (v(sense_xbp) + v(sense_xbn)) / 2
let ix_xb = (i(vinj_xbp) + i(vinj_xbn)) / 2
let vx_yb = (v(sense_ybp) + v(sense_ybn)) / 2
let ix_yb = (i(vinj_ybp) + i(vinj_ybn)) / 2
wrdata loop_ya.dat ac1.vx_ya ac1.ix_ya ac2.vx_ya ac2.ix_ya
wrdata loop_xa.dat ac1.vx_xa ac1.ix_xa ac2.vx_xa ac2.ix_xa
wrdata loop_xb.dat ac1.vx_xb ac1.ix_xb ac2.vx_xb ac2.ix_xb
wrdata loop_yb.dat ac1.vx_yb ac1.ix_yb ac2.vx_yb ac2.ix_yb

* node capacitance at 1 MHz, 4 MHz range then 1 MHz range, for the bank ratio
alter iinj_yap acmag=0
alter iinj_yan acmag=0
alter iinj_xap acmag=0
alter iinj_xan acmag=0
alter iinj_xbp acmag=0
alter iinj_xbn acmag=0
alter iinj_ybp acmag=0
alter iinj_ybn acmag=0
alter idm_yap acmag=1
alter idm_yan acmag=1
alter idm_yan acphase=180
alter idm_xap acmag=1
alter idm_xan acmag=1
alter idm_xan acphase=180
alter idm_xbp acmag=1
alter idm_xbn acmag=1
alter idm_xbn acphase=180
alter idm_ybp acmag=1
alter idm_ybn acmag=1
alter idm_ybn acphase=180
alter vrange dc=$supply
ac lin 1 1meg 1meg
let c4_ya = imag(2 / (v(yap) - v(yan)))
let c4_xa = imag(2 / (v(xap) - v(xan)))
let c4_xb = imag(2 / (v(xbp) - v(xbn)))
let c4_yb = imag(2 / (v(ybp) - v(ybn)))
set c4_ya = "$&c4_ya"
set c4_xa = "$&c4_xa"
set c4_xb = "$&c4_xb"
set c4_yb = "$&c4_yb"
alter vrange dc=0
ac lin 1 1meg 1meg
let bank_ratio_ya = imag(2 / (v(yap) - v(yan))) / $c4_ya
let bank_ratio_xa = imag(2 / (v(xap) - v(xan))) / $c4_xa
let bank_ratio_xb = imag(2 / (v(xbp) - v(xbn))) / $c4_xb
let bank_ratio_yb = imag(2 / (v(ybp) - v(ybn))) / $c4_yb
let node_ya_pf = $c4_ya / (2 * pi * 1e6) * 1e12
let node_xa_pf = $c4_xa / (2 * pi * 1e6) * 1e12
let node_xb_pf = $c4_xb / (2 * pi * 1e6) * 1e12
let node_yb_pf = $c4_yb / (2 * pi * 1e6) * 1e12
print bank_ratio_xa bank_ratio_ya bank_ratio_xb bank_ratio_yb node_xa_pf node_ya_pf node_xb_pf node_yb_pf
.endc
.end
