* lazgmc ac: cutoff, rejection at 8 fc, DC gain, section f0 and Q, Butterworth deviation, PSRR and CMRR,
* then the other range's cutoff, and cutoff, f0 and Q at trim codes 0 and 127
.include spice/gm_unit.spice
.include spice/biquad_b.spice
.include spice/lazgmc.spice
.include benches/trim_code.spice

* supply, reference, pins through 1 kOhm
vdd vdd 0 dc {vdd} ac 0
iref vdd iref 10u
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
vrange range_drive 0 {fc_mhz > 2 ? vdd : 0}
rrange range_drive range 1k

* mixer model: 500 Ohm per side, common mode copied from vcm
ecm cm 0 vcm 0 1
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500

* trim pins at the default code, the untuned filter
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xdut inp inn outp outn vcm range trim6 trim5 trim4 trim3 trim2 trim1 trim0 enable iref vdd 0 lazgmc

* next stage: 1 pF differential
xcload outp outn cap_cmim w=25.77u l=25.77u m=1

* nominal cutoff as a node, for the control block
vnominal nominal 0 {fc_mhz * 1e6}
* the other range's drive level and nominal cutoff
vother level_other 0 {fc_mhz > 2 ? 0 : vdd}
vnomother nominal_other 0 {fc_mhz > 2 ? 1e6 : 4e6}
vis4 is4 0 {fc_mhz > 2 ? 1 : 0}

.control
set num_threads=1
op
let vcm_v = v(vcm)
let out_cm_v = (v(outp) + v(outn)) / 2
print vcm_v out_cm_v
let fnom = v(nominal)
let other_level = v(level_other)
let other_nominal = v(nominal_other)
let in4 = v(is4)
set other = "$&other_level"
set fnom_other = "$&other_nominal"
set in4 = "$&in4"
let f8 = 8 * fnom
let f10 = fnom / 10
set fnom = "$&fnom"
set f8 = "$&f8"
set f10 = "$&f10"

ac dec 50 100 200meg
let response = vdb(outp, outn)
set wr_singlescale
wrdata response.dat response
meas ac gain_db find response at=100
let corner_level = gain_db - 3
meas ac f3db when response=corner_level fall=1
meas ac stop_db find response at=$f8
let fc_ratio = f3db / $fnom
let rejection_db = gain_db - stop_db
print fc_ratio rejection_db gain_db

* group delay, -d(phase)/d(omega), at fc/10 and its largest value from there to fc
let delay_us = -deriv(cph(v(outp) - v(outn))) / (2 * pi) * 1e6
meas ac group_delay_us find delay_us at=$f10
meas ac group_delay_peak_us max delay_us from=$f10 to=$fnom

* each section's f0 at its -90 degree point, where a second-order low-pass has |H| = Q |H(0)|
let section_a = v(xdut.yap, xdut.yan) / v(sp, sn)
let section_b = v(xdut.ybp, xdut.ybn) / v(xdut.yap, xdut.yan)
let phase_a_deg = 180 / pi * cph(section_a)
let phase_b_deg = 180 / pi * cph(section_b)
let gain_a = db(section_a)
let gain_b = db(section_b)
meas ac a_dc_db find gain_a at=100
meas ac b_dc_db find gain_b at=100
meas ac f0_a_hz when phase_a_deg=-90 cross=1
meas ac f0_b_hz when phase_b_deg=-90 cross=1
set f0a = "$&f0_a_hz"
set f0b = "$&f0_b_hz"
meas ac a_f0_db find gain_a at=$f0a
meas ac b_f0_db find gain_b at=$f0b
let f0_a_ratio = f0_a_hz / $fnom
let f0_b_ratio = f0_b_hz / $fnom
let q_a = 10^((a_f0_db - a_dc_db) / 20)
let q_b = 10^((b_f0_db - b_dc_db) / 20)
print f0_a_ratio q_a f0_b_ratio q_b
set fc_main = "$&fc_ratio"
set qa_main = "$&q_a"
set qb_main = "$&q_b"

* deviation from a fourth-order Butterworth at the response's own cutoff
let f3 = f3db
set f3 = "$&f3"
let f3x2 = 2 * f3db
set f3x2 = "$&f3x2"
let f3half = f3db / 2
set f3half = "$&f3half"
let ideal_db = -10 * log10(1 + (real(frequency) / f3db)^8)
let deviation = response - gain_db - ideal_db
let deviation_size = abs(deviation)
meas ac bw_dev_db max deviation_size from=100 to=$f3
meas ac bw_dev_half_db find deviation at=$f3half
meas ac bw_dev_2fc_db find deviation at=$f3x2

