* lazgmc power-down: enable low, every pin, gate line and filter node, supply current
.include spice/gm_unit.spice
.include spice/biquad_b.spice
.include spice/lazgmc.spice
.include benches/trim_code.spice

.param toff=10u
.param fc_mhz=4

* supply ramp with enable held low; the iref source is switched off at toff
vdd vdd 0 pwl(0 0 2u {vdd})
iref vdd iref pwl(0 0 2u 10u {toff} 10u {toff + 10n} 0)
venable enable_drive 0 0
renable enable_drive enable 1k
vrange range_drive 0 {fc_mhz > 2 ? vdd : 0}
rrange range_drive range 1k

* mixer model: 500 Ohm per side, common mode copied from vcm
ecm cm 0 vcm 0 1
rsp cm inp 500
rsn cm inn 500

* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xdut inp inn outp outn vcm range trim6 trim5 trim4 trim3 trim2 trim1 trim0 enable iref vdd 0 lazgmc
xcload outp outn cap_cmim w=25.77u l=25.77u m=1
vtimes times 0 {toff}

* An operating point with everything off fails at ss_cold, and ngspice then hands back
* a transient state without a word. Levels and currents are therefore read from the
* last 2 us before the iref source is switched off and before the end, each with its largest slew as proof of rest.
.control
set num_threads=1
option method=gear
save vdd vdd#branch inp inn outp outn vcm times xdut.vbn xdut.vbnc xdut.vbbc xdut.vbp xdut.vbpc
save xdut.xbuf.mp xdut.xbuf.mn
save xdut.xa.xp xdut.xa.xn xdut.yap xdut.yan xdut.xb.xp xdut.xb.xn xdut.ybp xdut.ybn
tran 10n 20u 0 20n uic
let toff = v(times)[0]
let tend = time[length(time) - 1]
let on_from = toff - 2e-6
let on_to = toff - 0.1e-6
let off_from = tend - 2e-6
set on_to = "$&on_to"
set tend = "$&tend"
set on_from = "$&on_from"
set off_from = "$&off_from"

* supply current with the bench's iref source, then without it
let supply_ua = -1e6 * i(vdd)
meas tran idd_ua avg supply_ua from=$on_from to=$on_to
meas tran idd_off_ua avg supply_ua from=$off_from to=$tend
meas tran idd_off_pp_ua pp supply_ua from=$off_from to=$tend

* pins and gate lines in mV, from vss or, for the PMOS gates, from vdd
let vbn_line = 1000 * v(xdut.vbn)
meas tran vbn_iref_mv avg vbn_line from=$on_from to=$on_to
let inp_level = 1000 * v(inp)
let inn_level = 1000 * v(inn)
let outp_level = 1000 * v(outp)
let outn_level = 1000 * v(outn)
let vcm_level = 1000 * v(vcm)
let vbnc_line = 1000 * v(xdut.vbnc)
let vbbc_line = 1000 * v(xdut.vbbc)
let vbp_line = 1000 * (v(vdd) - v(xdut.vbp))
let vbpc_line = 1000 * (v(vdd) - v(xdut.vbpc))
let mp_line = 1000 * (v(vdd) - v(xdut.xbuf.mp))
let mn_line = 1000 * (v(vdd) - v(xdut.xbuf.mn))
meas tran inp_mv avg inp_level from=$off_from to=$tend
meas tran inn_mv avg inn_level from=$off_from to=$tend
meas tran outp_mv avg outp_level from=$off_from to=$tend
meas tran outn_mv avg outn_level from=$off_from to=$tend
meas tran vcm_mv avg vcm_level from=$off_from to=$tend
meas tran vbn_mv avg vbn_line from=$off_from to=$tend
meas tran vbnc_mv avg vbnc_line from=$off_from to=$tend
meas tran vbbc_mv avg vbbc_line from=$off_from to=$tend
meas tran vbp_off_mv avg vbp_line from=$off_from to=$tend
meas tran vbpc_off_mv avg vbpc_line from=$off_from to=$tend
meas tran buffer_mp_off_mv avg mp_line from=$off_from to=$tend
meas tran buffer_mn_off_mv avg mn_line from=$off_from to=$tend

* largest slew of those lines in either window; 1 V/s is 1 uV/us
let driven = abs(deriv(inp_level)) + abs(deriv(inn_level))
let driven = driven + abs(deriv(outp_level)) + abs(deriv(outn_level)) + abs(deriv(vcm_level))
let driven = driven + abs(deriv(vbn_line)) + abs(deriv(vbnc_line)) + abs(deriv(vbbc_line))
let driven = driven + abs(deriv(vbp_line)) + abs(deriv(vbpc_line))
let driven = driven + abs(deriv(mp_line)) + abs(deriv(mn_line))
let driven_slew = driven / 1000
meas tran driven_slew_on max driven_slew from=$on_from to=$on_to
meas tran driven_slew_off max driven_slew from=$off_from to=$tend
compose driven_slews values $&driven_slew_on $&driven_slew_off
let driven_slew_uv_us = maximum(driven_slews)
print driven_slew_uv_us

* filter nodes, held by leakage only
let xap_level = 1000 * v(xdut.xa.xp)
let xan_level = 1000 * v(xdut.xa.xn)
let yap_level = 1000 * v(xdut.yap)
let yan_level = 1000 * v(xdut.yan)
let xbp_level = 1000 * v(xdut.xb.xp)
let xbn_level = 1000 * v(xdut.xb.xn)
let ybp_level = 1000 * v(xdut.ybp)
let ybn_level = 1000 * v(xdut.ybn)
meas tran xap_mv avg xap_level from=$off_from to=$tend
meas tran xan_mv avg xan_level from=$off_from to=$tend
meas tran yap_mv avg yap_level from=$off_from to=$tend
meas tran yan_mv avg yan_level from=$off_from to=$tend
meas tran xbp_mv avg xbp_level from=$off_from to=$tend
meas tran xbn_mv avg xbn_level from=$off_from to=$tend
meas tran ybp_mv avg ybp_level from=$off_from to=$tend
meas tran ybn_mv avg ybn_level from=$off_from to=$tend
let node_mean = (xap_level + xan_level + yap_level + yan_level + xbp_level + xbn_level + ybp_level + ybn_level) / 8
meas tran node_drift_mv pp node_mean from=$off_from to=$tend
.endc
.end
