lazgmc datasheet
================

lazgmc is a fully differential fourth-order Butterworth low-pass filter for one
baseband path (I or Q) of a narrowband direct-conversion receiver on IHP SG13G2.
It is built from one gm-C unit, a degenerated NMOS pair with cascoded PMOS loads
and its own common-mode feedback, used eight times in two biquads (Q of 0.541
and 1.307) and followed by a source-follower buffer. The range pin switches unit
MIM capacitors onto every filter node, which sets the cutoff to 1 MHz or 4 MHz,
and the offset stays low without trim because every device that reaches the
output is sized for matching from the project's own gm/ID tables.

Every figure below names the run that made it and whether it comes from the
transistors with the first biquad extracted from its layout (marked *extracted
core*; the bias, the second biquad and the buffer are simulated from their
schematics) or from the real-number model.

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
   * - ``enable``
     - in
     - 1 turns the filter on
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
   * - ``offset_stretch`` (stretch)
     - at most 3 mV
     - as offset, at tt
   * - ``noise`` (stretch)
     - at most 250 uVrms
     - input-referred, 1 kHz to 1 MHz, 1 MHz range

Results as "1 MHz range / 4 MHz range" from ``bash .ci/run`` on commit 6a8969c in
a fresh clone (2026-12-25), the sign-off run's values.csv typed out by
``tclsh doc/results_table.tcl`` (the README's table, here in this document's
table form). Every filter bench of that run simulates biquad_a from its
extraction. The run ended in ``SIGNOFF PASS`` for the filter.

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
     - 0.9687 / 0.9733
     - 0.9081 / 0.9242
     - 0.7664 / 0.7779
     - 1.259 / 1.248
     - 1.044 / 1.02
   * - rejection (extracted core)
     - dB
     - 71.72 / 72.09
     - 73.88 / 73.09
     - 79.64 / 80.13
     - 62.83 / 63.39
     - 68.83 / 70.73
   * - dc_gain (extracted core)
     - dB
     - -0.4238 / -0.4238
     - -0.4039 / -0.404
     - -0.5298 / -0.53
     - -0.3526 / -0.3527
     - -0.4503 / -0.4503
   * - offset (extracted core)
     - mV
     - 3.309 / 3.309
     - 3.631 / 3.631
     - 3.323 / 3.323
     - 3.343 / 3.343
     - 3.125 / 3.125
   * - thd (extracted core)
     - dBc
     - -52.69 / -51.36
     - -56.67 / -56.39
     - -49.76 / -48.37
     - -54.35 / -52.9
     - -42.91 / -41.68
   * - cmfb_pm (extracted core)
     - deg
     - 68.47 / 63.27
     - 72.67 / 58.69
     - 69.86 / 66.1
     - 67.16 / 60.85
     - 64.39 / 68.51
   * - power (extracted core)
     - mW
     - 0.7232 / 0.7233
     - - / -
     - - / -
     - - / -
     - - / -
   * - offset_stretch (extracted core)
     - mV
     - 3.309 / 3.309
     - - / -
     - - / -
     - - / -
     - - / -
   * - noise (extracted core)
     - uVrms
     - 183.2 / -
     - 180 / -
     - 253.4 / -
     - 133.6 / -
     - 181.1 / -
   * - function_tt (extracted core)
     - dB
     - -0.5125 / -0.5743
     - - / -
     - - / -
     - - / -
     - - / -
   * - function_rejection_tt (extracted core)
     - dB
     - 72.16 / 72.37
     - - / -
     - - / -
     - - / -
     - - / -
   * - function (extracted core)
     - dB
     - -0.5125 / -0.5743
     - -0.4839 / -0.5687
     - -0.6624 / -0.7496
     - -0.4261 / -0.4679
     - -0.6148 / -0.6569
   * - function_rejection (extracted core)
     - dB
     - 72.16 / 72.37
     - 74.23 / 73.26
     - 79.99 / 80.26
     - 63.27 / 63.67
     - 71.16 / 72.63
   * - buffer_pm_dm (extracted core)
     - deg
     - 78.01 / 78.7
     - 78.48 / 79.24
     - 79.69 / 80.27
     - 75.64 / 76.57
     - 77.44 / 78.07
   * - buffer_pm_cm (extracted core)
     - deg
     - 55.58 / 57.37
     - 55.98 / 57.84
     - 58.07 / 59.75
     - 52.51 / 54.55
     - 55.52 / 57.26
   * - model_cutoff (extracted core)
     - %
     - 0.8824 / 0.8566
     - 1.214 / 1.609
     - 1.091 / 1.208
     - 0.7324 / 0.4719
     - 1.045 / 1.19

The offset row is the sigma of 30 fixed-seed mismatch samples. The stretch rows
are missed at one corner each: offset 3.31 mV at tt and noise 253.4 uVrms at
ss_hot (doc/records.rst, "Stretch attempts").

