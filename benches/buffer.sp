* lazgmc buffer: loop gain of both followers, differential and common mode
* The filter drives the buffer as in lazgmc, with the feedback inputs broken from
* the outputs by Tian probes. The 1 pF differential load is the next stage.
.include spice/gm_unit.spice
.include spice/biquad_b.spice
.include benches/trim_code.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
vrange range_drive 0 {fc_mhz > 2 ? vdd : 0}
rrange range_drive range 1k

* mixer model, silent until the closed-loop run
ecm cm 0 vcm 0 1
vsp sp cm dc 0 ac 0
vsn sn cm dc 0 ac 0
rsp sp inp 500
rsn sn inn 500

xbias iref enable vcm vbn vbnc vbp vbpc vbbc vdd 0 bias
* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xa inp inn yap yan range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd 0 biquad_a
xb yap yan ybp ybn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd 0 biquad_b
xbuf ybp ybn fbp fbn outp outn vbn vbbc enable vdd 0 buffer
xcload outp outn cap_cmim w=25.77u l=25.77u m=1

vinj_p fbp outp dc 0 ac 1
vinj_n fbn outn dc 0 ac 1
iinj_p 0 fbp dc 0 ac 0
iinj_n 0 fbn dc 0 ac 0

* KLU cannot factor the loop-break nodes, which touch only gates and a 0 V source,
* and ngspice then falls back to a transient op at ss_cold, so this bench solves
* with the sparse solver
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcm_v = v(vcm)
let out_cm_v = (v(outp) + v(outn)) / 2
print vcm_v out_cm_v

* common mode: both probes in phase
ac dec 40 1k 5g
let vx = (v(fbp) + v(fbn)) / 2
let ix = (i(vinj_p) + i(vinj_n)) / 2
alter vinj_p acmag=0
alter vinj_n acmag=0
alter iinj_p acmag=1
alter iinj_n acmag=1
ac dec 40 1k 5g
let vx = (v(fbp) + v(fbn)) / 2
let ix = (i(vinj_p) + i(vinj_n)) / 2
wrdata loop_cm.dat ac1.vx ac1.ix ac2.vx ac2.ix

* differential mode: the n probes in antiphase
alter vinj_p acmag=1
alter vinj_n acmag=1
alter vinj_n acphase=180
alter iinj_p acmag=0
alter iinj_n acmag=0
alter iinj_n acphase=180
ac dec 40 1k 5g
let vx = (v(fbp) - v(fbn)) / 2
let ix = (i(vinj_p) - i(vinj_n)) / 2
alter vinj_p acmag=0
alter vinj_n acmag=0
alter iinj_p acmag=1
alter iinj_n acmag=1
ac dec 40 1k 5g
let vx = (v(fbp) - v(fbn)) / 2
let ix = (i(vinj_p) - i(vinj_n)) / 2
wrdata loop_dm.dat ac3.vx ac3.ix ac4.vx ac4.ix

* closed-loop response of the followers, from the filter output
alter iinj_p acmag=0
alter iinj_n acmag=0
alter vsp acmag=0.5
alter vsn acmag=0.5
alter vsn acphase=180
ac dec 40 100k 1g
let follower = vdb(outp, outn) - vdb(ybp, ybn)
meas ac follower_low find follower at=100k
let follower_corner = follower_low - 3
meas ac closed_bw_hz when follower=follower_corner fall=1
print closed_bw_hz

.endc
.end
