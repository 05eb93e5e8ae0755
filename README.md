# lazgmc

lazgmc is a fully differential fourth-order Butterworth gm-C low-pass filter for
the I or Q baseband of a narrowband direct-conversion receiver on IHP SG13G2.
A range pin selects a cutoff of 1 MHz or 4 MHz, and the input-referred offset is
held low without trim. Every transistor is sized from gm/ID tables that the
project characterizes itself in ngspice over length, VDS, VSB and corner, and
`make size` checks each schematic against those tables.

All blocks are transistors. The first biquad (four `gm` units with their
`cmfb` and capbank_a) and the `bias` are drawn in Magic with the kit's
generators, pass DRC and LVS, and every filter bench simulates their
extraction; biquad_b and the buffer are simulated from their schematics. A timed real-number model of the filter
(model/lazgmc.sv, for Icarus) takes its parameters from block simulations at
the corner being judged, and its cutoff agrees with the transistors' at every
corner. The [datasheet](doc/datasheet.rst) gives every figure with the run that
made it.

![biquad_a, drawn: capbank_a below, the four gm units, their cmfb above](doc/biquad_a_layout.png)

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
   iref, enable -->[ bias ]--> vbn, vbnc, vbp, vbpc, vbbc gate lines, vcm (pin)
```

Each biquad holds four `gm_unit`s (a `gm` transconductor with its own `cmfb`)
around the two nodes x and y of its capacitor bank: g1 from the input to x, g2
from x to y, g3 back from y to x inverted, and gq damping y. With all units at
Gm, w0 = Gm/sqrt(C1 C2) and Q = sqrt(C2/C1). The `gm` cell is a split-tail NMOS
pair with an rppd resistor between the sources, NMOS and PMOS cascodes, and
PMOS loads of which 40% follow the `cmfb` amplifier. The banks switch unit MIM
capacitors to vss with NMOS switches, so each node's capacitance grows by four
in the 1 MHz range.

| pin | direction | function |
|---|---|---|
| `inp`, `inn` | in | differential input, common mode from `vcm` |
| `outp`, `outn` | out | differential output into the next stage's 1 pF |
| `vcm` | out | common-mode reference for the mixer (gate load only), decoupled on chip |
| `range` | in | 0 selects 1 MHz, 1 selects 4 MHz |
| `enable` | in | 1 turns the filter on; 0 puts outp, outn and vcm at vss and every gate line at its off rail |
| `iref` | in | 10 uA reference, drawn from vdd |
| `vdd`, `vss` | supply | 1.08 V to 1.32 V |

## Results

Every locked row at every corner that was run, as "1 MHz range / 4 MHz range".
Every filter bench simulates biquad_a from its extraction (Magic, capacitance
only) and the other blocks from their schematics, so each figure is marked
"extracted core"; signoff itself labels them "on the schematic", because bias,
biquad_b and the buffer are not drawn.

Run: `bash .ci/run` on commit c9a9781 in a fresh clone with an empty HOME, 2026-12-25 (27 minutes wall), build/signoff/lazgmc/spec/values.csv of that run, typed out by `tclsh doc/results_table.tcl`. That run ended in `SIGNOFF PASS` for lazgmc and `SIGNOFF OPEN` for biquad_a. The same command on commit 6a8969c, whose files the datasheet's tables and plots were made from, gave the same table.

| row | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| cutoff (extracted core) | x nominal | 0.9687 / 0.9733 | 0.9081 / 0.9242 | 0.7664 / 0.7779 | 1.259 / 1.248 | 1.044 / 1.02 |
| rejection (extracted core) | dB | 71.72 / 72.09 | 73.88 / 73.09 | 79.64 / 80.13 | 62.83 / 63.39 | 68.83 / 70.73 |
| dc_gain (extracted core) | dB | -0.4238 / -0.4238 | -0.4039 / -0.404 | -0.5298 / -0.53 | -0.3526 / -0.3527 | -0.4503 / -0.4503 |
| offset (extracted core) | mV | 3.309 / 3.309 | 3.631 / 3.631 | 3.323 / 3.323 | 3.343 / 3.343 | 3.125 / 3.125 |
| thd (extracted core) | dBc | -52.69 / -51.36 | -56.67 / -56.39 | -49.76 / -48.37 | -54.35 / -52.9 | -42.91 / -41.68 |
| cmfb_pm (extracted core) | deg | 68.47 / 63.27 | 72.67 / 58.69 | 69.86 / 66.1 | 67.16 / 60.85 | 64.39 / 68.51 |
| power (extracted core) | mW | 0.7232 / 0.7233 | - / - | - / - | - / - | - / - |
| offset_stretch (extracted core) | mV | 3.309 / 3.309 | - / - | - / - | - / - | - / - |
| noise (extracted core) | uVrms | 183.2 / - | 180 / - | 253.4 / - | 133.6 / - | 181.1 / - |
| function_tt (extracted core) | dB | -0.5125 / -0.5743 | - / - | - / - | - / - | - / - |
| function_rejection_tt (extracted core) | dB | 72.16 / 72.37 | - / - | - / - | - / - | - / - |
| function (extracted core) | dB | -0.5125 / -0.5743 | -0.4839 / -0.5687 | -0.6624 / -0.7496 | -0.4261 / -0.4679 | -0.6148 / -0.6569 |
| function_rejection (extracted core) | dB | 72.16 / 72.37 | 74.23 / 73.26 | 79.99 / 80.26 | 63.27 / 63.67 | 71.16 / 72.63 |
| buffer_pm_dm (extracted core) | deg | 78.01 / 78.7 | 78.48 / 79.24 | 79.69 / 80.27 | 75.64 / 76.57 | 77.44 / 78.07 |
| buffer_pm_cm (extracted core) | deg | 55.58 / 57.37 | 55.98 / 57.84 | 58.07 / 59.75 | 52.51 / 54.55 | 55.52 / 57.26 |
| model_cutoff (extracted core) | % | 0.8824 / 0.8566 | 1.214 / 1.609 | 1.091 / 1.208 | 0.7324 / 0.4719 | 1.045 / 1.19 |

The power row and the two `_tt` rows are judged at typical only, and the noise
row in the 1 MHz range only. `offset` is the sigma of 30 fixed-seed mismatch
samples. `model_cutoff` is the real-number model's cutoff against the
transistors' (extracted core) at the same corner, with the model's parameters
from that corner's block simulations. `offset_stretch` and `noise` are stretch
rows and gate nothing; both are missed at one corner (3.31 mV at tt,
253.4 uVrms at ss_hot), and the attempts at them are in doc/records.rst. In that
run the cmfb bench at ss_cold reached its operating point in both ranges only
through ngspice's transient fallback; the four node common modes it prints read
within 0.7 mV of vcm (0.6491 V), so the loops had settled where they belong
before the loop gain was taken.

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
In the CI run of the results above the whole filter's sign-off ended in `SIGNOFF PASS` and the
core's in `SIGNOFF OPEN`, which means that everything that failed in the core's
run is listed in signoff/pending.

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
| `signoff run signoff/lazgmc.toml`, whole, with the faults | spec check 1145 s and faults 90 s as signoff reports them, in the run above |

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
best figure, and CI prints it. Today that is the core's cutoff row, which
signoff holds to the schematic while the bias is not drawn, though the core
bench simulates biquad_a extracted; and the headroom of the NMOS cascodes in the
`gm` units and in the buffer, each short of its Vdsat at some corners, with the
attempts made at them. The stretch rows (offset at tt,
noise at ss_hot) gate nothing and are printed as missed where they are.
