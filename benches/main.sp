* lazgmc main: power-up, enable, then an in-band tone and a blocker at 8 fc
.include spice/gm_unit.spice
.include spice/biquad_b.spice
.include spice/lazgmc.spice

.param ftone={fc_mhz * 1e6 / 5}
.param fblocker={fc_mhz * 8e6}
.param tenable=3u
.param tquiet=6u

* supply ramp, then enable with a 10 ns edge through 1 kOhm
vdd vdd 0 pwl(0 0 2u {vdd})
iref vdd iref pwl(0 0 2u 10u)
venable enable_drive 0 pwl(0 0 {tenable} 0 {tenable + 10n} {vdd})
renable enable_drive enable 1k
vrange range_drive 0 {fc_mhz > 2 ? vdd : 0}
rrange range_drive range 1k

* mixer model: tone and blocker, 200 mVpp differential each
ecm cm 0 vcm 0 1
vtone_p tp cm sin(0 50m {ftone})
vblocker_p sp tp sin(0 50m {fblocker})
vtone_n tn cm sin(0 -50m {ftone})
vblocker_n sn tn sin(0 -50m {fblocker})
rsp sp inp 500
rsn sn inn 500

xdut inp inn outp outn vcm range enable iref vdd 0 lazgmc
xcload outp outn cap_cmim w=25.77u l=25.77u m=1
vtone tone 0 {ftone}
vblocker blocker 0 {fblocker}
vtimes times 0 {tenable}
vquiet quiet 0 {tquiet}

.control
set num_threads=1
set nfreqs=41
option method=gear reltol=1e-4
op
let ftone = v(tone)
let period = 1 / ftone
let tenable = v(times)
let start = tenable + v(quiet)
let tstop = start + 2 * period
let tstep = 1 / v(blocker) / 40
let idle_from = tenable - 0.5e-6
let quiet_us = 1e6 * v(quiet)
set quiet_us = "$&quiet_us"
set ftone = "$&ftone"
set tstop = "$&tstop"
set start = "$&start"
set tstep = "$&tstep"
set tenable = "$&tenable"
set idle_from = "$&idle_from"
save vdd outp outn sp sn vcm vdd#branch
tran $tstep $tstop 0 $tstep uic
let vsource = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let supply_power = -v(vdd) * i(vdd)
let supply_current = -i(vdd)

* power and common mode are averaged over the last two tone periods, which start
* a fixed tquiet after enable; settle_us must stay below tquiet for that to hold
meas tran power_w avg supply_power from=$start to=$tstop
meas tran vcm_v avg v(vcm) from=$start to=$tstop
let out_cm = (v(outp) + v(outn)) / 2
meas tran out_cm_v avg out_cm from=$start to=$tstop
let power_mw = 1000 * power_w
print power_mw vcm_v out_cm_v

* disabled supply current, after the supply ramp and before enable
meas tran idle_a avg supply_current from=$idle_from to=$tenable
let idle_ua = 1e6 * idle_a

* last time the output common mode is 10 mV or more from its settled value
let cm_error = abs(out_cm - out_cm_v)
meas tran settle_s when cm_error=0.01 cross=last from=$tenable to=$tstop
let settle_us = 1e6 * (settle_s - $tenable)
let quiet_us = $quiet_us
print idle_ua settle_us quiet_us
fourier $ftone vsource > fourier_source.txt
fourier $ftone vout > fourier_output.txt
.endc
.end
