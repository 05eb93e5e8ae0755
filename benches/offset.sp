* lazgmc offset: input-referred offset of one mismatch sample
.include spice/gm_unit.spice
.include spice/biquad_b.spice
.include spice/lazgmc.spice
.include benches/trim_code.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
vrange range_drive 0 {fc_mhz > 2 ? vdd : 0}
rrange range_drive range 1k

* mixer model with no signal, so the output holds the offset
ecm cm 0 vcm 0 1
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500

* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xdut inp inn outp outn vcm range trim6 trim5 trim4 trim3 trim2 trim1 trim0 enable iref vdd 0 lazgmc
xcload outp outn cap_cmim w=25.77u l=25.77u m=1

.control
set num_threads=1
op
let vcm_v = v(vcm)
let out_cm_v = (v(outp) + v(outn)) / 2
let out_offset = v(outp) - v(outn)
set out_offset = "$&out_offset"
print vcm_v out_cm_v out_offset

* the DC gain refers the output offset to the input
ac lin 1 100 100
let dc_gain = real(v(outp) - v(outn))
let vos_mv = 1000 * $out_offset / dc_gain
print dc_gain vos_mv
.endc
.end
