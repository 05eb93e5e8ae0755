* lazgmc headroom: the whole filter at its operating point, 4 MHz range, no signal
vdd vdd 0 {vdd}
iref vdd iref 10u
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
vrange range_drive 0 {vdd}
rrange range_drive range 1k

* mixer model with no signal
ecm cm 0 vcm 0 1
rsp cm inp 500
rsn cm inn 500

* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xdut inp inn outp outn vcm range trim6 trim5 trim4 trim3 trim2 trim1 trim0 enable iref vdd 0 lazgmc
xcload outp outn cap_cmim w=25.77u l=25.77u m=1

.control
set num_threads=1
op
let vcm_v = v(vcm)
let xa_cm_mv = 1000 * ((v(xdut.xa.xp) + v(xdut.xa.xn)) / 2 - v(vcm))
let ya_cm_mv = 1000 * ((v(xdut.yap) + v(xdut.yan)) / 2 - v(vcm))
let xb_cm_mv = 1000 * ((v(xdut.xb.xp) + v(xdut.xb.xn)) / 2 - v(vcm))
let yb_cm_mv = 1000 * ((v(xdut.ybp) + v(xdut.ybn)) / 2 - v(vcm))
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo vcm_v = $&vcm_v > nodes.txt
echo xa_cm_mv = $&xa_cm_mv >> nodes.txt
echo ya_cm_mv = $&ya_cm_mv >> nodes.txt
echo xb_cm_mv = $&xb_cm_mv >> nodes.txt
echo yb_cm_mv = $&yb_cm_mv >> nodes.txt
echo out_cm_mv = $&out_cm_mv >> nodes.txt
* device probes
.endc
.end
