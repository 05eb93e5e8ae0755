# lazgmc

lazgmc is a fully differential fourth-order Butterworth gm-C low-pass filter for
the I or Q baseband of a narrowband direct-conversion receiver on IHP SG13G2.
A range pin selects a cutoff of 1 MHz or 4 MHz, and the input-referred offset is
held low without offset trim. Every transistor is sized from gm/ID tables that the
project characterizes itself in ngspice over length, VDS, VSB and corner, and
`make size` checks each schematic against those tables.

All blocks are transistors. The first biquad (four `gm` units, three `cmfb`
and capbank_a) and the `bias` are drawn in Magic with the kit's
generators, pass DRC and LVS, and every filter bench simulates their
extraction; biquad_b and the buffer are simulated from their schematics. A timed real-number model of the filter
(model/lazgmc.sv, for Icarus) takes its parameters from block simulations at
the corner being judged, and its cutoff lies within 2.6% of the transistors' at
every corner. The [datasheet](doc/datasheet.rst) gives every figure with the run that
made it.

![biquad_a, drawn: capbank_a with its trims below, the four gm units above it and the three cmfb on top](doc/biquad_a_layout.png)

![bias, drawn: its mirror rows with dummies at both ends, the enable clamps, the vcm replica, the rppd strips and Cvcm](doc/bias_layout.png)

The pictures are typed out by `make layout-png` (doc/layout_png.py, KLayout's
Python module, the kit's layer colours).

## Block diagram

```
             mixer model (500 Ohm per side, common mode from vcm)
                    |
   inp/inn -->[ biquad_a  Q = 0.541 ]--ya-->[ biquad_b  Q = 1.307 ]--yb-->[ buffer ]--> outp/outn
                  |  capbank_a                 |  capbank_b                          (1 pF differential)
   range -------->+----------------------------+
   trim[6:0] ---->+----------------------------+   (every node capacitance x (0.70 + code 0.65/127))
   iref, enable -->[ bias ]--> vbn, vbnc, vbp, vbpc, vbbc gate lines, vcm (pin)
```

Each biquad holds `gm_unit`s (a `gm` transconductor with its own `cmfb`)
around the two nodes x and y of its capacitor bank: g1 from the input to x, g2
from x to y, g3 back from y to x inverted, and gq damping y. With all units at
Gm, w0 = Gm/sqrt(C1 C2) and Q = sqrt(C2/C1). In biquad A, g2 and gq share one
`cmfb` on the small node y, which keeps that node's parasitic part inside what
the trim leaves fixed. The `gm` cell is a split-tail NMOS
pair with an rppd resistor between the sources, bridged by a small MIM Cc whose
phase lead offsets the unit's excess phase, NMOS and PMOS cascodes, and
PMOS loads of which 40% follow the `cmfb` amplifier. Every transistor row is
drawn with a dummy at both ends. Biquad A's units are `gm` itself, with a Cc of
26 fF; biquad B's are `gm_b`, the same cell with a Cc of 0.14 pF for its higher
Q, and its g1 is `gm_g1`, which also has a shorter Rs, so that its Gm covers
the DC loss of both biquads' x nodes and centres the passband gain (g1 sets the
gain, not the poles). `gm_b` and `gm_g1` are typed out from gm's netlist by
`tclsh cells/gm_variant.tcl`. The banks switch unit MIM
capacitors to vss with NMOS switches, so each node's capacitance grows by four
in the 1 MHz range.

Every node capacitance of both banks, parasitics included, follows the 7-bit
code on trim6 to trim0 as C(code) = C (0.70 + code x 0.65/127), in steps of
0.51%, in both ranges. Each node's 4 MHz part and 1 MHz part carry
binary-weighted MIM trims whose switches the bank drives through its own input
gates, and the 1 MHz part's trims reach vss only in the 1 MHz range. The default
code 59 gives 1.002 of the design value: it is the untuned filter, at which every
row below is judged. The sheets of both banks are typed out by
`tclsh cells/capbank.tcl` from each node's design values.

