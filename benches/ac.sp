* lazgmc ac: cutoff, rejection at 8 fc and DC gain
.include spice/gm_unit.spice
.include spice/biquad_b.spice
.include spice/lazgmc.spice

* supply, reference, pins through 1 kOhm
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

xdut inp inn outp outn vcm range enable iref vdd 0 lazgmc

* next stage: 1 pF differential
xcload outp outn cap_cmim w=25.77u l=25.77u m=1

* nominal cutoff as a node, for the control block
vnominal nominal 0 {fc_mhz * 1e6}

.control
set num_threads=1
op
let vcm_v = v(vcm)
let out_cm_v = (v(outp) + v(outn)) / 2
print vcm_v out_cm_v
let fnom = v(nominal)
let f8 = 8 * fnom
let f10 = fnom / 10
set fnom = "$&fnom"
set f8 = "$&f8"
set f10 = "$&f10"

ac dec 50 100 200meg
let response = vdb(outp, outn)
set wr_singlescale
wrdata response.dat response
meas ac gain_db find response at=100
let corner_level = gain_db - 3
meas ac f3db when response=corner_level fall=1
meas ac stop_db find response at=$f8
let fc_ratio = f3db / $fnom
let rejection_db = gain_db - stop_db
print fc_ratio rejection_db gain_db

* group delay, -d(phase)/d(omega), at fc/10 and its largest value from there to fc
let delay_us = -deriv(cph(v(outp) - v(outn))) / (2 * pi) * 1e6
meas ac group_delay_us find delay_us at=$f10
meas ac group_delay_peak_us max delay_us from=$f10 to=$fnom
.endc
.end
