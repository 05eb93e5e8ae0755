lazgmc datasheet
================

lazgmc is a fully differential fourth-order Butterworth low-pass filter for one
baseband path (I or Q) of a narrowband direct-conversion receiver on IHP SG13G2.
It is built from one gm-C unit, a degenerated NMOS pair with cascoded PMOS loads
and common-mode feedback, used eight times in two biquads (Q of 0.541 and
1.307, where two units of the first share one common-mode loop; the second
biquad's units carry a larger phase-lead capacitor for its higher Q, and its
input unit a shorter degeneration resistor that centres the passband gain) and
followed by a source-follower buffer. The range pin switches unit MIM capacitors onto every filter node, which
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

Results as "1 MHz range / 4 MHz range" from ``bash .ci/run`` on commit 154b778 in
a fresh clone (2026-12-26), the sign-off run's values.csv typed out by
``tclsh doc/results_table.tcl`` (the README's table, here in this document's
table form). Every row is judged at the default trim code 59. Every filter
bench of that run simulates biquad_a and the bias from their extractions; the
cmfb bench builds its nodes from the schematics of gm, cmfb and capbank_a and
the headroom bench takes the whole filter's operating point from the
schematics, so those two rows are marked schematic. The run ended in ``SIGNOFF
OPEN`` for the filter, with ``headroom`` and ``trim_fc_code0`` in
signoff/pending, and in ``SIGNOFF PASS`` for biquad_a, whose cutoff row is met
on the layout at the five corners (0.777 to 1.252 of nominal).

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
     - 0.9688 / 0.9614
     - 0.9074 / 0.9069
     - 0.7678 / 0.77
     - 1.258 / 1.229
     - 1.043 / 1.011
   * - rejection (extracted core)
     - dB
     - 73.18 / 73.37
     - 75.32 / 73.9
     - 81.06 / 81.05
     - 64.3 / 64.9
     - 70.19 / 72.18
   * - dc_gain (extracted core)
     - dB
     - -0.1369 / -0.1371
     - -0.09066 / -0.09071
     - -0.2771 / -0.2773
     - -0.05636 / -0.0564
     - -0.2277 / -0.2277
   * - offset (extracted core)
     - mV
     - 3.032 / 3.032
     - 3.301 / 3.301
     - 3.074 / 3.074
     - 3.036 / 3.036
     - 2.902 / 2.902
   * - thd (extracted core)
     - dBc
     - -51.96 / -49.89
     - -55.61 / -54.87
     - -47.75 / -46.24
     - -53.14 / -50.98
     - -43.16 / -41.66
   * - cmfb_pm (schematic)
     - deg
     - 67.91 / 61.79
     - 71.94 / 58.75
     - 69.43 / 63.79
     - 66.45 / 60.58
     - 64.19 / 68
   * - power (extracted core)
     - mW
     - 0.7171 / 0.7172
     - - / -
     - - / -
     - - / -
     - - / -
   * - offset_stretch (extracted core)
     - mV
     - 3.032 / 3.032
     - - / -
     - - / -
     - - / -
     - - / -
   * - noise (extracted core)
     - uVrms
     - 179.5 / -
     - 176 / -
     - 248.4 / -
     - 130.9 / -
     - 178.4 / -
   * - function_tt (extracted core)
     - dB
     - -0.1733 / -0.1819
     - - / -
     - - / -
     - - / -
     - - / -
   * - function_rejection_tt (extracted core)
     - dB
     - 73.65 / 73.94
     - - / -
     - - / -
     - - / -
     - - / -
   * - function (extracted core)
     - dB
     - -0.1733 / -0.1819
     - -0.1124 / -0.1424
     - -0.3446 / -0.3525
     - -0.1011 / -0.1097
     - -0.3478 / -0.3464
   * - function_rejection (extracted core)
     - dB
     - 73.65 / 73.94
     - 75.73 / 74.19
     - 81.44 / 81.58
     - 64.77 / 65.38
     - 71.21 / 73.14
   * - buffer_pm_dm (extracted core)
     - deg
     - 77.92 / 78.45
     - 78.64 / 79.16
     - 79.67 / 80.08
     - 75.59 / 76.34
     - 77.42 / 77.9
   * - buffer_pm_cm (extracted core)
     - deg
     - 55.38 / 56.79
     - 55.84 / 57.23
     - 57.73 / 59
     - 52.46 / 54.1
     - 55.2 / 56.57
   * - model_cutoff (extracted core)
     - %
     - 0.8278 / 1.643
     - 0.8867 / 1.352
     - 0.8145 / 2.013
     - 0.816 / 1.297
     - 1.055 / 2.576
   * - headroom (schematic)
     - mV
     - -15.91
     - 27.75
     - -25.05
     - 2.484
     - -62.34
   * - idd_off (extracted core)
     - uA
     - 0.03901
     - -
     - -
     - -
     - -
   * - off_outp (extracted core)
     - mV
     - 0.0004937
     - 2.137e-5
     - 0.00237
     - 0.0001458
     - 0.02671
   * - off_outn (extracted core)
     - mV
     - 0.0004937
     - 2.137e-5
     - 0.00237
     - 0.0001458
     - 0.02671
   * - off_vcm (extracted core)
     - mV
     - 2.64e-5
     - 5.775e-6
     - 0.000153
     - 7.092e-5
     - 0.00161
   * - trim_fc_code0 (extracted core)
     - %
     - -0.579 / 0.1688
     - -0.5909 / 0.3132
     - -0.4653 / 0.7347
     - -0.8444 / -0.5565
     - -1.218 / -0.8755
   * - trim_fc_code127 (extracted core)
     - %
     - 0.4625 / 0.1863
     - 0.3569 / 0.02864
     - 0.3575 / -0.05478
     - 0.4864 / 0.6047
     - 0.853 / 0.9387
   * - trim_q_a_code0 (extracted core)
     - %
     - -0.4362 / 0.1675
     - -0.8893 / -1.438
     - -0.6143 / -0.4021
     - -0.2843 / 0.802
     - -0.1601 / 1.683
   * - trim_q_a_code127 (extracted core)
     - %
     - 0.469 / 0.6123
     - 0.7292 / 1.658
     - 0.5816 / 1.033
     - 0.3525 / 0.1852
     - 0.387 / -0.3583
   * - trim_q_b_code0 (extracted core)
     - %
     - -0.9394 / 0.1983
     - -1.406 / -1.337
     - -0.9431 / 0.1869
     - -1.098 / 0.2136
     - -1.025 / 1.315
   * - trim_q_b_code127 (extracted core)
     - %
     - 0.7454 / 0.6154
     - 0.7932 / 1.563
     - 0.7616 / 0.7732
     - 0.6236 / 0.482
     - 1.002 / 0.0463

