* lazgmc core: natural frequency of biquad_a alone, from its -90 degree phase point
.include spice/gm_unit.spice
.include benches/trim_code.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
vrange range_drive 0 {fc_mhz > 2 ? vdd : 0}
rrange range_drive range 1k

* mixer model: 500 Ohm per side, common mode copied from vcm
ecm cm 0 vcm 0 1
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500

xbias iref enable vcm vbn vbnc vbp vbpc vbbc vdd 0 bias
* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xdut inp inn yap yan range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd 0 biquad_a

* next stage: a drawn unit for g1 of biquad_b (the same input pair; gm_g1 is not drawn),
* its outputs joined where biquad_b's x node would hold them
xload yap yan xbl xbl vcm vbn vbnc vbp vbpc vdd 0 gm_unit

vnominal nominal 0 {fc_mhz * 1e6}

.control
set num_threads=1
op
let vcm_v = v(vcm)
let ya_cm_v = (v(yap) + v(yan)) / 2
let ya_offset_mv = 1000 * (v(yap) - v(yan))
print vcm_v ya_cm_v ya_offset_mv
let fnom = v(nominal)
set fnom = "$&fnom"

ac dec 100 1k 100meg
let response = v(yap, yan) / v(sp, sn)
let phase_deg = 180 / pi * cph(response)
let gain = db(response)
meas ac gain_db find gain at=1k
meas ac f0_hz when phase_deg=-90 cross=1
meas ac peak_db find gain at=f0_hz
* a second-order low-pass at its -90 degree point has |H| = Q x its DC gain
let q = 10^((peak_db - gain_db) / 20)
let f0_ratio = f0_hz / $fnom
print gain_db f0_ratio q
.endc
.end