| pin | direction | function |
|---|---|---|
| `inp`, `inn` | in | differential input, common mode from `vcm` |
| `outp`, `outn` | out | differential output into the next stage's 1 pF |
| `vcm` | out | common-mode reference for the mixer (gate load only), decoupled on chip |
| `range` | in | 0 selects 1 MHz, 1 selects 4 MHz |
| `trim6` to `trim0` | in | trim code, trim6 the MSB; every node capacitance scales by 0.70 + code x 0.65/127; the default code 59 (0111011) is the untuned filter |
| `enable` | in | 1 turns the filter on; 0 puts outp, outn and vcm at vss and every gate line at its off rail |
| `iref` | in | 10 uA reference, drawn from vdd |
| `vdd`, `vss` | supply | 1.08 V to 1.32 V |

## Results

Every locked row at every corner that was run, as "1 MHz range / 4 MHz range",
and the project's own rows on the enable-low state, the headroom and the trim. Every
filter bench simulates biquad_a and the bias from their extractions (Magic,
capacitance only) and biquad_b and the buffer from their schematics, so each
figure is marked "extracted core"; signoff itself labels the filter's rows "on
the schematic", because biquad_b and the buffer are not drawn. The cmfb bench
builds its nodes from the schematics of gm, cmfb and capbank_a, so its row is
marked "schematic", and the headroom bench takes the whole filter's operating
point from the schematics.

Run: `bash .ci/run` on commit 154b778 in a fresh clone with an empty HOME, 2026-12-26 (20 minutes wall), build/signoff/lazgmc/spec/values.csv of that run, typed out by `tclsh doc/results_table.tcl`. That run ended in `SIGNOFF PASS` for bias and for biquad_a, whose cutoff row is met on the layout at the five corners (0.777 to 1.252 of nominal, bias extracted too), and in `SIGNOFF OPEN` for lazgmc, whose two failing rows, `headroom` and `trim_fc_code0`, are the project's own and stand in signoff/pending. Every row is judged at the default trim code 59.

| row | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| cutoff (extracted core) | x nominal | 0.9688 / 0.9614 | 0.9074 / 0.9069 | 0.7678 / 0.77 | 1.258 / 1.229 | 1.043 / 1.011 |
| rejection (extracted core) | dB | 73.18 / 73.37 | 75.32 / 73.9 | 81.06 / 81.05 | 64.3 / 64.9 | 70.19 / 72.18 |
| dc_gain (extracted core) | dB | -0.1369 / -0.1371 | -0.09066 / -0.09071 | -0.2771 / -0.2773 | -0.05636 / -0.0564 | -0.2277 / -0.2277 |
| offset (extracted core) | mV | 3.032 / 3.032 | 3.301 / 3.301 | 3.074 / 3.074 | 3.036 / 3.036 | 2.902 / 2.902 |
| thd (extracted core) | dBc | -51.96 / -49.89 | -55.61 / -54.87 | -47.75 / -46.24 | -53.14 / -50.98 | -43.16 / -41.66 |
| cmfb_pm (schematic) | deg | 67.91 / 61.79 | 71.94 / 58.75 | 69.43 / 63.79 | 66.45 / 60.58 | 64.19 / 68 |
| power (extracted core) | mW | 0.7171 / 0.7172 | - / - | - / - | - / - | - / - |
| offset_stretch (extracted core) | mV | 3.032 / 3.032 | - / - | - / - | - / - | - / - |
| noise (extracted core) | uVrms | 179.5 / - | 176 / - | 248.4 / - | 130.9 / - | 178.4 / - |
| function_tt (extracted core) | dB | -0.1733 / -0.1819 | - / - | - / - | - / - | - / - |
| function_rejection_tt (extracted core) | dB | 73.65 / 73.94 | - / - | - / - | - / - | - / - |
| function (extracted core) | dB | -0.1733 / -0.1819 | -0.1124 / -0.1424 | -0.3446 / -0.3525 | -0.1011 / -0.1097 | -0.3478 / -0.3464 |
| function_rejection (extracted core) | dB | 73.65 / 73.94 | 75.73 / 74.19 | 81.44 / 81.58 | 64.77 / 65.38 | 71.21 / 73.14 |
| buffer_pm_dm (extracted core) | deg | 77.92 / 78.45 | 78.64 / 79.16 | 79.67 / 80.08 | 75.59 / 76.34 | 77.42 / 77.9 |
| buffer_pm_cm (extracted core) | deg | 55.38 / 56.79 | 55.84 / 57.23 | 57.73 / 59 | 52.46 / 54.1 | 55.2 / 56.57 |
| model_cutoff (extracted core) | % | 0.8278 / 1.643 | 0.8867 / 1.352 | 0.8145 / 2.013 | 0.816 / 1.297 | 1.055 / 2.576 |
| headroom (schematic) | mV | -15.91 | 27.75 | -25.05 | 2.484 | -62.34 |
| idd_off (extracted core) | uA | 0.03901 | - | - | - | - |
| off_outp (extracted core) | mV | 0.0004937 | 2.137e-5 | 0.00237 | 0.0001458 | 0.02671 |
| off_outn (extracted core) | mV | 0.0004937 | 2.137e-5 | 0.00237 | 0.0001458 | 0.02671 |
| off_vcm (extracted core) | mV | 2.64e-5 | 5.775e-6 | 0.000153 | 7.092e-5 | 0.00161 |
| trim_fc_code0 (extracted core) | % | -0.579 / 0.1688 | -0.5909 / 0.3132 | -0.4653 / 0.7347 | -0.8444 / -0.5565 | -1.218 / -0.8755 |
| trim_fc_code127 (extracted core) | % | 0.4625 / 0.1863 | 0.3569 / 0.02864 | 0.3575 / -0.05478 | 0.4864 / 0.6047 | 0.853 / 0.9387 |
| trim_q_a_code0 (extracted core) | % | -0.4362 / 0.1675 | -0.8893 / -1.438 | -0.6143 / -0.4021 | -0.2843 / 0.802 | -0.1601 / 1.683 |
| trim_q_a_code127 (extracted core) | % | 0.469 / 0.6123 | 0.7292 / 1.658 | 0.5816 / 1.033 | 0.3525 / 0.1852 | 0.387 / -0.3583 |
| trim_q_b_code0 (extracted core) | % | -0.9394 / 0.1983 | -1.406 / -1.337 | -0.9431 / 0.1869 | -1.098 / 0.2136 | -1.025 / 1.315 |
| trim_q_b_code127 (extracted core) | % | 0.7454 / 0.6154 | 0.7932 / 1.563 | 0.7616 / 0.7732 | 0.6236 / 0.482 | 1.002 / 0.0463 |