The offset row is the sigma of 30 fixed-seed mismatch samples. The offset
stretch row is missed at tt: 3.03 mV over these 30 samples and 3.22 mV over
300 (``signoff sim signoff/lazgmc.toml offset --corner tt --at fc_mhz=1
--samples 300`` on commit fe4e834). The samples are drawn afresh whenever a
device is added anywhere, so a 30-sample sigma moves by about 13% between
commits without any change to matching (4.23 mV on commit ef7e52c, where 300
samples gave 3.41 mV). The noise stretch row is met (248.4 uVrms at ss_hot
against 250 uVrms). The headroom row is missed at four corners and the cutoff's
tracking at code 0 at ff_hot in the 1 MHz range (Known limitations).

Extra figures
-------------

The tables below are typed out by ``tclsh doc/datasheet_tables.tcl`` from the
same sign-off run (``main``, ``ac``, ``buffer``, ``powerdown``, ``headroom`` and
``model`` benches) and from ``make model-records`` on commit fe4e834, whose
netlists differ from that run's only in ngspice's rshunt (records, "Model
records").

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
     - 3.80 / 2.62
     - 3.57 / 2.89
     - 3.72 / 3.00
     - 3.44 / 2.29
     - 2.81 / 2.25
   * - supply current disabled (iref included), uA
     - 10.05 / 10.05
     - 10.00 / 10.00
     - 10.15 / 10.15
     - 10.03 / 10.02
     - 11.52 / 11.55
   * - group delay at fc/10, us
     - 0.4292 / 0.1104
     - 0.4564 / 0.1148
     - 0.5425 / 0.1379
     - 0.3301 / 0.0861
     - 0.3975 / 0.1056
   * - largest group delay from fc/10 to fc, us
     - 0.6428 / 0.1631
     - 0.6836 / 0.1666
     - 0.8031 / 0.2015
     - 0.4755 / 0.1266
     - 0.5822 / 0.1547
   * - buffer closed-loop bandwidth, MHz
     - 55.1 / 55.1
     - 60.5 / 60.5
     - 41.0 / 41.0
     - 77.6 / 77.6
     - 50.2 / 50.2
   * - biquad A f0, x nominal
     - 0.9722 / 0.9638
     - 0.9182 / 0.9455
     - 0.7772 / 0.7856
     - 1.2529 / 1.2140
     - 1.0554 / 0.9972
   * - biquad A Q (ideal 0.541)
     - 0.544 / 0.555
     - 0.539 / 0.536
     - 0.540 / 0.547
     - 0.547 / 0.563
     - 0.545 / 0.570
   * - biquad B f0, x nominal
     - 0.9702 / 0.9683
     - 0.9111 / 0.9311
     - 0.7727 / 0.7786
     - 1.2546 / 1.2359
     - 1.0600 / 1.0240
   * - biquad B Q (ideal 1.307)
     - 1.295 / 1.266
     - 1.294 / 1.235
     - 1.286 / 1.259
     - 1.303 / 1.268
     - 1.266 / 1.248
   * - largest deviation from Butterworth up to fc, own cutoff, dB
     - 0.083 / 0.055
     - 0.065 / 0.085
     - 0.039 / 0.041
     - 0.122 / 0.079
     - 0.059 / 0.137
   * - deviation from Butterworth at 2 fc, own cutoff, dB
     - 0.012 / 0.145
     - 0.050 / 0.616
     - 0.158 / 0.361
     - -0.117 / -0.025
     - 0.422 / 0.281
   * - PSRR at 100 kHz, no mismatch, dB
     - 84.5 / 84.2
     - 84.8 / 84.5
     - 83.3 / 83.0
     - 85.8 / 85.5
     - 84.4 / 84.0
   * - PSRR at fc, no mismatch, dB
     - 64.6 / 52.2
     - 64.9 / 52.5
     - 63.4 / 51.1
     - 66.0 / 53.6
     - 64.5 / 52.2
   * - CMRR at 100 kHz, no mismatch, dB
     - 94.0 / 93.5
     - 93.1 / 92.6
     - 93.4 / 92.7
     - 94.8 / 94.3
     - 95.5 / 94.6
   * - CMRR at fc, no mismatch, dB
     - 74.9 / 62.5
     - 74.1 / 61.6
     - 74.3 / 62.0
     - 75.6 / 63.0
     - 76.4 / 63.9

Biquad B's f0 and Q and the deviations from Butterworth come from biquad B's
cmfb schematic, whose wire-load estimate leaves out the drawn sense strips'
loss. With the drawn cmfb, biquad B's Q in the 4 MHz range is lower and the
deviation from Butterworth larger (Known limitations).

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
     - 1.3786 / 1.3785
     - 1.2911 / 1.3021
     - 1.0939 / 1.1103
     - 1.7849 / 1.7500
     - 1.4754 / 1.4346
   * - cutoff at code 59 (default), x nominal
     - 0.9688 / 0.9614
     - 0.9074 / 0.9069
     - 0.7678 / 0.7700
     - 1.2576 / 1.2295
     - 1.0434 / 1.0111
   * - cutoff at code 127, x nominal
     - 0.7223 / 0.7149
     - 0.6759 / 0.6733
     - 0.5719 / 0.5712
     - 0.9379 / 0.9180
     - 0.7810 / 0.7575
   * - code 0 cutoff against 1/C(code), %
     - -0.58 / 0.17
     - -0.59 / 0.31
     - -0.47 / 0.73
     - -0.84 / -0.56
     - -1.22 / -0.88
   * - code 127 cutoff against 1/C(code), %
     - 0.46 / 0.19
     - 0.36 / 0.03
     - 0.36 / -0.05
     - 0.49 / 0.60
     - 0.85 / 0.94
   * - biquad A f0 at code 0, x nominal
     - 1.3910 / 1.3779
     - 1.3220 / 1.3834
     - 1.1156 / 1.1369
     - 1.7868 / 1.7119
     - 1.4993 / 1.3878
   * - biquad A f0 at code 127, x nominal
     - 0.7202 / 0.7109
     - 0.6779 / 0.6878
     - 0.5746 / 0.5752
     - 0.9302 / 0.9030
     - 0.7852 / 0.7481
   * - biquad A Q at code 0
     - 0.541 / 0.556
     - 0.534 / 0.528
     - 0.537 / 0.545
     - 0.545 / 0.568
     - 0.544 / 0.579
   * - biquad A Q at code 127
     - 0.546 / 0.558
     - 0.543 / 0.545
     - 0.543 / 0.552
     - 0.549 / 0.564
     - 0.547 / 0.568
   * - biquad B f0 at code 0, x nominal
     - 1.3921 / 1.3901
     - 1.3119 / 1.3559
     - 1.1099 / 1.1247
     - 1.7975 / 1.7602
     - 1.5142 / 1.4422
   * - biquad B f0 at code 127, x nominal
     - 0.7193 / 0.7166
     - 0.6743 / 0.6834
     - 0.5723 / 0.5740
     - 0.9313 / 0.9194
     - 0.7876 / 0.7666
   * - biquad B Q at code 0
     - 1.283 / 1.268
     - 1.276 / 1.218
     - 1.274 / 1.261
     - 1.289 / 1.271
     - 1.253 / 1.265
   * - biquad B Q at code 127
     - 1.305 / 1.273
     - 1.304 / 1.254
     - 1.296 / 1.269
     - 1.311 / 1.274
     - 1.278 / 1.249
   * - largest deviation from Butterworth up to fc at code 0, dB
     - 0.034 / 0.102
     - 0.022 / 0.218
     - 0.036 / 0.110
     - 0.066 / 0.116
     - 0.129 / 0.167
   * - largest deviation from Butterworth up to fc at code 127, dB
     - 0.118 / 0.114
     - 0.115 / 0.048
     - 0.070 / 0.088
     - 0.161 / 0.126
     - 0.035 / 0.122
   * - fc(1 MHz) / fc(4 MHz) at the default code
     - 0.9924 / 0.9924
     - 0.9994 / 0.9994
     - 1.0030 / 1.0029
     - 0.9776 / 0.9776
     - 0.9690 / 0.9690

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
     - 1.42 / 1.32
     - 1.54 / 1.45
     - 1.54 / 1.42
     - 1.32 / 1.25
     - 1.27 / 1.20
   * - xa common mode within 10 mV, us
     - 4.81 / 3.25
     - 5.25 / 3.11
     - 5.54 / 3.11
     - 4.11 / 2.92
     - 4.25 / 2.83
   * - ya common mode within 10 mV, us
     - 3.44 / 2.45
     - 3.94 / 2.68
     - 3.96 / 2.79
     - 3.00 / 2.12
     - 2.90 / 2.18
   * - xb common mode within 10 mV, us
     - 2.83 / 2.62
     - 3.08 / 2.97
     - 3.24 / 3.05
     - 2.46 / 2.27
     - 2.49 / 2.21
   * - yb common mode within 10 mV, us
     - 3.82 / 2.62
     - 3.57 / 2.90
     - 3.73 / 3.01
     - 3.44 / 2.29
     - 2.81 / 2.24
   * - output common mode within 10 mV, us
     - 3.80 / 2.62
     - 3.57 / 2.89
     - 3.72 / 3.00
     - 3.44 / 2.29
     - 2.81 / 2.25
   * - largest node common-mode overshoot, mV
     - 496 / 378
     - 386 / 367
     - 362 / 309
     - 550 / 407
     - 343 / 232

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
     - 0.039
     - 0.001
     - 0.114
     - 0.015
     - 1.385
   * - supply current, iref source on, uA
     - 10.05
     - 10.00
     - 10.15
     - 10.02
     - 11.56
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
     - 0.001
   * - PMOS gate lines vbp, vbpc and the buffer's below vdd, largest, mV
     - 0.016
     - 0.001
     - 0.065
     - 0.003
     - 0.382
   * - filter nodes, held by leakage only, highest, mV
     - 18.6
     - 38.1
     - 7.9
     - 44.4
     - 7.6
   * - largest slew of the driven lines in the windows, uV/us
     - 0.50
     - 1.22
     - 0.77
     - 0.88
     - 0.44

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
     - -6.9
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
     - -6.7
     - -6.3
     - -2.0
     - -1.0
   * - yb, mV
     - -3.8
     - -6.7
     - -6.3
     - -2.0
     - -1.0
   * - out, mV
     - -2.0
     - -7.6
     - -6.6
     - 1.1
     - 4.3

The headroom bench takes the operating point of the whole filter from the
schematics, since the extraction adds capacitance only.

The headroom bench also prints the least margin of the buffer's cascodes and of
the ``gm`` cascodes, each unit's output conductance over its Gm, which that
room sets, and g1's Gm in biquad B over the others'; the model bench prints
each x node's conductance at 2 MHz and 8 MHz in the 4 MHz range, the span of
the trim code (same sign-off run).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - buffer cascodes, least VDS less Vdsat, mV (schematic)
     - 26.4
     - 27.8
     - -7.3
     - 50.6
     - -46.9
   * - gm cascodes, least VDS less Vdsat, mV (schematic)
     - -15.9
     - 50.6
     - -25.1
     - 2.5
     - -62.3
   * - unit output conductance over Gm, % (schematic)
     - 0.98
     - 0.83
     - 1.13
     - 0.85
     - 1.56
   * - gm_g1's Gm over the unit's (schematic)
     - 1.033
     - 1.036
     - 1.032
     - 1.035
     - 1.030
   * - xa conductance at 2 / 8 MHz, uS (extracted core)
     - 3.23 / 7.13
     - 3.00 / 7.49
     - 3.24 / 8.11
     - 3.36 / 6.86
     - 4.41 / 8.17
   * - xb conductance at 2 / 8 MHz, uS (schematic)
     - 2.36 / 2.81
     - 2.07 / 2.54
     - 2.29 / 2.82
     - 2.53 / 3.02
     - 3.58 / 4.11

Figures at tt from the model records. The noise over 1 kHz to 4 MHz is a copy of the ``noise`` bench
swept to 5 MHz; the dynamic range is the input at 1% THD (model) over that noise,
both rms. The transistors distort 1.6 to 3.9 dB more than the model at 200 mVpp,
so the dynamic range of the transistors is 1 to 2 dB lower.

.. list-table::
   :header-rows: 1

   * - figure
     - 1 MHz
     - 4 MHz
     - source
   * - THD at 200 mVpp out, fc/5, dBc
     - -51.96
     - -49.90
     - transistors, extracted core
   * - THD at 200 mVpp out, fc/5, dBc
     - -53.56
     - -53.76
     - model
   * - output at 1% THD, Vpp differential
     - 0.430
     - 0.421
     - model
   * - IM3, two tones of 114 mVpp in at 0.45 and 0.55 fc, dBc
     - -54.67
     - -54.52
     - model
   * - output IP3, Vpp differential
     - 2.48
     - 2.42
     - model
   * - input-referred noise over 1 kHz to fc, uVrms
     - 179.5
     - 333.7
     - transistors, extracted core
   * - dynamic range, dB
     - 58.7
     - 53.1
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
     - 0.9768
     - 0.9688
     - 0.83
     - 0.9772
     - 0.9614
     - 1.64
   * - ss_cold
     - 0.9154
     - 0.9074
     - 0.89
     - 0.9191
     - 0.9069
     - 1.35
   * - ss_hot
     - 0.7740
     - 0.7678
     - 0.81
     - 0.7855
     - 0.7700
     - 2.01
   * - ff_cold
     - 1.2679
     - 1.2576
     - 0.82
     - 1.2454
     - 1.2294
     - 1.30
   * - ff_hot
     - 1.0545
     - 1.0434
     - 1.05
     - 1.0371
     - 1.0111
     - 2.58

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
     - follows 1/C(code); each section's Q holds, with biquad B's cmfb from
       its schematic (Known limitations)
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
in the run named above): the ``gm`` units' at tt, ss_hot and ff_hot (-62.3 mV
at ff_hot, design review R27, R28 and R50) and the buffer's at ss_hot and
ff_hot (-7.3 and -46.9 mV, R48). In a gm unit and in the unity-gain buffer the
output common mode equals the input's, so the input device's VGS cannot hold
its own Vdsat and the cascode's at the fast and hot corners. Every row of the
specification holds with them there, but the DC gain, THD and loop gains at
those corners rest on devices out of their sized region; the units' output
conductance rises to 1.56% of Gm at ff_hot, against 0.83% at ss_cold. The
offset stretch row (3.22 mV over 300 samples at tt against 3 mV) is missed.
The model reads 1.6 to 3.9 dB less THD than the transistors at 200 mVpp, its
cutoff lies 1.3% to 2.6% above theirs in the 4 MHz range, it gives every unit
one Gm, so g1 of biquad B (``gm_g1``, 3% more Gm) and with it the transistors'
centred DC gain are not in it (its DC gain reads 0.72 to 0.80 dB below the
transistors' at the five corners in the 4 MHz range, model bench), and
it does not carry the charge that the switched plates bring to the nodes at a
range change. The records hold the attempts at each.

One trim row of the project's own is missed: the cutoff at code 0 departs from
1/C(code) by -1.22% at ff_hot in the 1 MHz range against 1% (and by up to
-1.24% at the fast, hot crossings), because the nodes' parasitic part does not
shrink with the bcs MIM. With biquad B's cmfb from its schematic, which every
filter bench of the project simulates, each section's Q holds within 1.9% of
the default code's over codes 0 and 127 at every corner and crossing, since
biquad A's units carry a smaller Cc than biquad B's (design notes, "Biquad A's
Q over the trim code"). That schematic's wire-load estimate leaves out the
drawn sense strips' loss. With the drawn cmfb cell's extraction in biquad B
instead (``signoff sim`` of the ac bench at ss_cold in the 4 MHz range and at
ff_hot in both ranges, on commit fffcc95, with a configuration the project does
not keep), ``trim_q_b_code0`` and ``trim_q_b_code127`` fail at ss_cold in the
4 MHz range, ``trim_fc_code127`` fails at ff_hot in both ranges, and the listed
``trim_fc_code0`` misses at ff_hot in both ranges, by more than its pending row
says. Node ya is 65% parasitic in the 4 MHz range, inside the 70% that
the trim leaves fixed but above the half that was aimed at. Node xa's
conductance still grows from about 3.2 uS at 2 MHz to 7.1 uS at 8 MHz at tt
(extracted), mostly from the cmfb sense strips, whose loss no practical change
of the rppd strips removes (design notes, "Sense strips' loss over
frequency"). The trim code is a pin: the tuning loop that sets it is not part
of this release.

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
above it and the three ``cmfb`` on top, every transistor row of ``gm`` and
``cmfb`` ending in a dummy at both ends (``make layout-png``).

.. image:: bias_layout.png

The drawn bias: its mirror rows with dummies at both ends, the enable clamps,
the vcm replica, the rppd strips and the vcm decoupling capacitor (``make
layout-png``).

The plots are drawn by ``make datasheet`` (doc/plots.tcl and gnuplot) from the
files of the last ``signoff run signoff/lazgmc.toml`` and ``make model-records``.
