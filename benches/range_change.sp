* lazgmc range change: power-up in the 4 MHz range, then at tchange to 1 MHz and a dwell
* later back to 4 MHz, with a tone present. make range-change runs it with tchange soon
* after power-up and again after the plate keepers have settled.
.include spice/gm_unit.spice
.include spice/biquad_b.spice
.include spice/lazgmc.spice
.include benches/trim_code.spice

.param ftone=50k
.param tenable=3u
.param tchange=30u
.param dwell=40u
.param tend={tchange + 2 * dwell}

vdd vdd 0 pwl(0 0 2u {vdd})
iref vdd iref pwl(0 0 2u 10u)
venable enable_drive 0 pwl(0 0 {tenable} 0 {tenable + 10n} {vdd})
renable enable_drive enable 1k
* range high is the 4 MHz range; 10 ns edges through 1 kOhm
vrange range_drive 0 pwl(0 {vdd} {tchange} {vdd} {tchange + 10n} 0 {tchange + dwell} 0
+ {tchange + dwell + 10n} {vdd})
rrange range_drive range 1k

* mixer model: an in-band tone of 200 mVpp differential, 500 Ohm per side
ecm cm 0 vcm 0 1
vtone_p sp cm sin(0 50m {ftone})
vtone_n sn cm sin(0 -50m {ftone})
rsp sp inp 500
rsn sn inn 500

* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xdut inp inn outp outn vcm range trim6 trim5 trim4 trim3 trim2 trim1 trim0 enable iref vdd 0 lazgmc
xcload outp outn cap_cmim w=25.77u l=25.77u m=1
vchange changing 0 {tchange}
vdwell dwelling 0 {dwell}
vend ending 0 {tend}

.control
set num_threads=1
option method=gear reltol=1e-4
op
let tend = v(ending)
* at most 20000 steps, and no step over 20 ns for a change soon after power-up
let tmax = tend / 20000
if tmax < 20e-9
  let tmax = 20e-9
end
set tend = "$&tend"
set tmax = "$&tmax"
save vdd outp outn range changing dwelling xdut.xa.xp xdut.xa.xn xdut.yap xdut.yan
+ xdut.xb.xp xdut.xb.xn xdut.ybp xdut.ybn xdut.xb.xbank.pxp xdut.xb.xbank.pyp
tran $tmax $tend 0 $tmax uic
let cm_xa = (v(xdut.xa.xp) + v(xdut.xa.xn)) / 2
let cm_ya = (v(xdut.yap) + v(xdut.yan)) / 2
let cm_xb = (v(xdut.xb.xp) + v(xdut.xb.xn)) / 2
let cm_yb = (v(xdut.ybp) + v(xdut.ybn)) / 2
let cm_out = (v(outp) + v(outn)) / 2
let plate_xb = v(xdut.xb.xbank.pxp)
let plate_yb = v(xdut.xb.xbank.pyp)
let tchange = v(changing)
let dwell = v(dwelling)
set wr_vecnames
set wr_singlescale
wrdata range_change.dat cm_xa cm_ya cm_xb cm_yb cm_out plate_xb plate_yb tchange dwell
.endc
.end