The power row, the two `_tt` rows and `idd_off` are judged at typical only,
and the noise row in the 1 MHz range only; `idd_off` (supply current with
enable low and the iref source off, at most 1 uA) and `off_outp`, `off_outn`
and `off_vcm` (each pin within 10 mV of vss with enable low) are rows of the
project's own on the powerdown bench, and `headroom` (the least VDS less Vdsat
of every transistor in the whole filter's operating point, at least 50 mV) on
the headroom bench. The `trim_` rows are the project's own on the ac bench: the
cutoff at codes 0 and 127 must follow 1/C(code) within 1% and each section's Q
must hold within 2% of the default code's. `offset` is the sigma of 30
fixed-seed mismatch samples. `model_cutoff` is the real-number model's cutoff
against the transistors' (extracted core) at the same corner, with the model's
parameters from that corner's block simulations. `offset_stretch` and `noise`
are stretch rows and gate nothing. The noise row is met (248.4 uVrms at ss_hot
against 250 uVrms). The offset stretch row is missed at tt by these 30 samples
(3.03 mV against 3 mV) and by 300 (3.22 mV, `signoff sim signoff/lazgmc.toml offset --corner tt --at fc_mhz=1 --samples 300` on commit fe4e834, extracted core; 3.41 mV on commit c8f161a); the samples are drawn afresh whenever a
device is added anywhere, so a 30-sample sigma moves by about 13% between
commits without any change to matching. Every bench of this run reached its
operating points without ngspice's transient fallback (signoff notes none); the
buffer and cmfb benches run on the sparse solver.

Beside the headroom row the headroom bench prints, at each corner, the least
margin of the buffer's cascodes and of the gm cascodes, and each unit's output
conductance over its Gm (`unit_gout_gm_pct`), which that room sets; the model
bench prints each x node's conductance at 2 MHz and 8 MHz in the 4 MHz range
(schematic for xb, extracted for xa).

