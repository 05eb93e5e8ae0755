* lazgmc noise: input-referred noise density for the integration over 1 kHz to 1 MHz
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

* mixer model driven by one source, so .noise refers to it
ecm cm 0 vcm 0 1
vsignal signal 0 dc 0 ac 1
esp sp cm signal 0 0.5
esn sn cm signal 0 -0.5
rsp sp inp 500
rsn sn inn 500

* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xdut inp inn outp outn vcm range trim6 trim5 trim4 trim3 trim2 trim1 trim0 enable iref vdd 0 lazgmc
xcload outp outn cap_cmim w=25.77u l=25.77u m=1

.control
set num_threads=1
* KLU gives wrong .noise results, so this bench goes back to the sparse solver
option sparse
op
let vcm_v = v(vcm)
let out_cm_v = (v(outp) + v(outn)) / 2
print vcm_v out_cm_v
noise v(outp, outn) vsignal dec 20 1k 1meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
