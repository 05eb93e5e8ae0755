* lazgmc power-down: enable low, every pin, gate line and filter node, supply current
.include spice/gm_unit.spice
.include spice/biquad_b.spice
.include spice/lazgmc.spice

* supply, reference, enable held low, range through 1 kOhm
vdd vdd 0 {vdd}
iref vdd iref 10u
venable enable_drive 0 0
renable enable_drive enable 1k
vrange range_drive 0 {fc_mhz > 2 ? vdd : 0}
rrange range_drive range 1k

* mixer model: 500 Ohm per side, common mode copied from vcm
ecm cm 0 vcm 0 1
rsp cm inp 500
rsn cm inn 500

xdut inp inn outp outn vcm range enable iref vdd 0 lazgmc
xcload outp outn cap_cmim w=25.77u l=25.77u m=1

.control
set num_threads=1
op

* pins and gate lines, in mV
let inp_mv = 1000 * v(inp)
let inn_mv = 1000 * v(inn)
let outp_mv = 1000 * v(outp)
let outn_mv = 1000 * v(outn)
let vcm_mv = 1000 * v(vcm)
let vbn_mv = 1000 * v(xdut.vbn)
let vbnc_mv = 1000 * v(xdut.vbnc)
let vbbc_mv = 1000 * v(xdut.vbbc)
let vbp_off_mv = 1000 * (v(vdd) - v(xdut.vbp))
let vbpc_off_mv = 1000 * (v(vdd) - v(xdut.vbpc))
print inp_mv inn_mv outp_mv outn_mv vcm_mv
print vbn_mv vbnc_mv vbbc_mv vbp_off_mv vbpc_off_mv

* filter nodes, held by leakage only
let xap_mv = 1000 * v(xdut.xa.xp)
let xan_mv = 1000 * v(xdut.xa.xn)
let yap_mv = 1000 * v(xdut.yap)
let yan_mv = 1000 * v(xdut.yan)
let xbp_mv = 1000 * v(xdut.xb.xp)
let xbn_mv = 1000 * v(xdut.xb.xn)
let ybp_mv = 1000 * v(xdut.ybp)
let ybn_mv = 1000 * v(xdut.ybn)
print xap_mv xan_mv yap_mv yan_mv xbp_mv xbn_mv ybp_mv ybn_mv

* buffer mirror gates, below vdd
let buffer_mp_off_mv = 1000 * (v(vdd) - v(xdut.xbuf.mp))
let buffer_mn_off_mv = 1000 * (v(vdd) - v(xdut.xbuf.mn))
print buffer_mp_off_mv buffer_mn_off_mv

* supply current with the bench's iref source
let idd_ua = -1e6 * i(vdd)
print idd_ua

* A failed operating point would come back from ngspice's transient fallback without
* a word. A true one stays put, so every node above is followed for 20 us from it.
option noinit
save outp outn vcm xdut.vbn xdut.vbpc xdut.yap xdut.ybp xdut.xa.xp xdut.xb.xp vdd#branch
tran 20n 20u
let drift = abs(v(outp) - v(outp)[0])
let drift = drift + abs(v(outn) - v(outn)[0]) + abs(v(vcm) - v(vcm)[0])
let drift = drift + abs(v(xdut.vbn) - v(xdut.vbn)[0]) + abs(v(xdut.vbpc) - v(xdut.vbpc)[0])
let drift = drift + abs(v(xdut.yap) - v(xdut.yap)[0]) + abs(v(xdut.ybp) - v(xdut.ybp)[0])
let drift = drift + abs(v(xdut.xa.xp) - v(xdut.xa.xp)[0]) + abs(v(xdut.xb.xp) - v(xdut.xb.xp)[0])
let op_drift_uv = 1e6 * maximum(drift)
print op_drift_uv

* leakage alone, with the iref source at 0 A as the receiver leaves it
alter iref dc=0
op
let idd_off_ua = -1e6 * i(vdd)
let outp_off_mv = 1000 * v(outp)
let outn_off_mv = 1000 * v(outn)
let vcm_off_mv = 1000 * v(vcm)
print idd_off_ua outp_off_mv outn_off_mv vcm_off_mv
.endc
.end
