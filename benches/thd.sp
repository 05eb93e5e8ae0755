* lazgmc thd: tone at fc/5, 200 mVpp differential at the output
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

* mixer model with the tone; 114 mV peak differential keeps at least 200 mVpp at the output
.param ftone={fc_mhz * 1e6 / 5}
ecm cm 0 vcm 0 1
vsp sp cm dc 0 sin(0 57m {ftone})
vsn sn cm dc 0 sin(0 -57m {ftone})
rsp sp inp 500
rsn sn inn 500

* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xdut inp inn outp outn vcm range trim6 trim5 trim4 trim3 trim2 trim1 trim0 enable iref vdd 0 lazgmc
xcload outp outn cap_cmim w=25.77u l=25.77u m=1
vtone tone 0 {ftone}

.control
set num_threads=1
option method=gear reltol=1e-4
op
let vcm_v = v(vcm)
let out_cm_v = (v(outp) + v(outn)) / 2
print vcm_v out_cm_v
let ftone = v(tone)
let period = 1 / ftone
let tstop = 3 * period
let tstep = period / 400
let start = tstop - period
set ftone = "$&ftone"
set tstop = "$&tstop"
set tstep = "$&tstep"
set start = "$&start"
save outp outn
tran $tstep $tstop 0 $tstep
let vout = v(outp) - v(outn)
meas tran out_max max vout from=$start to=$tstop
meas tran out_min min vout from=$start to=$tstop
let out_vpp = out_max - out_min
print out_vpp
fourier $ftone vout > fourier.txt
.endc
.end
