# lazgmc

lazgmc is a fully differential fourth-order Butterworth gm-C low-pass filter for
the I or Q baseband of a narrowband direct-conversion receiver on IHP SG13G2.
A range pin selects a cutoff of 1 MHz or 4 MHz, and the input-referred offset is
held low without trim. Every transistor is sized from gm/ID tables that the
project characterizes itself in ngspice over length, VDS, VSB and corner, and
`make size` checks each schematic against those tables.

All blocks are transistors. The first biquad (four `gm` units with their
`cmfb` and capbank_a) is drawn in Magic with the kit's generators, passes DRC
and LVS, and every filter bench simulates its extraction; the other blocks are
simulated from their schematics. The real-number model is still to come (see
[Open items](#open-items)).

![biquad_a, drawn: capbank_a below, the four gm units, their cmfb above](doc/biquad_a_layout.png)

The picture is typed out by `make layout-png` (doc/layout_png.py, KLayout's
Python module, the kit's layer colours).

## Block diagram

```
             mixer model (500 Ohm per side, common mode from vcm)
                    |
   inp/inn -->[ biquad_a  Q = 0.541 ]--ya-->[ biquad_b  Q = 1.307 ]--yb-->[ buffer ]--> outp/outn
                  |  capbank_a                 |  capbank_b                          (1 pF differential)
   range -------->+----------------------------+
   iref, enable -->[ bias ]--> vbn, vbnc, vbp, vbpc gate lines, vcm (pin)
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
| `enable` | in | 1 turns the filter on |
| `iref` | in | 10 uA reference, drawn from vdd |
| `vdd`, `vss` | supply | 1.08 V to 1.32 V |

## Results

Every locked row at every corner that was run, as "1 MHz range / 4 MHz range".
All figures come from the schematic netlists (no layout is drawn yet), from the
sign-off run named below each table.

Run: `bash .ci/run` on commit 3541c77 in a fresh clone with an empty HOME, 2026-12-25, build/signoff/lazgmc/spec/values.csv of that run, typed out by `tclsh doc/results_table.tcl`.

| row | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| cutoff (schematic) | x nominal | 0.9732 / 0.9756 | 0.8948 / 0.9046 | 0.7698 / 0.7749 | 1.262 / 1.256 | 1.051 / 1.024 |
| rejection (schematic) | dB | 71.87 / 73.49 | 74.67 / 75.21 | 79.74 / 81.81 | 63.09 / 64.6 | 68.46 / 71.77 |
| dc_gain (schematic) | dB | -0.4295 / -0.4296 | -0.3918 / -0.3919 | -0.561 / -0.5611 | -0.3571 / -0.3571 | -0.7267 / -0.7267 |
| offset (schematic) | mV | 3.498 / 3.498 | 3.871 / 3.871 | 3.441 / 3.441 | 3.623 / 3.623 | 3.318 / 3.318 |
| thd (schematic) | dBc | -52.09 / -49.99 | -57.65 / -57.13 | -48.14 / -46.44 | -56.34 / -54.35 | -44.03 / -41.63 |
| cmfb_pm (schematic) | deg | 87.64 / 68.15 | 90.77 / 65.42 | 89.41 / 70.93 | 86.63 / 66.03 | 82.28 / 70.75 |
| power (schematic) | mW | 0.6926 / 0.6918 | - / - | - / - | - / - | - / - |
| offset_stretch (schematic) | mV | 3.498 / 3.498 | - / - | - / - | - / - | - / - |
| noise (schematic) | uVrms | 186.8 / - | 187.1 / - | 256.5 / - | 137.4 / - | 184.3 / - |
| function_tt (schematic) | dB | -0.5157 / -0.559 | - / - | - / - | - / - | - / - |
| function_rejection_tt (schematic) | dB | 72.27 / 73.8 | - / - | - / - | - / - | - / - |
| function (schematic) | dB | -0.5157 / -0.559 | -0.4691 / -0.5464 | -0.6982 / -0.7725 | -0.417 / -0.4392 | -0.8483 / -0.8564 |
| function_rejection (schematic) | dB | 72.27 / 73.8 | 75 / 75.36 | 80.08 / 82.14 | 63.49 / 64.87 | 69.42 / 72.44 |
| buffer_pm_dm (schematic) | deg | 80.02 / 80.49 | 80.51 / 81.03 | 81.34 / 81.74 | 77.98 / 78.65 | 79.61 / 80.04 |
| buffer_pm_cm (schematic) | deg | 58.35 / 59.94 | 58.54 / 60.16 | 60.6 / 62.09 | 55.27 / 57.12 | 58.65 / 60.19 |

The power row and the two `_tt` rows are judged at typical only, and the noise
row in the 1 MHz range only. `offset` is the sigma of 30 fixed-seed mismatch
samples. `offset_stretch` and `noise` are stretch rows and gate nothing; both are
missed at some corner (3.50 mV at tt, 256 uVrms at ss_hot). `model_cutoff` has no
figure because the model is not built yet. In that run one offset sample
(ss_cold, 1 MHz range, sample 27) reached its operating point only through
ngspice's transient fallback; it read 3.2656 mV, and the same sample in the
4 MHz range, which converged directly, read 3.2657 mV.

## Commands

```
make          # netlists, gm/ID tables, the sizing report and the main bench at typical
make check    # the tests, the sizing check, then signoff run signoff/lazgmc.toml
```

`make check` is the test command that CI runs (`.ci/run`): the tests, the
sizing check, the layout, then `signoff run signoff/biquad_a.toml` (the drawn
core: DRC, LVS, extraction and its cutoff row) and `signoff run
signoff/lazgmc.toml` (the whole filter). The sign-off tool `signoff` is
required: it is installed on the project's machines and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
Today both end in `SIGNOFF OPEN`, which means that everything that failed is
listed in signoff/pending.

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
| `make layout` | draws gm, cmfb, capbank_a and biquad_a (Magic Tcl scripts in layout/) into build/layout/ |
| `make layout-png` | the picture of biquad_a in doc/ |
| `make crossings` | each block's shortest benches at the crossings of records/crossings.toml, summary in build/crossings/ |
| `make range-change` | the range-change transient at ss_cold (records/range_change.toml) |
| `make main BENCH=ac` | runs one bench at typical (`signoff sim`) |
| `make test` | the project's own tests, ending in `N passed, N failed` |

The tables are swept at VDS of 0.15, 0.2, 0.25, 0.3, 0.45 and 0.6 V (the two
extra points let each device be looked up near its own VDS) and VSB of 0 and
0.2 V, on a single 5 um finger. Devices are drawn with fingers near 5 um,
because the kit's ID/W moves by about 25% between 4 um and 8 um fingers in weak
inversion.

## Tools

| tool | version used |
|---|---|
| signoff | 1.6c (the project's sign-off, on the machine) |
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
| `signoff run signoff/lazgmc.toml`, whole, with the faults | 4.5 min wall, 24.5 CPU minutes (the run above) |

The per-bench figures are from single runs at tt.

## Repository

| folder | contents |
|---|---|
| cells/ | leaf schematics (xschem): `gm`, `cmfb`, `capbank_a`, `capbank_b`, `bias`, `buffer`; cells/sheets/ places each sheet's symbols and wires (the sizes live on the sheet) |
| layout/ | Magic Tcl scripts of the drawn cells, and their own DRC and LVS configurations in layout/check/ |
| records/ | configurations and runner of the crossing and range-change records |
| spice/ | hand-written SPICE above them: `gm_unit`, `biquad_a`, `biquad_b`, `lazgmc` |
| sizing/ | gm/ID rows of every transistor, and the budget script |
| gmid/ | characterization, lookup and sizing check (Tcl) |
| benches/ | ngspice testbenches |
| meas/ | loop-gain, THD, tone and noise measurements (Tcl) |
| signoff/ | sign-off configuration, the copy of the locked limits, and the open items |
| tests/ | the project's tests, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | budgets, design review, design notes, records of the crossing and range-change runs, the layout picture |

## Open items

signoff/pending lists what is not met or not built yet, one row each with its
reason, and CI prints it. Today that is the real-number model and its agreement
row; the two cutoff rows, which signoff holds to the schematic while the bias,
biquad_b and the buffer are not drawn, though the benches simulate biquad_a
extracted; and the NMOS cascode's headroom at tt and the hot corners. The
stretch rows (offset at tt, noise) gate nothing and are printed as missed where
they are.
