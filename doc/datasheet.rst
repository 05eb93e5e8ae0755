lazgmc datasheet
================

lazgmc is a fully differential fourth-order Butterworth low-pass filter for one
baseband path (I or Q) of a narrowband direct-conversion receiver on IHP SG13G2.
It is built from one gm-C unit, a degenerated NMOS pair with cascoded PMOS loads
and common-mode feedback, used eight times in two biquads (Q of 0.541 and
1.307, where two units of the first share one common-mode loop) and followed by
a source-follower buffer. The range pin switches unit MIM capacitors onto every filter node, which
sets the cutoff to 1 MHz or 4 MHz, and a 7-bit trim code scales every node
capacitance by the same fraction, so a tuning loop can set the cutoff. The offset
stays low without offset trim because every device that reaches the output is
sized for matching from the project's own gm/ID tables.

Every figure below names the run that made it and whether it comes from the
transistors with the first biquad and the bias extracted from their layouts
(marked *extracted core*; the second biquad and the buffer are simulated from
their schematics), from the transistors' schematics alone (marked *schematic*),
or from the real-number model.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``inp``, ``inn``
     - in
     - differential input; the mixer takes its common mode from ``vcm``
   * - ``outp``, ``outn``
     - out
     - differential output into the next stage's 1 pF
   * - ``vcm``
     - out
     - common-mode reference for the mixer (gate load only)
   * - ``range``
     - in
     - 0 selects 1 MHz, 1 selects 4 MHz (CMOS levels)
   * - ``trim6`` to ``trim0``
     - in
     - trim code (trim6 the MSB, CMOS levels); the default code 59 is the
       untuned filter
   * - ``enable``
     - in
     - 1 turns the filter on; 0 puts ``outp``, ``outn`` and ``vcm`` at vss
       and every internal gate line at its off rail
   * - ``iref``
     - in
     - 10 uA reference current, drawn from vdd
   * - ``vdd``, ``vss``
     - supply
     - 1.08 V to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.08 V to 1.32 V (1.2 V typical)
   * - temperature
     - -40 C to 85 C
   * - source
     - 500 Ohm per side, common mode from ``vcm``
   * - load
     - 1 pF between ``outp`` and ``outn``
   * - corners judged
     - tt (1.2 V, 27 C); ss with wcs passives at 1.08 V, -40 C and 85 C;
       ff with bcs passives at 1.32 V, -40 C and 85 C

Specification and results
-------------------------