Extra figures
-------------

The tables below are typed out by ``tclsh doc/datasheet_tables.tcl`` from the
same sign-off run (``main``, ``ac`` and ``buffer`` benches, extracted core),
from ``signoff sim signoff/lazgmc.toml headroom`` in the same clone, and from
``make model-records`` on commit c8f7f4b there (doc/records.rst, "Model
records").

Extra figures (extracted core), as 1 MHz / 4 MHz range.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - settle time after enable, us
     - 3.06 / 2.56
     - 3.40 / 2.87
     - 3.56 / 2.95
     - 3.26 / 2.23
     - 2.69 / 2.20
   * - supply current disabled (iref included), uA
     - 10.10 / 10.11
     - 10.01 / 10.01
     - 10.25 / 10.28
     - 10.05 / 10.04
     - 12.34 / 12.44
   * - group delay at fc/10, us
     - 0.4293 / 0.1129
     - 0.4565 / 0.1174
     - 0.5421 / 0.1405
     - 0.3305 / 0.0884
     - 0.3978 / 0.1079
   * - largest group delay from fc/10 to fc, us
     - 0.6006 / 0.1533
     - 0.6376 / 0.1578
     - 0.7503 / 0.1887
     - 0.4395 / 0.1149
     - 0.5478 / 0.1456
   * - buffer closed-loop bandwidth, MHz
     - 55.6 / 55.6
     - 60.9 / 60.9
     - 41.7 / 41.7
     - 78.1 / 78.1
     - 51.1 / 51.1

Common-mode error of each node against vcm (headroom bench, extracted core's schematic operating point). The headroom bench takes the operating point of the whole filter
with biquad_a from its schematic, since the extraction adds capacitance only.

.. list-table::
   :header-rows: 1

   * - node
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - xa, mV
     - 2.6
     - -0.5
     - 0.4
     - 4.3
     - 6.4
   * - ya, mV
     - 2.4
     - -0.5
     - 0.3
     - 4.0
     - 5.7
   * - xb, mV
     - 2.4
     - -0.5
     - 0.4
     - 4.0
     - 5.7
   * - yb, mV
     - 2.4
     - -0.5
     - 0.4
     - 4.0
     - 5.7
   * - out, mV
     - 4.2
     - -1.6
     - -0.0
     - 7.2
     - 10.8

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
     - -52.69
     - -51.36
     - transistors, extracted core
   * - THD at 200 mVpp out, fc/5, dBc
     - -54.76
     - -54.87
     - model
   * - output at 1% THD, Vpp differential
     - 0.448
     - 0.449
     - model
   * - IM3, two tones of 114 mVpp in at 0.45 and 0.55 fc, dBc
     - -56.63
     - -56.85
     - model
   * - output IP3, Vpp differential
     - 2.77
     - 2.77
     - model
   * - input-referred noise over 1 kHz to fc, uVrms
     - 183.2
     - 350.6
     - transistors, extracted core
   * - dynamic range, dB
     - 59.2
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
     - 0.9772
     - 0.9687
     - 0.88
     - 0.9816
     - 0.9733
     - 0.86
   * - ss_cold
     - 0.9191
     - 0.9081
     - 1.21
     - 0.9391
     - 0.9242
     - 1.61
   * - ss_hot
     - 0.7747
     - 0.7664
     - 1.09
     - 0.7873
     - 0.7779
     - 1.21
   * - ff_cold
     - 1.2679
     - 1.2587
     - 0.73
     - 1.2543
     - 1.2485
     - 0.47
   * - ff_hot
     - 1.0545
     - 1.0435
     - 1.05
     - 1.0325
     - 1.0204
     - 1.19

Known limitations
-----------------

Two groups of cascodes sit below their saturation voltage at some corners in the
whole filter's operating point (``headroom`` bench, 2026-12-25): the NMOS
cascode of the ``gm`` units at tt, ss_hot and ff_hot (-53.5 mV at ff_hot), and
the buffer's cascodes at tt, ss_cold, ss_hot and ff_hot (-57.1 mV at ff_hot).
Every row of the specification holds with them there, but the DC gain, THD and
loop gains at those corners rest on devices out of their sized region. The
offset stretch row (3.31 mV at tt against 3 mV) and the noise stretch row
(253.4 uVrms at ss_hot against 250 uVrms) are missed. The model reads 2 to
3.5 dB less THD than the transistors at 200 mVpp and does not carry the charge
that the switched plates bring to the nodes at a range change. doc/records.rst
holds the attempts at each.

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

The drawn first biquad: capbank_a below, the four ``gm`` units, their ``cmfb``
above (``make layout-png``).

The plots are drawn by ``make datasheet`` (doc/plots.tcl and gnuplot) from the
files of the last ``signoff run signoff/lazgmc.toml`` and ``make model-records``.