| figure (CI run above) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| buffer cascodes, least VDS less Vdsat, mV (schematic) | 26.4 | 27.8 | -7.3 | 50.6 | -46.9 |
| gm cascodes, least VDS less Vdsat, mV (schematic) | -15.9 | 50.6 | -25.1 | 2.5 | -62.3 |
| unit output conductance over Gm, % (schematic) | 0.98 | 0.83 | 1.13 | 0.85 | 1.56 |
| gm_g1's Gm over the unit's (schematic) | 1.033 | 1.036 | 1.032 | 1.035 | 1.030 |
| xa conductance at 2 / 8 MHz, uS (extracted core) | 3.23 / 7.13 | 3.00 / 7.49 | 3.24 / 8.11 | 3.35 / 6.86 | 4.41 / 8.17 |
| xb conductance at 2 / 8 MHz, uS (schematic) | 2.36 / 2.81 | 2.07 / 2.54 | 2.29 / 2.82 | 2.53 / 3.02 | 3.58 / 4.11 |

## Commands

```
make          # netlists, gm/ID tables, the sizing report and the main bench at typical
make check    # the tests, the sizing check, the layout, then the three sign-offs
```

`make check` is the test command that CI runs (`.ci/run`): the tests, the
sizing check, the layout, then `signoff run signoff/bias.toml` (the drawn bias:
DRC, LVS, extraction and its tail-current row), `signoff run
signoff/biquad_a.toml` (the drawn core: DRC, LVS, extraction and its cutoff
row, with the bias extracted) and `signoff run signoff/lazgmc.toml` (the whole
filter); it fails if any of the three fails. The sign-off tool `signoff` is
required: it is installed on the project's machines and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
In the CI run of the results above the bias's and the core's sign-offs ended
in `SIGNOFF PASS` and the whole filter's in `SIGNOFF OPEN`, which means that
everything that failed in that run is listed in signoff/pending.

The project writes no design-rule script of its own: the kit's KLayout deck
that signoff's drc runs holds the latch-up rule LU.b and the wide-metal spacing
rules, so the drawn core is checked against them there.

Other targets:

| target | action |
|---|---|
| `make gmid L="0.13 0.5 1 2 3 5"` | characterizes sg13_lv_nmos and sg13_lv_pmos at the five corners into build/gmid/ |
| `make lookup DEV=sg13_lv_nmos L=0.5 GMID=12 ID=20u` | prints W, W per finger (NF=), gm/gds, fT, VGS and Vdsat; takes CORNER=, VDS=, VSB= and NF= |
| `make size` | sizes every device of sizing/devices.tcl, fails on a schematic more than 1% off, prints the headroom report |
| `make netlists` | writes build/netlists/CELL.spice and CELL.lvs.spice from the xschem schematics |
| `make layout` | draws gm, cmfb, capbank_a, biquad_a and bias (Magic Tcl scripts in layout/, primitives shared in layout/common.tcl) into build/layout/ |
| `make layout-png` | the pictures of biquad_a and bias in doc/ |
| `make crossings` | each block's shortest benches at the crossings of records/crossings.toml, four corners at a time (JOBS=), summary in build/crossings/ (`tclsh records/crossings.tcl --summary` types it again from the logs) |
| `make range-change` | the range-change transient at ss_cold (records/range_change.toml) |
| `make node-shares` | every filter node's capacitance at trim codes 0, 59 and 127 and its parasitic share, at tt (records/nodes.toml) |
| `make main BENCH=ac` | runs one bench at typical (`signoff sim`) |
| `make model-records` | the long records on the model at tt (THD against amplitude, two tones, the spectrum with the blocker, range and enable events, dynamic range), tables in build/records/model/records.rst |
| `make datasheet` | the datasheet's plots in doc/, from the last `signoff run` and `make model-records` (needs gnuplot, Debian's gnuplot-nox) |
| `make test` | the project's own tests, the model's in Icarus among them, ending in `N passed, N failed` |

The tables are swept at VDS of 0.15, 0.2, 0.25, 0.3, 0.45 and 0.6 V (the two
extra points let each device be looked up near its own VDS) and VSB of 0 and
0.2 V, on a single 5 um finger. Devices are drawn with fingers near 5 um,
because the kit's ID/W moves by about 25% between 4 um and 8 um fingers in weak
inversion.

## Tools

