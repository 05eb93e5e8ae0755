* lazgmc main: power-up, enable, then an in-band tone and a blocker at 8 fc
.include spice/gm_unit.spice
.include spice/biquad_b.spice
.include spice/lazgmc.spice
.include benches/trim_code.spice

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

* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xdut inp inn outp outn vcm range trim6 trim5 trim4 trim3 trim2 trim1 trim0 enable iref vdd 0 lazgmc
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
save vdd outp outn sp sn vcm vdd#branch xdut.vbn
save xdut.xa.xp xdut.xa.xn xdut.yap xdut.yan xdut.xb.xp xdut.xb.xn xdut.ybp xdut.ybn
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

* start-up: time after enable until vbn and each node's common mode stay within
* 10 mV of their settled values, and each node's common-mode peak above it
let vbn_line = v(xdut.vbn)
meas tran vbn_final avg vbn_line from=$start to=$tstop
let vbn_error = abs(vbn_line - vbn_final)
meas tran vbn_settle_s when vbn_error=0.01 cross=last from=$tenable to=$tstop
let vbn_settle_us = 1e6 * (vbn_settle_s - $tenable)

let xa_cm = (v(xdut.xa.xp) + v(xdut.xa.xn)) / 2
meas tran xa_final avg xa_cm from=$start to=$tstop
let xa_error = abs(xa_cm - xa_final)
meas tran xa_settle_s when xa_error=0.01 cross=last from=$tenable to=$tstop
meas tran xa_peak max xa_cm from=$tenable to=$tstop
let xa_settle_us = 1e6 * (xa_settle_s - $tenable)
let xa_overshoot_mv = 1000 * (xa_peak - xa_final)

let ya_cm = (v(xdut.yap) + v(xdut.yan)) / 2
meas tran ya_final avg ya_cm from=$start to=$tstop
let ya_error = abs(ya_cm - ya_final)
meas tran ya_settle_s when ya_error=0.01 cross=last from=$tenable to=$tstop
meas tran ya_peak max ya_cm from=$tenable to=$tstop
let ya_settle_us = 1e6 * (ya_settle_s - $tenable)
let ya_overshoot_mv = 1000 * (ya_peak - ya_final)

let xb_cm = (v(xdut.xb.xp) + v(xdut.xb.xn)) / 2
meas tran xb_final avg xb_cm from=$start to=$tstop
let xb_error = abs(xb_cm - xb_final)
meas tran xb_settle_s when xb_error=0.01 cross=last from=$tenable to=$tstop
meas tran xb_peak max xb_cm from=$tenable to=$tstop
let xb_settle_us = 1e6 * (xb_settle_s - $tenable)
let xb_overshoot_mv = 1000 * (xb_peak - xb_final)

let yb_cm = (v(xdut.ybp) + v(xdut.ybn)) / 2
meas tran yb_final avg yb_cm from=$start to=$tstop
let yb_error = abs(yb_cm - yb_final)
meas tran yb_settle_s when yb_error=0.01 cross=last from=$tenable to=$tstop
meas tran yb_peak max yb_cm from=$tenable to=$tstop
let yb_settle_us = 1e6 * (yb_settle_s - $tenable)
let yb_overshoot_mv = 1000 * (yb_peak - yb_final)

compose overshoots values $&xa_overshoot_mv $&ya_overshoot_mv $&xb_overshoot_mv $&yb_overshoot_mv
let cm_overshoot_mv = maximum(overshoots)
print vbn_settle_us xa_settle_us ya_settle_us xb_settle_us yb_settle_us
print xa_overshoot_mv ya_overshoot_mv xb_overshoot_mv yb_overshoot_mv cm_overshoot_mv
fourier $ftone vsource > fourier_source.txt
fourier $ftone vout > fourier_output.txt
.endc
.end
