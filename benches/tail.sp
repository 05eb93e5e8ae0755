* lazgmc bias: one tail half's current from vbn, over iref
vdd vdd 0 {vdd}
iref vdd iref 10u
venable enable 0 {vdd}

xbias iref enable vcm vbn vbnc vbp vbpc vbbc vdd 0 bias

* copy of one tail half of gm (Mt, 9 fingers) at the tail's own VDS
vtail tail 0 0.2
xmt tail vbn 0 0 sg13_lv_nmos w=46.776u l=5u ng=9 m=1

.control
set num_threads=1
op
let tail_ua = -i(vtail) * 1e6
let ratio = tail_ua / 10
let vbn_v = v(vbn)
let vcm_v = v(vcm)
print tail_ua ratio vbn_v vcm_v
.endc
.end