| tool | version used |
|---|---|
| signoff | 1.6c (the project's sign-off, on the machine) |
| Icarus Verilog | 13 (`iverilog -g2012`, `vvp`), for the model |
| gnuplot | from Debian, for `make datasheet` only |
| ngspice | 45, with the kit's OSDI models |
| xschem | 3.4.7 |
| tclsh | 8.6 with tcllib |
| PDK | IHP SG13G2 under `$PDK_ROOT` (default /opt/pdk) |

`.ci/run` installs Tcl, tcllib, make and patch from Debian's packages and checks
that the others are present.

## Run times

Measured on this 8-core machine, one thread per ngspice run.

| run | CPU time |
|---|---|
| `make gmid` (60 runs, 8 jobs) | 9 s wall, 22 s CPU |
| ac, one range | 1.7 to 2.1 s |
| thd, one range | 7.5 to 7.7 s |
| offset, one sample | 2.0 s |
| cmfb, one range | 8.7 to 9.2 s |
| buffer, one range | 2.9 to 4.4 s |
| noise | 1.6 s |
| main, 1 MHz and 4 MHz | 33 s and 51 s |
| model, one range, extracted core | 94 s at tt in the 4 MHz range with the THD comparison (`signoff sim` on commit 08d6121); each of its six operating points needs gmin stepping |
| `signoff run signoff/lazgmc.toml`, whole, with the faults | spec check 949 s and faults 174 s as signoff reports them, in the run above |
| `bash .ci/run`, whole | 20.4 minutes wall, 135 minutes CPU, in the run above |
| `make crossings` (ten corners, four at a time) | 29 minutes wall, 159 minutes CPU, on commit fe4e834 |
| `make model-records` | 5 minutes wall, on commit fe4e834 |

The per-bench figures are from single runs at tt on the schematic netlists,
before biquad_a was drawn; the extracted core makes each operating point slower.

## Repository

| folder | contents |
|---|---|
| cells/ | leaf schematics (xschem), the sources, edited as text or in xschem: `gm`, `cmfb`, `bias`, `buffer`; `capbank_a` and `capbank_b` are typed out by cells/capbank.tcl from each node's design values, and the netlists of `gm_b` and `gm_g1` by cells/gm_variant.tcl from gm's |
| layout/ | Magic Tcl scripts of the drawn cells, and their own DRC and LVS configurations in layout/check/ |
| records/ | configurations and runners of the crossing, range-change and model records |
| spice/ | hand-written SPICE above them: `gm_unit`, `biquad_a`, `biquad_b`, `lazgmc` |
| sizing/ | gm/ID rows of every transistor, and the budget script |
| gmid/ | characterization, lookup and sizing check (Tcl) |
| benches/ | ngspice testbenches |
| meas/ | loop-gain, THD, tone, noise and spectrum measurements, and the model bench's decks and fits (Tcl) |
| model/ | the real-number model (SystemVerilog), its testbenches, the Icarus runner and the window check of its cutoff |
| signoff/ | sign-off configuration, the copy of the locked limits, and the open items |
| tests/ | the project's tests, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet with its plots and their generators, budgets, design review, design notes, records, the layout pictures |

## Open items

signoff/pending lists what is not met, one row each with its reason and its
best figure, and CI prints it. Today those are two rows of the project's own.
`trim_fc_code0`: the cutoff at code 0 departs from 1/C(code) by 1.22% at ff_hot
in the 1 MHz range against 1%, and by up to 1.24% at the fast, hot crossings,
because the bcs MIM shrinks while the nodes' parasitic part does not.
`headroom`: in the whole filter's operating point the `gm` units' NMOS cascode
sits below its Vdsat at tt, ss_hot and ff_hot (-62.3 mV at ff_hot) and the
buffer's cascodes at ss_hot and ff_hot (-46.9 mV at ff_hot), because in a gm
unit and in the unity-gain buffer the output common mode equals the input's and
the input device's VGS cannot hold its own Vdsat and the cascode's at the fast
and hot corners. Every row of the specification holds with them there. Each row
names the attempts made and the route left. The offset stretch row gates
nothing and is printed as missed (above). `trim_q_b_code0`, `trim_q_b_code127`
and `trim_fc_code127` are met with biquad B's cmfb from its schematic, which
every filter bench simulates, and fail with the drawn cmfb cell's extraction in
its place (datasheet, "Known limitations").
