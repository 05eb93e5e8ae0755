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
the corner being judged, and its cutoff agrees with the transistors' at every
corner. The [datasheet](doc/datasheet.rst) gives every figure with the run that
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
pair with an rppd resistor between the sources, bridged by a 0.1 pF MIM whose
phase lead cancels the unit's excess phase, NMOS and PMOS cascodes, and
PMOS loads of which 40% follow the `cmfb` amplifier. The banks switch unit MIM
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
and the project's own rows on the enable-low state and the headroom. Every
filter bench simulates biquad_a and the bias from their extractions (Magic,
capacitance only) and biquad_b and the buffer from their schematics, so each
figure is marked "extracted core"; signoff itself labels the filter's rows "on
the schematic", because biquad_b and the buffer are not drawn. The cmfb bench
builds its nodes from the schematics of gm, cmfb and capbank_a, so its row is
marked "schematic", and the headroom bench takes the whole filter's operating
point from the schematics.

Run: `bash .ci/run` on commit 8075063 in a fresh clone with an empty HOME, 2026-12-25 (13 minutes wall), build/signoff/lazgmc/spec/values.csv of that run, typed out by `tclsh doc/results_table.tcl`. That run ended in `SIGNOFF PASS` for bias and for biquad_a, whose cutoff row is met on the layout at the five corners (0.776 to 1.253 of nominal, bias extracted too), and in `SIGNOFF OPEN` for lazgmc, whose one failing row, `headroom`, stands in signoff/pending.

| row | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| cutoff (extracted core) | x nominal | 0.9662 / 0.9697 | 0.9063 / 0.9233 | 0.7653 / 0.7767 | 1.255 / 1.243 | 1.042 / 1.016 |
| rejection (extracted core) | dB | 73.21 / 73.64 | 75.4 / 74.71 | 81.14 / 81.75 | 64.29 / 64.83 | 70.19 / 72.07 |
| dc_gain (extracted core) | dB | -0.4448 / -0.4449 | -0.4012 / -0.4014 | -0.5492 / -0.5494 | -0.3614 / -0.3614 | -0.6195 / -0.6195 |
| offset (extracted core) | mV | 2.963 / 2.963 | 3.261 / 3.261 | 2.972 / 2.972 | 2.999 / 2.999 | 2.82 / 2.82 |
| thd (extracted core) | dBc | -51.11 / -50.01 | -56.07 / -55.6 | -49.46 / -48.09 | -52.02 / -50.72 | -43.39 / -42.73 |
| cmfb_pm (schematic) | deg | 67.98 / 65.34 | 72.02 / 63.78 | 69.49 / 68.24 | 66.52 / 62.27 | 64.13 / 69.16 |
| power (extracted core) | mW | 0.7176 / 0.7177 | - / - | - / - | - / - | - / - |
| offset_stretch (extracted core) | mV | 2.963 / 2.963 | - / - | - / - | - / - | - / - |
| noise (extracted core) | uVrms | 182.7 / - | 179.6 / - | 253.7 / - | 133.1 / - | 181 / - |
| function_tt (extracted core) | dB | -0.4883 / -0.504 | - / - | - / - | - / - | - / - |
| function_rejection_tt (extracted core) | dB | 73.78 / 74.07 | - / - | - / - | - / - | - / - |
| function (extracted core) | dB | -0.4883 / -0.504 | -0.4167 / -0.4509 | -0.6012 / -0.6213 | -0.4134 / -0.426 | -0.7457 / -0.7476 |
| function_rejection (extracted core) | dB | 73.78 / 74.07 | 75.82 / 75.01 | 81.68 / 82.07 | 64.81 / 65.26 | 72.29 / 73.9 |
| buffer_pm_dm (extracted core) | deg | 78.05 / 78.75 | 78.39 / 79.17 | 79.69 / 80.28 | 75.65 / 76.59 | 77.51 / 78.19 |
| buffer_pm_cm (extracted core) | deg | 55.64 / 57.42 | 56.03 / 57.89 | 58.16 / 59.84 | 52.53 / 54.56 | 55.52 / 57.27 |
| model_cutoff (extracted core) | % | 0.7753 / 0.6814 | 1.094 / 1.254 | 0.8716 / 0.8715 | 0.7045 / 0.4131 | 0.5948 / 0.6977 |
| headroom (schematic) | mV | -26.32 | -41.45 | -50.51 | -7.758 | -65.66 |
| idd_off (extracted core) | uA | 0.03408 | - | - | - | - |
| off_outp (extracted core) | mV | 0.0004955 | 2.127e-5 | 0.002372 | 0.0001462 | 0.02677 |
| off_outn (extracted core) | mV | 0.0004955 | 2.127e-5 | 0.002372 | 0.0001462 | 0.02677 |
| off_vcm (extracted core) | mV | 2.362e-5 | 6.419e-6 | 0.0001597 | 6.829e-5 | 0.001598 |

The power row, the two `_tt` rows and `idd_off` are judged at typical only,
and the noise row in the 1 MHz range only; `idd_off` (supply current with
enable low and the iref source off, at most 1 uA) and `off_outp`, `off_outn`
and `off_vcm` (each pin within 10 mV of vss with enable low) are rows of the
project's own on the powerdown bench, and `headroom` (the least VDS less Vdsat
of every transistor in the whole filter's operating point, at least 50 mV) on
the headroom bench. `offset` is the sigma of 30 fixed-seed mismatch samples.
`model_cutoff` is the real-number model's cutoff against the transistors'
(extracted core) at the same corner, with the model's parameters from that
corner's block simulations. `offset_stretch` and `noise` are stretch rows and
gate nothing: the offset stretch row is met at tt (2.96 mV against 3 mV) and
the noise row is missed at ss_hot (253.7 uVrms against 250 uVrms); the attempts
at it are in doc/records.rst. The cmfb bench runs on the sparse solver and
reached its operating point at every corner without ngspice's transient
fallback.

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
| `make crossings` | each block's shortest benches at the crossings of records/crossings.toml, summary in build/crossings/ |
| `make range-change` | the range-change transient at ss_cold (records/range_change.toml) |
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
| `signoff run signoff/lazgmc.toml`, whole, with the faults | spec check 621 s and faults 77 s as signoff reports them, in the run above |
| `bash .ci/run`, whole | 13 minutes wall, 86 minutes CPU, in the run above |

The per-bench figures are from single runs at tt on the schematic netlists,
before biquad_a was drawn; the extracted core makes each operating point slower.

## Repository

| folder | contents |
|---|---|
| cells/ | leaf schematics (xschem), the sources, edited as text or in xschem: `gm`, `cmfb`, `capbank_a`, `capbank_b`, `bias`, `buffer` |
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
best figure, and CI prints it. Today that is one row of the project's own,
`headroom`: in the whole filter's operating point the buffer's NMOS cascodes
sit 7.8 to 65.7 mV below their Vdsat at every corner and the `gm` units' NMOS
cascode at tt, ss_hot and ff_hot, because in a gm unit and in the unity-gain
buffer the output common mode equals the input's and the input device's VGS
cannot hold its own Vdsat and the cascode's at the fast and hot corners. Every
row of the specification holds with them there. The row names the attempts
made and the route left. The noise stretch row (ss_hot) gates nothing and is
printed as missed.