* differential gain at 100 kHz and at the nominal cutoff, for the rejection ratios
meas ac dm_100k_db find response at=100k
meas ac dm_fc_db find response at=$fnom
set dm_100k = "$&dm_100k_db"
set dm_fc = "$&dm_fc_db"

* supply: 1 V on vdd, inputs quiet
alter vsp acmag=0
alter vsn acmag=0
alter vdd acmag=1
ac dec 50 100 200meg
let supply_db = vdb(outp, outn)
meas ac supply_100k_db find supply_db at=100k
meas ac supply_fc_db find supply_db at=$fnom
let psrr_100k_db = $dm_100k - supply_100k_db
let psrr_fc_db = $dm_fc - supply_fc_db
print psrr_100k_db psrr_fc_db

* input common mode: 1 V on both sources
alter vdd acmag=0
alter vsp acmag=1
alter vsn acmag=1
ac dec 50 100 200meg
let common_db = vdb(outp, outn)
meas ac common_100k_db find common_db at=100k
meas ac common_fc_db find common_db at=$fnom
let cmrr_100k_db = $dm_100k - common_100k_db
let cmrr_fc_db = $dm_fc - common_fc_db
print cmrr_100k_db cmrr_fc_db

* the other range at the default code, for fc(1 MHz) / fc(4 MHz)
alter vsp acmag=0.5
alter vsn acmag=-0.5
alter vrange dc=$other
ac dec 50 100 200meg
let other_response = vdb(outp, outn)
meas ac other_dc_db find other_response at=100
let other_corner = other_dc_db - 3
meas ac other_f3db when other_response=other_corner fall=1
let other_ratio = other_f3db / $fnom_other
let range_ratio = $in4 * $fc_main / other_ratio + (1 - $in4) * other_ratio / $fc_main
print range_ratio

* trim codes 0 and 127: the node capacitances go to 0.70 and 1.35 of their design
* value, against 1.002 at the default code 59
foreach code 0 127
  alterparam trim_code code = $code
  reset
  ac dec 50 100 200meg
  let code_response = vdb(outp, outn)
  meas ac code_dc_db find code_response at=100
  let code_corner = code_dc_db - 3
  meas ac code_f3db when code_response=code_corner fall=1
  let code_a = v(xdut.yap, xdut.yan) / v(sp, sn)
  let code_b = v(xdut.ybp, xdut.ybn) / v(xdut.yap, xdut.yan)
  let code_phase_a = 180 / pi * cph(code_a)
  let code_phase_b = 180 / pi * cph(code_b)
  let code_gain_a = db(code_a)
  let code_gain_b = db(code_b)
  meas ac code_a_dc find code_gain_a at=100
  meas ac code_b_dc find code_gain_b at=100
  meas ac code_f0_a when code_phase_a=-90 cross=1
  meas ac code_f0_b when code_phase_b=-90 cross=1
  set f0a = "$&code_f0_a"
  set f0b = "$&code_f0_b"
  meas ac code_a_peak find code_gain_a at=$f0a
  meas ac code_b_peak find code_gain_b at=$f0b
  let code_ideal = -10 * log10(1 + (real(frequency) / code_f3db)^8)
  let code_deviation = abs(code_response - code_dc_db - code_ideal)
  set f3c = "$&code_f3db"
  meas ac code_bw_dev max code_deviation from=100 to=$f3c
  let bw_dev_code{$code}_db = code_bw_dev
  let fc_ratio_code{$code} = code_f3db / $fnom
  let f0_a_ratio_code{$code} = code_f0_a / $fnom
  let f0_b_ratio_code{$code} = code_f0_b / $fnom
  let q_a_code{$code} = 10^((code_a_peak - code_a_dc) / 20)
  let q_b_code{$code} = 10^((code_b_peak - code_b_dc) / 20)
  let c_code = (0.70 + $code * 0.65 / 127) / (0.70 + 59 * 0.65 / 127)
  let fc_track_code{$code}_pct = 100 * (fc_ratio_code{$code} / $fc_main * c_code - 1)
  let q_a_hold_code{$code}_pct = 100 * (q_a_code{$code} / $qa_main - 1)
  let q_b_hold_code{$code}_pct = 100 * (q_b_code{$code} / $qb_main - 1)
  print fc_ratio_code{$code} f0_a_ratio_code{$code} q_a_code{$code} f0_b_ratio_code{$code} q_b_code{$code}
  print fc_track_code{$code}_pct q_a_hold_code{$code}_pct q_b_hold_code{$code}_pct bw_dev_code{$code}_db
end
.endc
.end
