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

RESULTS_TABLE

Extra figures
-------------

EXTRAS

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

MODEL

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