The specification's limits hold at the five corners and in both ranges unless
the row says otherwise. Stretch rows are goals and gate nothing.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - measured as
   * - ``cutoff``
     - 0.7 to 1.35 x nominal
     - -3 dB frequency over the nominal cutoff
   * - ``rejection``
     - at least 40 dB
     - attenuation at 8 fc, relative to the DC gain
   * - ``dc_gain``
     - -1 dB to 1 dB
     - from the mixer model's open-circuit voltage to the output
   * - ``offset``
     - at most 6 mV
     - untrimmed input-referred offset, sigma of 30 fixed-seed mismatch samples
   * - ``thd``
     - at most -38 dBc
     - at 200 mVpp differential output, tone at fc/5
   * - ``cmfb_pm``
     - at least 45 deg
     - least phase margin of the four filter nodes' common-mode loops
   * - ``power``
     - at most 0.8 mW
     - enabled, settled, at tt
   * - ``function``, ``function_tt``
     - -1 dB to 1 dB
     - in-band tone gain in a transient from power-up, blocker at 8 fc present
   * - ``function_rejection``, ``function_rejection_tt``
     - at least 40 dB
     - blocker attenuation relative to the tone, same transient
   * - ``buffer_pm_dm``, ``buffer_pm_cm``
     - at least 45 deg
     - buffer loop margins, differential and common mode, 1 pF load
   * - ``model_cutoff``
     - -5% to 5%
     - model cutoff against the transistors' at the same corner
   * - ``idd_off`` (project's own)
     - at most 1 uA
     - supply current with enable low and the iref source off, at tt
   * - ``off_outp``, ``off_outn``, ``off_vcm`` (project's own)
     - -10 mV to 10 mV
     - the pin above vss with enable low
   * - ``trim_fc_code0``, ``trim_fc_code127`` (project's own)
     - -1% to 1%
     - cutoff at trim code 0 or 127 against the default's scaled by
       C(default)/C(code)
   * - ``trim_q_a_code0``, ``trim_q_a_code127``, ``trim_q_b_code0``,
       ``trim_q_b_code127`` (project's own)
     - -2% to 2%
     - each section's Q at trim code 0 or 127 against the default code's
   * - ``headroom`` (project's own)
     - at least 50 mV
     - least VDS less Vdsat of every transistor in the whole filter's
       operating point, 4 MHz range (schematics)
   * - ``offset_stretch`` (stretch)
     - at most 3 mV
     - as offset, at tt
   * - ``noise`` (stretch)
     - at most 250 uVrms
     - input-referred, 1 kHz to 1 MHz, 1 MHz range

Results as "1 MHz range / 4 MHz range" from ``bash .ci/run`` on commit ef7e52c in
a fresh clone (2026-12-26), the sign-off run's values.csv typed out by
``tclsh doc/results_table.tcl`` (the README's table, here in this document's
table form). Every row is judged at the default trim code 59. Every filter
bench of that run simulates biquad_a and the bias from their extractions; the
cmfb bench builds its nodes from the schematics of gm, cmfb and capbank_a and
the headroom bench takes the whole filter's operating point from the
schematics, so those two rows are marked schematic. The run ended in ``SIGNOFF
OPEN`` for the filter, with ``headroom`` and three trim rows in signoff/pending,
and in ``SIGNOFF PASS`` for biquad_a, whose cutoff row is met on the layout at
the five corners (0.779 to 1.257 of nominal).

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - cutoff (extracted core)
     - x nominal
     - 0.9695 / 0.964
     - 0.9078 / 0.9096
     - 0.7684 / 0.7725
     - 1.259 / 1.233
     - 1.044 / 1.013
   * - rejection (extracted core)
     - dB
     - 73.2 / 73.12
     - 75.35 / 73.59
     - 81.07 / 80.62
     - 64.33 / 64.78
     - 70.2 / 71.9
   * - dc_gain (extracted core)
     - dB
     - -0.444 / -0.4441
     - -0.4004 / -0.4005
     - -0.5483 / -0.5485
     - -0.3606 / -0.3606
     - -0.6176 / -0.6177
   * - offset (extracted core)
     - mV
     - 4.227 / 4.227
     - 4.672 / 4.672
     - 4.203 / 4.203
     - 4.308 / 4.308
     - 3.931 / 3.931
   * - thd (extracted core)
     - dBc
     - -51.16 / -50.04
     - -56.22 / -55.79
     - -49.5 / -48.14
     - -52.11 / -50.78
     - -43.1 / -42.31
   * - cmfb_pm (schematic)
     - deg
     - 67.92 / 61.83
     - 71.95 / 58.83
     - 69.43 / 63.8
     - 66.46 / 60.58
     - 64.2 / 67.92
   * - power (extracted core)
     - mW
     - 0.7112 / 0.7113
     - - / -
     - - / -
     - - / -
     - - / -
   * - offset_stretch (extracted core)
     - mV
     - 4.227 / 4.227
     - - / -
     - - / -
     - - / -
     - - / -
   * - noise (extracted core)
     - uVrms
     - 182.7 / -
     - 179.6 / -
     - 253.4 / -
     - 133.2 / -
     - 181.2 / -
   * - function_tt (extracted core)
     - dB
     - -0.4923 / -0.5101
     - - / -
     - - / -
     - - / -
     - - / -
   * - function_rejection_tt (extracted core)
     - dB
     - 73.77 / 73.64
     - - / -
     - - / -
     - - / -
     - - / -
   * - function (extracted core)
     - dB
     - -0.4923 / -0.5101
     - -0.4236 / -0.4651
     - -0.6063 / -0.6285
     - -0.4162 / -0.4314
     - -0.7501 / -0.7551
   * - function_rejection (extracted core)
     - dB
     - 73.77 / 73.64
     - 75.76 / 73.84
     - 81.61 / 81.01
     - 64.84 / 65.22
     - 72.34 / 73.97
   * - buffer_pm_dm (extracted core)
     - deg
     - 78.08 / 78.62
     - 78.43 / 78.98
     - 79.72 / 80.15
     - 75.68 / 76.43
     - 77.54 / 78.08
   * - buffer_pm_cm (extracted core)
     - deg
     - 55.7 / 57.07
     - 56.09 / 57.48
     - 58.22 / 59.48
     - 52.59 / 54.2
     - 55.58 / 56.96
   * - model_cutoff (extracted core)
     - %
     - 1.159 / 2.788
     - 1.205 / 2.728
     - 1.05 / 3.103
     - 1.142 / 2.528
     - 1.291 / 3.542
   * - headroom (schematic)
     - mV
     - -26.32
     - -41.45
     - -50.51
     - -7.758
     - -65.66
   * - idd_off (extracted core)
     - uA
     - 0.03712
     - -
     - -
     - -
     - -
   * - off_outp (extracted core)
     - mV
     - 0.0004937
     - 2.152e-5
     - 0.00237
     - 0.0001458
     - 0.02671
   * - off_outn (extracted core)
     - mV
     - 0.0004937
     - 2.152e-5
     - 0.00237
     - 0.0001458
     - 0.02671
   * - off_vcm (extracted core)
     - mV
     - 2.466e-5
     - 5.95e-6
     - 0.000164
     - 6.712e-5
     - 0.001593
   * - trim_fc_code0 (extracted core)
     - %
     - -0.5382 / 0.3002
     - -0.5564 / 0.5229
     - -0.4187 / 0.9147
     - -0.8177 / -0.4426
     - -1.2 / -0.7408
   * - trim_fc_code127 (extracted core)
     - %
     - 0.4497 / 0.1256
     - 0.3323 / -0.09083
     - 0.3418 / -0.1325
     - 0.4629 / 0.5213
     - 0.8339 / 0.8753
   * - trim_q_a_code0 (extracted core)
     - %
     - -0.7871 / -1.138
     - -1.326 / -3.244
     - -0.9446 / -1.69
     - -0.6575 / -0.4951
     - -0.4128 / 0.8272
   * - trim_q_a_code127 (extracted core)
     - %
     - 0.6862 / 1.456
     - 0.9978 / 2.781
     - 0.7847 / 1.817
     - 0.5662 / 1.034
     - 0.5602 / 0.2546
   * - trim_q_b_code0 (extracted core)
     - %
     - -0.6865 / 1.16
     - -1.099 / -0.1371
     - -0.7177 / 1.069
     - -0.8286 / 1.232
     - -0.8574 / 1.959
   * - trim_q_b_code127 (extracted core)
     - %
     - 0.5864 / 0.01886
     - 0.6239 / 0.7913
     - 0.6147 / 0.2569
     - 0.4681 / -0.08925
     - 0.8818 / -0.3379

The offset row is the sigma of 30 fixed-seed mismatch samples. The offset
stretch row is missed at tt: 4.23 mV over these 30 samples and 3.41 mV over
300 (``signoff sim signoff/lazgmc.toml offset --corner tt --at fc_mhz=1
--samples 300`` on commit c8f161a, whose circuit is that of ef7e52c); the noise
stretch row is missed at ss_hot (253.4 uVrms against 250 uVrms; records,
"Stretch attempts"). The headroom row is missed at every corner and three trim
rows at one corner each (Known limitations).

Extra figures
-------------

The tables below are typed out by ``tclsh doc/datasheet_tables.tcl`` from the
same sign-off run (``main``, ``ac``, ``buffer``, ``powerdown``, ``headroom`` and
``model`` benches) and from ``make model-records`` in the clone of that CI
run, on commit ef7e52c (records, "Model records").

Extra figures (extracted core), as 1 MHz / 4 MHz range

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - settle time after enable, us
     - 3.78 / 2.62
     - 3.55 / 2.96
     - 3.70 / 3.03
     - 3.42 / 2.28
     - 2.80 / 2.23
   * - supply current disabled (iref included), uA
     - 10.05 / 10.05
     - 10.00 / 10.00
     - 10.14 / 10.15
     - 10.03 / 10.02
     - 11.48 / 11.51
   * - group delay at fc/10, us
     - 0.4290 / 0.1102
     - 0.4563 / 0.1146
     - 0.5422 / 0.1375
     - 0.3300 / 0.0860
     - 0.3972 / 0.1054
   * - largest group delay from fc/10 to fc, us
     - 0.6436 / 0.1635
     - 0.6844 / 0.1671
     - 0.8045 / 0.2018
     - 0.4750 / 0.1263
     - 0.5823 / 0.1547
   * - buffer closed-loop bandwidth, MHz
     - 55.6 / 55.6
     - 60.9 / 60.9
     - 41.8 / 41.8
     - 78.1 / 78.1
     - 51.9 / 51.9
   * - biquad A f0, x nominal
     - 0.9758 / 0.9793
     - 0.9222 / 0.9652
     - 0.7795 / 0.7976
     - 1.2580 / 1.2344
     - 1.0586 / 1.0093
   * - biquad A Q (ideal 0.541)
     - 0.539 / 0.538
     - 0.533 / 0.515
     - 0.536 / 0.531
     - 0.542 / 0.545
     - 0.541 / 0.556
   * - biquad B f0, x nominal
     - 0.9696 / 0.9659
     - 0.9101 / 0.9272
     - 0.7720 / 0.7776
     - 1.2537 / 1.2324
     - 1.0595 / 1.0229
   * - biquad B Q (ideal 1.307)
     - 1.304 / 1.295
     - 1.303 / 1.271
     - 1.295 / 1.287
     - 1.311 / 1.300
     - 1.272 / 1.270
   * - largest deviation from Butterworth up to fc, own cutoff, dB
     - 0.079 / 0.057
     - 0.058 / 0.107
     - 0.035 / 0.047
     - 0.116 / 0.081
     - 0.060 / 0.137
   * - deviation from Butterworth at 2 fc, own cutoff, dB
     - -0.041 / -0.029
     - -0.012 / 0.384
     - 0.095 / 0.191
     - -0.175 / -0.207
     - 0.374 / 0.168
   * - PSRR at 100 kHz, dB
     - 85.2 / 84.9
     - 85.6 / 85.3
     - 84.1 / 83.8
     - 86.6 / 86.2
     - 85.1 / 84.7
   * - PSRR at fc, dB
     - 65.3 / 52.9
     - 65.7 / 53.3
     - 64.2 / 51.9
     - 66.7 / 54.3
     - 65.2 / 52.9
   * - CMRR at 100 kHz, dB
     - 94.7 / 94.1
     - 93.7 / 93.2
     - 94.0 / 93.3
     - 95.4 / 94.9
     - 96.1 / 95.2
   * - CMRR at fc, dB
     - 75.5 / 63.1
     - 74.7 / 62.2
     - 74.9 / 62.6
     - 76.2 / 63.6
     - 77.0 / 64.4

Trim code figures (ac bench, extracted core), as 1 MHz / 4 MHz range

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - cutoff at code 0, x nominal
     - 1.3802 / 1.3840
     - 1.2921 / 1.3089
     - 1.0953 / 1.1159
     - 1.7868 / 1.7567
     - 1.4768 / 1.4398
   * - cutoff at code 59 (default), x nominal
     - 0.9695 / 0.9640
     - 0.9078 / 0.9096
     - 0.7684 / 0.7725
     - 1.2586 / 1.2328
     - 1.0443 / 1.0134
   * - cutoff at code 127, x nominal
     - 0.7228 / 0.7164
     - 0.6760 / 0.6745
     - 0.5722 / 0.5726
     - 0.9385 / 0.9197
     - 0.7815 / 0.7587
   * - code 0 cutoff against 1/C(code), %
     - -0.54 / 0.30
     - -0.56 / 0.52
     - -0.42 / 0.91
     - -0.82 / -0.44
     - -1.20 / -0.74
   * - code 127 cutoff against 1/C(code), %
     - 0.45 / 0.13
     - 0.33 / -0.09
     - 0.34 / -0.13
     - 0.46 / 0.52
     - 0.83 / 0.88
   * - biquad A f0 at code 0, x nominal
     - 1.3989 / 1.4107
     - 1.3308 / 1.4282
     - 1.1210 / 1.1634
     - 1.7975 / 1.7533
     - 1.5058 / 1.4110
   * - biquad A f0 at code 127, x nominal
     - 0.7221 / 0.7190
     - 0.6799 / 0.6978
     - 0.5757 / 0.5814
     - 0.9331 / 0.9141
     - 0.7868 / 0.7546
   * - biquad A Q at code 0
     - 0.535 / 0.532
     - 0.526 / 0.498
     - 0.531 / 0.522
     - 0.539 / 0.542
     - 0.539 / 0.561
   * - biquad A Q at code 127
     - 0.543 / 0.546
     - 0.539 / 0.529
     - 0.541 / 0.540
     - 0.545 / 0.551
     - 0.544 / 0.558
   * - biquad B f0 at code 0, x nominal
     - 1.3908 / 1.3851
     - 1.3099 / 1.3475
     - 1.1089 / 1.1229
     - 1.7958 / 1.7527
     - 1.5134 / 1.4402
   * - biquad B f0 at code 127, x nominal
     - 0.7189 / 0.7154
     - 0.6736 / 0.6813
     - 0.5719 / 0.5734
     - 0.9308 / 0.9175
     - 0.7873 / 0.7659
   * - biquad B Q at code 0
     - 1.295 / 1.310
     - 1.289 / 1.269
     - 1.285 / 1.301
     - 1.301 / 1.316
     - 1.261 / 1.295
   * - biquad B Q at code 127
     - 1.311 / 1.296
     - 1.311 / 1.281
     - 1.303 / 1.290
     - 1.318 / 1.299
     - 1.283 / 1.266
   * - largest deviation from Butterworth up to fc at code 0, dB
     - 0.024 / 0.124
     - 0.027 / 0.257
     - 0.037 / 0.148
     - 0.054 / 0.130
     - 0.133 / 0.177
   * - largest deviation from Butterworth up to fc at code 127, dB
     - 0.116 / 0.094
     - 0.111 / 0.039
     - 0.071 / 0.067
     - 0.157 / 0.107
     - 0.032 / 0.122
   * - fc(1 MHz) / fc(4 MHz) at the default code
     - 0.9943 / 0.9943
     - 1.0021 / 1.0021
     - 1.0054 / 1.0054
     - 0.9794 / 0.9794
     - 0.9704 / 0.9704

Start-up after enable (main bench, extracted core), as 1 MHz / 4 MHz range

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vbn within 10 mV, us
     - 1.40 / 1.32
     - 1.53 / 1.43
     - 1.52 / 1.41
     - 1.31 / 1.24
     - 1.26 / 1.19
   * - xa common mode within 10 mV, us
     - 4.78 / 3.23
     - 5.22 / 3.09
     - 5.52 / 3.08
     - 4.09 / 2.90
     - 4.23 / 2.80
   * - ya common mode within 10 mV, us
     - 3.43 / 2.42
     - 3.92 / 2.65
     - 3.95 / 2.76
     - 2.98 / 2.09
     - 2.89 / 2.16
   * - xb common mode within 10 mV, us
     - 2.80 / 2.57
     - 3.06 / 2.84
     - 3.22 / 2.98
     - 2.44 / 2.23
     - 2.47 / 2.19
   * - yb common mode within 10 mV, us
     - 3.81 / 2.62
     - 3.55 / 2.96
     - 3.70 / 3.03
     - 3.42 / 2.28
     - 2.80 / 2.22
   * - output common mode within 10 mV, us
     - 3.78 / 2.62
     - 3.55 / 2.96
     - 3.70 / 3.03
     - 3.42 / 2.28
     - 2.80 / 2.23
   * - largest node common-mode overshoot, mV
     - 497 / 368
     - 387 / 368
     - 363 / 307
     - 552 / 396
     - 344 / 227

Enable low (power-down bench, extracted core, 4 MHz range)

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - supply current, iref source off, uA
     - 0.037
     - 0.001
     - 0.109
     - 0.014
     - 1.346
   * - supply current, iref source on, uA
     - 10.05
     - 10.00
     - 10.15
     - 10.02
     - 11.52
   * - outp, outn above vss, mV
     - 0.000
     - 0.000
     - 0.002
     - 0.000
     - 0.027
   * - vcm above vss, mV
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.002
   * - NMOS gate lines vbn, vbnc, vbbc above vss, largest, mV
     - 0.000
     - 0.001
     - 0.000
     - 0.000
     - 0.002
   * - PMOS gate lines vbp, vbpc and the buffer's below vdd, largest, mV
     - 0.016
     - 0.000
     - 0.065
     - 0.002
     - 0.382
   * - filter nodes, held by leakage only, highest, mV
     - 18.5
     - 38.0
     - 7.8
     - 44.3
     - 7.6
   * - largest slew of the driven lines in the windows, uV/us
     - 1.07
     - 1.22
     - 0.74
     - 1.04
     - 0.51

The filter nodes are held by leakage only with enable low; every pin and gate
line is driven.

Common-mode error of each node against vcm (headroom bench, whole filter's operating point from the schematics, 4 MHz range)

.. list-table::
   :header-rows: 1

   * - node
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - xa, mV
     - -4.1
     - -7.2
     - -6.8
     - -2.2
     - -1.1
   * - ya, mV
     - -3.8
     - -6.6
     - -6.2
     - -2.0
     - -1.0
   * - xb, mV
     - -3.8
     - -6.6
     - -6.2
     - -2.0
     - -1.0
   * - yb, mV
     - -3.8
     - -6.6
     - -6.2
     - -2.0
     - -1.0
   * - out, mV
     - -2.0
     - -7.7
     - -6.6
     - 1.1
     - 4.0

The headroom bench takes the operating point of the whole filter from the
schematics, since the extraction adds capacitance only.

Figures at tt from the model records. The noise over 1 kHz to 4 MHz is a copy of the ``noise`` bench
swept to 5 MHz; the dynamic range is the input at 1% THD (model) over that noise,
both rms. The transistors distort 2.5 to 3.7 dB more than the model at 200 mVpp,
so the dynamic range of the transistors is 1 to 2 dB lower.

.. list-table::
   :header-rows: 1

   * - figure
     - 1 MHz
     - 4 MHz
     - source
   * - THD at 200 mVpp out, fc/5, dBc
     - -51.16
     - -50.04
     - transistors, extracted core
   * - THD at 200 mVpp out, fc/5, dBc
     - -53.66
     - -53.78
     - model
   * - output at 1% THD, Vpp differential
     - 0.429
     - 0.420
     - model
   * - IM3, two tones of 114 mVpp in at 0.45 and 0.55 fc, dBc
     - -54.76
     - -54.50
     - model
   * - output IP3, Vpp differential
     - 2.50
     - 2.43
     - model
   * - input-referred noise over 1 kHz to fc, uVrms
     - 182.7
     - 340.8
     - transistors, extracted core
   * - dynamic range, dB
     - 58.8
     - 53.2
     - model and transistors

Model
-----

model/lazgmc.sv is a timed real-number model for chip simulations. Each filter
node is kept as its differential voltage and integrates, in fixed steps, the sum
of its units' currents, Gm (v_in - v_os) with odd terms up to the seventh power
for the large-signal curve, less g_out v and an odd cubic term for what each
unit's output draws. The buffer is a single pole. ``range`` selects each node's
capacitance, and ``enable`` low holds the nodes at rest and puts the outputs and
``vcm`` where the transistors leave them when disabled.

.. list-table::
   :header-rows: 1

   * - port or parameter
     - meaning
   * - ``inp``, ``inn``, ``outp``, ``outn``, ``vcm``
     - real voltages, V
   * - ``range``, ``enable``
     - logic pins
   * - ``PARAM_FILE``
     - the parameter file, one ``name value`` per line in SI units; a file with
       a garbled, unknown, repeated or missing name is refused
   * - ``TSTEP_NS``
     - the integration step (0.1 ns by default; 1 ns suits the 1 MHz range and
       0.25 ns the 4 MHz range)

The model bench (``model`` in signoff/lazgmc.toml) writes a parameter file for
every corner and range from simulations of the blocks there: the unit's DC sweeps
(Gm, offset and curve with its outputs held at vcm, then its output conductance
and curve with its input at vcm), every node's capacitance in both ranges with
the other nodes held (the extracted core included), the buffer's gain and
bandwidth, and the disabled levels. It then compares the model's cutoff with
the transistors' AC at the same corner. Compile with
``iverilog -g2012 model/lazgmc.sv your_testbench.sv``.

Model cutoff against the transistors (model bench) in the same sign-off run, which judges the row ``model_cutoff``.
The model's cutoff comes from a swept tone in Icarus, the transistors' from the
``ac`` bench's deck, both at the corner whose block simulations made the
parameters.

.. list-table::
   :header-rows: 1

   * - corner
     - model, 1 MHz
     - transistors, 1 MHz
     - error, %
     - model, 4 MHz
     - transistors, 4 MHz
     - error, %
   * - tt
     - 0.9807
     - 0.9695
     - 1.16
     - 0.9909
     - 0.9640
     - 2.79
   * - ss_cold
     - 0.9187
     - 0.9078
     - 1.20
     - 0.9345
     - 0.9096
     - 2.73
   * - ss_hot
     - 0.7765
     - 0.7684
     - 1.05
     - 0.7965
     - 0.7725
     - 3.10
   * - ff_cold
     - 1.2730
     - 1.2586
     - 1.14
     - 1.2639
     - 1.2328
     - 2.53
   * - ff_hot
     - 1.0578
     - 1.0443
     - 1.29
     - 1.0493
     - 1.0134
     - 3.54

Trim
----

The code on ``trim6`` to ``trim0`` scales every node capacitance of both
biquads, parasitics included, by the same fraction in either range. The untuned
filter is the default code, which every row of the specification is judged at.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - node capacitance
     - C(code) = C (0.70 + code x 0.65/127)
   * - range
     - 0.70 to 1.35 of the design value (codes 0 to 127)
   * - step
     - 0.51% of the design value
   * - default code
     - 59 (0111011), 1.002 of the design value
   * - cutoff
     - follows 1/C(code); each section's Q holds
   * - switching
     - every trim is a binary-weighted MIM cap with an NMOS switch to vss; the
       1 MHz part's trims switch only in the 1 MHz range

The code figures at codes 0, 59 and 127 are in the table "Trim code figures"
above, and each node's parasitic share in the design notes ("Parasitic share
of every node"). The tuning loop that sets the code is not part of this release,
so the code is a pin driven from outside.

Known limitations
-----------------

The NMOS cascodes sit below their saturation voltage at some corners in the
whole filter's operating point (``headroom`` row, headroom bench, schematics,
in the run named above): the buffer's at every corner (-7.8 mV at ff_cold to
-65.7 mV at ff_hot) and the ``gm`` units' at tt, ss_hot and ff_hot (-61.7 mV
at ff_hot, design review R27 and R28). In a gm unit and in the unity-gain
buffer the output common mode equals the input's, so the input device's VGS
cannot hold its own Vdsat and the cascode's at the fast and hot corners. Every
row of the specification holds with them there, but the DC gain, THD and loop
gains at those corners rest on devices out of their sized region. The noise
stretch row (253.4 uVrms at ss_hot against 250 uVrms) and the offset stretch
row (3.41 mV over 300 samples at tt against 3 mV) are missed. The model reads
2.5 to 3.7 dB less THD than the transistors at 200 mVpp, its cutoff lies 2.5%
to 3.5% above theirs in the 4 MHz range, and it does not carry the charge that
the switched plates bring to the nodes at a range change. The records hold the
attempts at each.

Three trim rows of the project's own are missed at one corner each in the run
named above. Biquad A's Q moves by -3.2% at code 0 and +2.8% at code 127 at
ss_cold in the 4 MHz range against 2%, because the cmfb sense strips' loss grows
with frequency and Cc's lead grows with the wcs passives there; and the cutoff
at code 0 departs from 1/C(code) by -1.2% at ff_hot in the 1 MHz range against
1%, because the nodes' parasitic part does not shrink with the bcs MIM. Node ya
is 65% parasitic in the 4 MHz range, inside the 70% that the trim leaves fixed
but above the half that was aimed at. The trim code is a pin: the tuning loop
that sets it is not part of this release.

Plots
-----

.. image:: response.png

Magnitude response in both ranges at the five corners (transistors, extracted
core; ``ac`` bench of the sign-off run named above).

.. image:: offset_histogram.png

Input-referred offset of the 30 fixed-seed mismatch samples at tt in the
1 MHz range (transistors, extracted core; ``offset`` bench of the same run).

.. image:: thd_amplitude.png

THD at fc/5 against the output amplitude (model lines, from ``make
model-records``), with the transistors' figure at 200 mVpp from the ``thd``
bench of the same sign-off run.

.. image:: noise_density.png

Input-referred noise density at tt in the 1 MHz range (transistors, extracted
core; ``noise`` bench of the same run).

.. image:: biquad_a_layout.png

The drawn first biquad: capbank_a with its trims below, the four ``gm`` units
above it and the three ``cmfb`` on top (``make layout-png``).

.. image:: bias_layout.png

The drawn bias: its mirror rows with dummies at both ends, the enable clamps,
the vcm replica, the rppd strips and the vcm decoupling capacitor (``make
layout-png``).

The plots are drawn by ``make datasheet`` (doc/plots.tcl and gnuplot) from the
files of the last ``signoff run signoff/lazgmc.toml`` and ``make model-records``.
