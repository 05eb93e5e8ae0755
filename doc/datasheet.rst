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

Results as "1 MHz range / 4 MHz range" from ``bash .ci/run`` on commit 8075063 in
a fresh clone (2026-12-25), the sign-off run's values.csv typed out by
``tclsh doc/results_table.tcl`` (the README's table, here in this document's
table form). Every filter bench of that run simulates biquad_a and the bias
from their extractions; the cmfb bench builds its nodes from the schematics of
gm, cmfb and capbank_a and the headroom bench takes the whole filter's
operating point from the schematics, so those two rows are marked schematic.
The run ended in ``SIGNOFF OPEN`` for the filter, with ``headroom`` the one row
in signoff/pending, and in ``SIGNOFF PASS`` for biquad_a, whose cutoff row is
met on the layout at the five corners (0.776 to 1.253 of nominal).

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
     - 0.9662 / 0.9697
     - 0.9063 / 0.9233
     - 0.7653 / 0.7767
     - 1.255 / 1.243
     - 1.042 / 1.016
   * - rejection (extracted core)
     - dB
     - 73.21 / 73.64
     - 75.4 / 74.71
     - 81.14 / 81.75
     - 64.29 / 64.83
     - 70.19 / 72.07
   * - dc_gain (extracted core)
     - dB
     - -0.4448 / -0.4449
     - -0.4012 / -0.4014
     - -0.5492 / -0.5494
     - -0.3614 / -0.3614
     - -0.6195 / -0.6195
   * - offset (extracted core)
     - mV
     - 2.963 / 2.963
     - 3.261 / 3.261
     - 2.972 / 2.972
     - 2.999 / 2.999
     - 2.82 / 2.82
   * - thd (extracted core)
     - dBc
     - -51.11 / -50.01
     - -56.07 / -55.6
     - -49.46 / -48.09
     - -52.02 / -50.72
     - -43.39 / -42.73
   * - cmfb_pm (schematic)
     - deg
     - 67.98 / 65.34
     - 72.02 / 63.78
     - 69.49 / 68.24
     - 66.52 / 62.27
     - 64.13 / 69.16
   * - power (extracted core)
     - mW
     - 0.7176 / 0.7177
     - - / -
     - - / -
     - - / -
     - - / -
   * - offset_stretch (extracted core)
     - mV
     - 2.963 / 2.963
     - - / -
     - - / -
     - - / -
     - - / -
   * - noise (extracted core)
     - uVrms
     - 182.7 / -
     - 179.6 / -
     - 253.7 / -
     - 133.1 / -
     - 181 / -
   * - function_tt (extracted core)
     - dB
     - -0.4883 / -0.504
     - - / -
     - - / -
     - - / -
     - - / -
   * - function_rejection_tt (extracted core)
     - dB
     - 73.78 / 74.07
     - - / -
     - - / -
     - - / -
     - - / -
   * - function (extracted core)
     - dB
     - -0.4883 / -0.504
     - -0.4167 / -0.4509
     - -0.6012 / -0.6213
     - -0.4134 / -0.426
     - -0.7457 / -0.7476
   * - function_rejection (extracted core)
     - dB
     - 73.78 / 74.07
     - 75.82 / 75.01
     - 81.68 / 82.07
     - 64.81 / 65.26
     - 72.29 / 73.9
   * - buffer_pm_dm (extracted core)
     - deg
     - 78.05 / 78.75
     - 78.39 / 79.17
     - 79.69 / 80.28
     - 75.65 / 76.59
     - 77.51 / 78.19
   * - buffer_pm_cm (extracted core)
     - deg
     - 55.64 / 57.42
     - 56.03 / 57.89
     - 58.16 / 59.84
     - 52.53 / 54.56
     - 55.52 / 57.27
   * - model_cutoff (extracted core)
     - %
     - 0.7753 / 0.6814
     - 1.094 / 1.254
     - 0.8716 / 0.8715
     - 0.7045 / 0.4131
     - 0.5948 / 0.6977
   * - headroom (schematic)
     - mV
     - -26.32
     - -41.45
     - -50.51
     - -7.758
     - -65.66
   * - idd_off (extracted core)
     - uA
     - 0.03408
     - -
     - -
     - -
     - -
   * - off_outp (extracted core)
     - mV
     - 0.0004955
     - 2.127e-5
     - 0.002372
     - 0.0001462
     - 0.02677
   * - off_outn (extracted core)
     - mV
     - 0.0004955
     - 2.127e-5
     - 0.002372
     - 0.0001462
     - 0.02677
   * - off_vcm (extracted core)
     - mV
     - 2.362e-5
     - 6.419e-6
     - 0.0001597
     - 6.829e-5
     - 0.001598

The offset row is the sigma of 30 fixed-seed mismatch samples. The offset
stretch row is met at tt (2.96 mV against 3 mV); the noise stretch row is
missed at ss_hot (253.7 uVrms against 250 uVrms; doc/records.rst, "Stretch
attempts"). The headroom row is missed at every corner (Known limitations).

Extra figures
-------------

The tables below are typed out by ``tclsh doc/datasheet_tables.tcl`` from the
same sign-off run (``main``, ``ac``, ``buffer``, ``powerdown``, ``headroom`` and
``model`` benches) and from ``make model-records`` in the first CI clone of
the same day, on commit e34f294, whose sources differ from 8075063 only in two
planted-fault patches (doc/records.rst, "Model records").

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
     - 3.17 / 2.58
     - 3.54 / 2.93
     - 3.69 / 2.96
     - 3.39 / 2.27
     - 2.79 / 2.21
   * - supply current disabled (iref included), uA
     - 10.04 / 10.05
     - 10.00 / 10.00
     - 10.14 / 10.15
     - 10.02 / 10.01
     - 11.30 / 11.32
   * - group delay at fc/10, us
     - 0.4316 / 0.1116
     - 0.4590 / 0.1160
     - 0.5457 / 0.1392
     - 0.3318 / 0.0871
     - 0.3994 / 0.1066
   * - largest group delay from fc/10 to fc, us
     - 0.6462 / 0.1621
     - 0.6890 / 0.1674
     - 0.8075 / 0.1998
     - 0.4788 / 0.1249
     - 0.5854 / 0.1527
   * - buffer closed-loop bandwidth, MHz
     - 55.6 / 55.6
     - 60.9 / 60.9
     - 41.8 / 41.8
     - 78.1 / 78.1
     - 51.9 / 51.9
   * - biquad A f0, x nominal
     - 0.9725 / 0.9897
     - 0.9179 / 0.9707
     - 0.7768 / 0.8062
     - 1.2541 / 1.2469
     - 1.0557 / 1.0220
   * - biquad A Q (ideal 0.541)
     - 0.542 / 0.541
     - 0.538 / 0.525
     - 0.539 / 0.535
     - 0.545 / 0.548
     - 0.544 / 0.555
   * - biquad B f0, x nominal
     - 0.9624 / 0.9605
     - 0.9030 / 0.9193
     - 0.7663 / 0.7731
     - 1.2447 / 1.2255
     - 1.0515 / 1.0185
   * - biquad B Q (ideal 1.307)
     - 1.303 / 1.297
     - 1.304 / 1.291
     - 1.292 / 1.286
     - 1.310 / 1.307
     - 1.274 / 1.268
   * - largest deviation from Butterworth up to fc, own cutoff, dB
     - 0.092 / 0.060
     - 0.087 / 0.108
     - 0.048 / 0.098
     - 0.133 / 0.079
     - 0.032 / 0.143
   * - deviation from Butterworth at 2 fc, own cutoff, dB
     - 0.028 / 0.391
     - 0.020 / 0.605
     - 0.171 / 0.623
     - -0.102 / 0.149
     - 0.404 / 0.620
   * - PSRR at 100 kHz, dB
     - 89.4 / 89.6
     - 89.8 / 90.0
     - 88.3 / 88.6
     - 90.8 / 90.9
     - 89.3 / 89.4
   * - PSRR at fc, dB
     - 69.4 / 58.6
     - 69.8 / 58.7
     - 68.4 / 57.8
     - 70.6 / 59.9
     - 69.2 / 59.0
   * - CMRR at 100 kHz, dB
     - 95.1 / 97.9
     - 94.1 / 96.3
     - 94.6 / 98.1
     - 95.8 / 97.9
     - 97.1 / 101.8
   * - CMRR at fc, dB
     - 76.3 / 70.5
     - 75.3 / 67.9
     - 75.7 / 70.4
     - 77.1 / 70.0
     - 78.6 / 72.7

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
     - 1.40 / 1.31
     - 1.53 / 1.43
     - 1.52 / 1.41
     - 1.30 / 1.24
     - 1.26 / 1.20
   * - xa common mode within 10 mV, us
     - 4.78 / 3.18
     - 5.22 / 3.07
     - 5.51 / 3.07
     - 4.08 / 2.87
     - 4.22 / 2.78
   * - ya common mode within 10 mV, us
     - 3.45 / 2.34
     - 3.93 / 2.62
     - 3.97 / 2.70
     - 3.00 / 2.04
     - 2.92 / 2.09
   * - xb common mode within 10 mV, us
     - 2.84 / 2.61
     - 3.10 / 2.91
     - 3.26 / 3.05
     - 2.46 / 2.24
     - 2.49 / 2.19
   * - yb common mode within 10 mV, us
     - 3.70 / 2.59
     - 3.54 / 2.93
     - 3.69 / 2.96
     - 3.40 / 2.27
     - 2.79 / 2.20
   * - output common mode within 10 mV, us
     - 3.17 / 2.58
     - 3.54 / 2.93
     - 3.69 / 2.96
     - 3.39 / 2.27
     - 2.79 / 2.21
   * - largest node common-mode overshoot, mV
     - 490 / 375
     - 387 / 371
     - 364 / 316
     - 534 / 398
     - 332 / 232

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
     - 0.034
     - 0.000
     - 0.108
     - 0.007
     - 1.147
   * - supply current, iref source on, uA
     - 10.04
     - 10.00
     - 10.14
     - 10.01
     - 11.32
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
     - 0.383
   * - filter nodes, held by leakage only, highest, mV
     - 18.2
     - 37.0
     - 7.8
     - 42.1
     - 8.0
   * - largest slew of the driven lines in the windows, uV/us
     - 0.73
     - 0.91
     - 1.19
     - 1.18
     - 0.40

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
both rms. The transistors distort 2 to 3.5 dB more than the model at 200 mVpp,
so the dynamic range of the transistors is 1 to 2 dB lower.

.. list-table::
   :header-rows: 1

   * - figure
     - 1 MHz
     - 4 MHz
     - source
   * - THD at 200 mVpp out, fc/5, dBc
     - -51.11
     - -50.01
     - transistors, extracted core
   * - THD at 200 mVpp out, fc/5, dBc
     - -53.45
     - -53.52
     - model
   * - output at 1% THD, Vpp differential
     - 0.434
     - 0.436
     - model
   * - IM3, two tones of 114 mVpp in at 0.45 and 0.55 fc, dBc
     - -54.60
     - -54.68
     - model
   * - output IP3, Vpp differential
     - 2.52
     - 2.55
     - model
   * - input-referred noise over 1 kHz to fc, uVrms
     - 182.7
     - 341.0
     - transistors, extracted core
   * - dynamic range, dB
     - 58.9
     - 53.5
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
     - 0.9737
     - 0.9662
     - 0.78
     - 0.9763
     - 0.9697
     - 0.68
   * - ss_cold
     - 0.9162
     - 0.9063
     - 1.09
     - 0.9349
     - 0.9233
     - 1.25
   * - ss_hot
     - 0.7720
     - 0.7653
     - 0.87
     - 0.7834
     - 0.7767
     - 0.87
   * - ff_cold
     - 1.2639
     - 1.2551
     - 0.70
     - 1.2482
     - 1.2430
     - 0.41
   * - ff_hot
     - 1.0479
     - 1.0417
     - 0.59
     - 1.0229
     - 1.0158
     - 0.70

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
stretch row (253.7 uVrms at ss_hot against 250 uVrms) is missed. The model
reads 2 to 3.5 dB less THD than the transistors at 200 mVpp and does not carry
the charge that the switched plates bring to the nodes at a range change.
doc/records.rst holds the attempts at each.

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
