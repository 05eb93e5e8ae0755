Design review
=============

The plan was reviewed before the schematics were drawn, by reading and hand
calculation, against ordinary operation, limits and mode changes, and the
budgets. Each finding is listed with the case that failed, its fix and the test,
bench or sign-off row that covers it. Row names are those of signoff/lazgmc.toml,
so ``lazgmc:spec:offset`` is the ``offset`` row of that configuration.
Figures quoted here come from the schematic netlists, from the run or script
named beside them.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Offset device areas were out of reach: at gm/ID 10 and 20 uA a 1 um input
       device has 3 to 5 um2, and the filter sigma came to 6.4 to 8.8 mV against
       6 mV. Beta and per-instance dL, dW terms were missing.
     - Lengths up to 5 um are characterized. The input pair is 8.7/3 um per
       instance at gm/ID 12, the tails 46.8/5 um per instance, and every
       transistor of ``gm`` is split into two instances. The budget
       (``tclsh sizing/budgets.tcl``) gives 2.8 to 3.3 mV with beta terms.
     - ``lazgmc:spec:offset`` (30 samples, five corners, both ranges);
       ``make size`` prints each device's area.
   * - R2
     - serious
     - DC gain missed at typical: a bare degenerated NMOS drain has about
       1.5 uS, so node x carried 6.3% of Gm, -1.3 dB at tt and -1.5 dB at
       ss_hot, and Q of biquad_b fell to 1.15.
     - The pair has NMOS cascodes (``Mnc``) as well as PMOS cascodes on the
       loads (``Mpc``), and Rcm is 2 MOhm. The budget gives gx/Gm of 2.5 to
       4.4% from the tables. g1 scaling through Rs stays the fallback.
     - ``lazgmc:spec:dc_gain``, ``lazgmc:spec:function`` and
       ``lazgmc:spec:function_tt`` at five corners; ``make size`` headroom report.
   * - R3
     - serious
     - Headroom at ss_cold was overstated: saturation voltages of 0.15 to
       0.2 V, a 0.5 V input Vgs and a doubled source swing left the tail at or
       below saturation.
     - Long input pair, tails at gm/ID 18 and L = 5 um, vcm from a replica of
       the input device, vbnc set so the input pair keeps about 100 mV over
       Vdsat at every corner. At ss_cold every device keeps at least 50 mV in
       ``make size``. At tt and the hot corners the NMOS cascode falls below
       its Vdsat instead (see the design notes), which is left open.
     - ``make size`` headroom report; ``lazgmc:spec:thd`` and
       ``lazgmc:spec:function`` at ss_cold; the crossings of ``make
       crossings`` (doc/records.rst) and the ``headroom`` bench.
   * - R4
     - serious
     - The 1 MHz banks gave the wrong ratio: about 60% of node ya's 4 MHz
       capacitance is parasitic, so switching three quarters of the MIM left
       the 1 MHz cutoff at 1.27 at tt.
     - Each node's switched part is three times its whole 4 MHz capacitance,
       parasitics included, set from AC runs of the filter.
     - ``lazgmc:spec:cutoff`` at fc_mhz = 1 at five corners; the ``cmfb`` bench
       prints ``bank_ratio_xa``, ``bank_ratio_ya``, ``bank_ratio_xb`` and
       ``bank_ratio_yb`` at each corner.
   * - R5
     - serious
     - A CMFB amplifier of gain 37 puts the common-mode crossover above its own
       pole, with about 2 degrees of margin, and two such amplifiers on one
       node fight over their offsets.
     - ``cmfb`` is a diode-loaded pair whose diode (``Md2``) is mirrored 8:3 by
       the loads ``Mpf``, a voltage gain of about 0.7.
     - ``lazgmc:spec:cmfb_pm`` at five corners and both ranges; the ``cmfb``
       bench prints ``pm_xa_deg``, ``pm_xb_deg`` and ``pm_yb_deg`` beside
       ``pm_deg`` (node ya).
   * - R6
     - serious
     - The drawn core had no locked limits of its own, and ``signoff lock``
       passes ordinary pending rows when no pending list is locked.
     - signoff/biquad_a.limits.toml is locked, and signoff/biquad_a.toml
       includes it.
     - ``lazgmc:lock`` and ``biquad_a:lock`` in every run.
   * - R7
     - serious
     - A planted degeneration fault would stop failing once biquad_a is drawn.
     - The circuit faults sit in cells that stay schematic in biquad_b: a unit
       count slip in ``capbank_b`` and swapped amplifier inputs in ``cmfb``.
       Since ``cmfb`` is drawn in biquad_a too, the swapped inputs latch its
       loops as well, and that fault is held to ``dc_gain``. The drawn core has
       its own fault, a gate of the common-centroid pair on the wrong input.
       The unit count slip also moves the model, whose bank capacitances come
       from the blocks: its own 1 MHz cutoff goes from 0.98 to 0.87 of nominal
       at tt, still inside the window, and from 0.77 to 0.69 at ss_hot, outside.
     - ``lazgmc:faults`` (faults ``capbank_b_unit_count`` on ``cutoff``,
       ``capbank_b_unit_count_model`` running ``tclsh model/window.tcl ss_hot 1``,
       and ``cmfb_swapped_sense`` on ``dc_gain``); ``biquad_a:faults`` (fault
       ``gm_input_gate_swap`` on ``lvs``).
   * - R8
     - minor
     - A range change after power-up in the 4 MHz range dumps the floating
       plates' charge and drops every node's common mode to about 0.2 V.
     - A keeper on every switched plate. It is gated from ``vbn`` so it works
       in weak inversion and loads the 4 MHz nodes by under 0.5% of Gm.
     - ``make range-change`` at ss_cold, recorded in doc/records.rst (see R22).
   * - R9
     - serious
     - The cutoff margin was about 6%, not 10%: rppd's TC, the ss/ff oxide and a
       12 MHz buffer pole were missing.
     - The buffer's closed-loop bandwidth is over 40 MHz (47.9 MHz at tt, the
       ``buffer`` bench's ``closed_bw_hz``), gm against temperature comes from
       the tables, and the true margin is stated in doc/budgets.rst.
     - ``lazgmc:spec:cutoff`` at ss_hot and ff_cold in both ranges.
   * - R10
     - serious
     - CI time missed the two-core case at about 70 CPU minutes.
     - thd starts from the operating point, main ends two in-band periods after
       settling, offset is one operating point and one AC point per sample.
     - The CI log; per-run times in the README.
   * - R11
     - minor
     - Tables swept at VDS = 0.6 V only put a 0.2 V tail 7 to 8% off.
     - VDS of 0.15, 0.2, 0.25, 0.3, 0.45 and 0.6 V, with each device looked up
       at its own VDS.
     - tests/test_gmid.tcl (VDS refusals and lookups); ``make size``.

Review of the first cut
-----------------------

The landed first cut was reviewed as netlists and waveforms: leaf netlists,
SPICE levels, every bench, a clean-clone CI run, the main transient, the whole
filter's operating point at seven corners and the ac and thd benches at
crossings of the locked corners. Figures in this table name their bench; those
of the drawn core come from its extraction, the rest from the schematic.
Crossing figures are in doc/records.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12
     - serious
     - DC gain -1.16 dB and -1.20 dB at ff, 85 C, wcs passives (1.32 V and
       1.08 V): the NMOS cascode ``Mnc`` was in triode, the input pair taking
       most of the input Vgs.
     - The input pair went from gm/ID 12 to 10 (5.415/3 um per instance), with
       Rs at 14.58 um to keep Gm near 80 uS. In ``bias``, vcm sits on
       ``Mrep``, a diode copy of the input device, over ``Rb``, and ``vbnc`` on
       ``Mncr_a/b``, diodes at the cascode's density, over ``Rnc``, fed by
       ``Mpn_a/b`` through ``Rbc``; pair and cascode split the input Vgs
       along with process and temperature.
     - ``lazgmc:spec:dc_gain`` and ``lazgmc:spec:thd`` at the crossings of
       ``make crossings`` (doc/records.rst); the ``headroom`` bench. What is
       still short is in doc/records.rst and the pending row
       ``lazgmc:spec:headroom`` (see R27 and R28).
   * - R13
     - serious
     - Filter nodes' common mode up to +40 mV from vcm (ff_hot): the fixed PMOS
       loads were mirrored at 0.45 V of VSD and sat at 0.21 to 0.27 V.
     - A cascoded load reference (``Mpr`` under ``Mprc_a/b``, gate ``vbpc``)
       holds the mirror at the loads' own VSD, and the reference sink is
       cascoded (``Mn1c_a/b``) against its channel-length modulation.
     - The ``headroom`` bench prints ``xa_cm_mv``, ``ya_cm_mv``, ``xb_cm_mv``,
       ``yb_cm_mv`` and ``out_cm_mv`` from the whole filter's operating point,
       at every corner (2.6 mV at tt for xa; the ac bench was left as it is).
   * - R14
     - minor
     - Noise stretch row at 256 uVrms at ss_hot.
     - Still missed: 253.4 uVrms at ss_hot against 250 (``make check`` on
       commit 5d2532b, extracted biquad_a). The .noise contributions at ss_hot
       (the bench's deck with a per-device summary, same run) put biquad_b at
       55% of the noise power and biquad_a at 43%, the buffer at 2%; within
       biquad_b the PMOS loads ``Mp`` and ``Mpf`` of g1 and g3 alone give 27%,
       all loads 40%, the tails 8%, the input pairs under 6%. Four recorded
       attempts with longer loads (records, "Stretch attempts", schematic
       runs) read 239.2 to 243.9 uVrms at ss_hot against 249.7 without a
       change; none is taken into the drawn core, for the reasons given
       under R17, and the extracted core stays above the row. The CI run
       on commit 8075063 reads 253.7 uVrms at ss_hot.
     - ``lazgmc:spec:noise`` (stretch), printed as missed.
   * - R15
     - minor
     - The plan asked for the project's own LU.b and wide-metal scripts.
     - No rule script of the project's own: the kit's deck that signoff's drc
       runs holds LU.b and the wide-metal spacing rules. The README says so.
     - ``biquad_a:drc`` (signoff/biquad_a.toml).
   * - R16
     - minor
     - Start-up time and disabled supply current were not figures.
     - The main bench prints ``settle_us`` (enable until the output common mode
       stays within 10 mV of its settled value) and ``idle_ua`` (supply current
       before enable). In the clean-clone CI run on commit c8a49a6 (extracted
       core) they read 2.20 to 3.56 us and 10.0 to 12.4 uA over the five
       corners and both ranges, of which 10 uA is iref itself.
     - ``main`` bench, extra figures ``settle_us`` and ``idle_ua``.
   * - R17
     - minor
     - Offset stretch row 3.50 mV at tt against 3 mV.
     - Still missed: 3.31 mV at tt (30 samples, ``make check`` on commit
       5d2532b). The budget (``tclsh sizing/budgets.tcl``) gives 3.23 mV, of
       which one gm unit is 1.54 mV (input 0.98, loads 0.92, tails 0.77) and
       the buffer 0.94 mV. With the rows changed by hand and put back, a buffer
       pair at L = 5 um gives 3.18 mV, and loads at L = 5 um on top of it
       2.71 mV. The
       input pair cannot grow, since node y of biquad_a keeps only 0.23 pF of
       its own in the 4 MHz range after the drawn wiring, and loads at
       L = 5 um would make the gm's load row about five times longer, which
       the drawn core's node capacitance cannot take without a new floorplan.
       Four attempts are recorded (records, "Stretch attempts", schematic
       runs, 30 samples): loads at L = 3 um 3.06 mV; loads at L = 5 um
       2.73 mV; loads with their bias and cmfb mirrors at L = 5 um 2.48 mV,
       but the cmfb margin falls to 35 to 39 degrees in the 4 MHz range
       against the binding 45; ``Mp`` alone at L = 5 um 3.23 mV. The row
       stays missed: the one attempt that meets it breaks a binding row and
       the drawn floorplan. Later, after the repairs of R31 and R32, the CI
       run on commit 8075063 (extracted core and bias) reads 2.96 mV at tt,
       so the row is met without any of these attempts.
     - ``lazgmc:spec:offset_stretch`` (stretch), printed by signoff as met
       or missed.
   * - R18
     - serious
     - Devices out of saturation that the sizing rows could not show: bias
       cascode ``Mpsc`` at 34 mV of VDS (ss_cold), buffer cascodes ``Mbc`` and
       ``Mbg`` under their Vdsat hot.
     - The ``headroom`` bench reads VDS and Vdsat of every device from the
       whole filter's operating point. The buffer cascodes have their own gate
       line ``vbbc`` from ``bias``, and the vcm string its own cascode
       (``Mps``, ``Mpsc``) with room. The input-side NMOS cascode stays short
       (see R12). The buffer cascodes are still short: a ``headroom`` run at
       the five corners on 2026-12-25 (``signoff sim signoff/lazgmc.toml
       headroom``, extracted core's schematic operating point) finds ``Mbg``
       at -17.7 mV (tt) and -57.1 mV (ff_hot) and ``Mbc`` at -37.4 mV (ss_cold)
       and -45.9 mV (ss_hot) against their Vdsat. In a unity-gain follower the
       output sits at the input's common mode, so the input device's VGS must
       hold its own Vdsat and the cascode's, and vbbc only splits what there is.
       Three attempts (records, "Buffer cascode attempts") bring the worst case
       to -44.1 mV at ff_hot at best.
     - ``headroom`` bench at the five corners and the crossings; the row
       ``lazgmc:spec:headroom``, pending with its figures (see R28).
   * - R19
     - minor
     - Buffer closed-loop bandwidth 35.9 MHz at ss_hot.
     - Buffer currents 15% up, with its own cascode line: 40.7 MHz at ss_hot,
       the least of the five corners (``buffer`` bench, ``closed_bw_hz``);
       41.7 MHz at ss_hot with the extracted core (CI run on commit c8a49a6).
     - ``buffer`` bench, ``closed_bw_hz`` at every corner.
   * - R20
     - minor
     - ``cmfb_pm`` judged node ya alone.
     - ``meas/tian.tcl -least`` prints ``pm_deg`` as the least margin of the
       four nodes and names its node in the bench's post log.
     - ``lazgmc:spec:cmfb_pm``; tests ``tian_least_*`` in tests/test_meas.tcl.
   * - R21
     - minor
     - Power and common mode averaged before the output had settled.
     - The main bench averages from ``tquiet`` = 6 us after enable, above the
       settle time (3.06 us at tt in the 1 MHz range, 3.56 us at the most,
       ss_hot, in the CI run on commit c8a49a6).
     - ``main`` bench (``quiet_us`` printed beside ``settle_us``).
   * - R22
     - minor
     - A range change before the keepers have discharged the plates.
     - ``make range-change`` steps the range at 30 us and at 1.5 ms after
       power-up at ss_cold. The keepers are kept as sized: after 1.5 ms the
       plates sit within 11 mV of vss and every node moves by 60 mV or less,
       while a stronger keeper would load the 4 MHz range (design notes).
     - ``make range-change``, doc/records.rst.
   * - R23
     - minor
     - Leaf schematics drawn as grids of devices joined by labels.
     - Every leaf sheet is redrawn as its circuit: each branch a column from
       vdd to vss joined by wires, the differential halves mirrored about the
       sheet's axis, gate and bias lines as labels, the ports at the left edge
       and the reason for each size beside its group. Each redrawn sheet gave
       the same netlist as before, line for line after sorting, in both the
       simulation and the LVS view. The placement scripts that first drew the
       sheets are gone (R30); the sheets are the sources.
     - ``biquad_a:lvs``, ``bias:lvs`` and the netlist tests
       (tests/test_netlists.tcl).

Review of the drawn core and the model
--------------------------------------

The landed core and the model were reviewed as netlists, layout and waveforms.
Each finding below is listed with the case that failed, its fix and the bench,
row or record that covers it. "CI run" is ``bash .ci/run`` on commit ddb5a6a in
a fresh clone with an empty HOME (2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R24
     - serious
     - The drawn core's cutoff row was judged on the schematic: a cell of its
       bench, ``bias``, had no layout, so signoff held every row of
       signoff/biquad_a.toml to the schematic and the specification's first
       row, with the extracted core, was not signed off.
     - ``bias`` is drawn (layout/bias.tcl, 157.4 x 55.6 um: each mirror's
       devices interleaved in one row with dummies at both ends, the vcm
       replica beside the devices it copies, the enable clamps, a substrate
       tap rail along each NMOS row) and has its own configuration, signoff/bias.toml,
       with the row ``tail_current`` (the tail line's current against iref,
       0.988 to 1.040 at the five corners in the CI run). signoff/biquad_a.toml
       and signoff/lazgmc.toml give bias its layout, so the core bench and
       every filter bench simulate it extracted. In the CI run the cutoff row
       of biquad_a is met on the layout at the five corners, 0.776 (ss_hot,
       1 MHz) to 1.253 (ff_cold, 1 MHz) of nominal, and that sign-off ends in
       ``SIGNOFF PASS`` with no pending row.
     - ``signoff run signoff/biquad_a.toml`` (``biquad_a:spec:cutoff``);
       ``signoff run signoff/bias.toml`` (``bias:spec:tail_current``, DRC,
       LVS); both run by ``make check``.
   * - R25
     - serious
     - The cmfb figure was labelled "extracted core" although the cmfb bench
       builds its nodes from the schematics of gm, cmfb and capbank_a; and at
       ss_cold the bench reached its operating point only through ngspice's
       transient fallback, since the 1 MH hold inductors fail under KLU.
     - The bench runs on the sparse solver (``.options sparse``), where gmin
       stepping converges at every corner with the nodes at vcm; its figure is
       labelled schematic in the README and the datasheet (design notes,
       "Common-mode bench on the fallback at ss_cold").
     - ``lazgmc:spec:cmfb_pm`` at the five corners, in the CI run with no
       fallback note in signoff's output.
   * - R26
     - serious
     - With enable low the outputs read 0.483 V in an operating point and
       0.08 V in the transient, and the filter nodes, vcm and every gate line
       were held by leakage only.
     - Enable-gated clamps: in ``bias`` vbnc, vbbc and vcm to vss and vbpc to
       vdd; in the buffer its own inverter, outp and outn to vss and its
       mirror gates to vdd (design notes, "Outputs and gate lines floating
       with enable low"). The power-down bench prints every pin, gate line and
       filter node and the supply current with and without the iref source.
     - Project rows ``lazgmc:spec:idd_off`` (at most 1 uA at tt, printed at
       five corners), ``off_outp``, ``off_outn`` and ``off_vcm`` (within
       10 mV of vss at five corners), on the ``powerdown`` bench; datasheet,
       "Enable low".
   * - R27
     - serious
     - The gm tails sat 4.2 to 9.3 mV above their Vdsat at ff_hot and ``Mnc``
       53.5 mV below its own, so each tail leaves saturation on the negative
       signal peaks where THD is worst.
     - Not repaired. A unit's output common mode equals its input's, so the
       input device's VGS (0.363 V at ff_hot, 4 MHz range) must hold the input
       device's and the cascode's Vdsat together and is 7 mV short of them.
       Two attempts at vcm and the input drains are recorded (records, "Gm
       stack attempts"); neither was taken. THD at ff_hot is -43.4 and
       -42.7 dBc (1 and 4 MHz; CI run on commit 8075063, extracted core)
       against -43.2 and -42.1 dBc before the R31 change, with the tails at +7.3 mV (design notes, "Tail and cascode
       headroom at ff_hot").
     - ``lazgmc:spec:thd`` at ff_hot; the row of R28, pending.
   * - R28
     - serious
     - Headroom was never judged in CI: no row used the headroom bench, and
       the pending rows' figures came from runs outside CI.
     - A row of the project's own, ``headroom``, on the headroom bench's least
       VDS less Vdsat of every transistor (at least 50 mV, five corners). It
       stands in signoff/pending with its figures and attempts (CI run on
       commit 8075063, schematics): -26.3 mV (tt),
       -41.5 (ss_cold), -50.5 (ss_hot), -7.8 (ff_cold) and -65.7 mV (ff_hot),
       each the buffer's cascode; the gm cascode ``Mnc`` reads -61.7 mV at
       ff_hot. It replaces the two pending rows ``headroom:nmos_cascode`` and
       ``headroom:buffer_cascode``.
     - ``lazgmc:spec:headroom`` in ``signoff run signoff/lazgmc.toml``, printed
       as pending.
   * - R29
     - serious
     - The 4 MHz response lay 0.47 to 0.53 dB below an ideal fourth-order
       Butterworth at 0.5 and 0.8 fc and 1.0 to 1.6 dB above it at 2 fc at
       every corner; the 1 MHz response 0.16 to 0.22 dB low at 0.5 fc.
     - The ac bench prints each biquad's f0 and Q and the largest deviation
       from the ideal response up to fc, at 0.5 fc and at 2 fc. The 4 MHz loss
       is the cmfb sense strips acting as distributed RC lines (about 2 uS per
       unit at 4 MHz against 0.74 uS at DC); Q is set by C2/C1 in both banks
       from those figures (design notes, "Response below Butterworth in the
       4 MHz range"). In the CI run of
       the README's results (commit 8075063, extracted core) the largest
       deviation up to fc is 0.032 to 0.133 dB in the 1 MHz range and 0.060
       to 0.143 dB in the 4 MHz range at the five corners, and at 2 fc -0.10
       to +0.40 dB and +0.15 to +0.62 dB; Q of biquad A reads 0.525 to 0.555
       and of biquad B 1.268 to 1.310.
     - ``ac`` bench figures ``q_a``, ``q_b``, ``bw_dev_db``,
       ``bw_dev_half_db`` and ``bw_dev_2fc_db`` at the five corners, printed
       in signoff's output; datasheet, "Extra figures".
   * - R30
     - minor
     - The leaf sheets were written by Python placement scripts in
       cells/sheets/, a schematic writer the project does not keep.
     - The scripts and their test are removed; the .sch files are the
       sources, edited as text or in xschem.
     - ``biquad_a:lvs``, ``bias:lvs`` and tests/test_netlists.tcl on the
       sheets as committed.
   * - R31
     - minor
     - Finger widths differed inside mirrors: ``Md2`` 5.145 um against
       ``Mpf`` 3.57 um, ``Mps`` and ``Mpn`` 4.46 um against ``Mpr`` 3.57 um.
     - One finger width within every mirror: ``Mps`` at five fingers,
       ``Mpn`` split into 2 uA and 3 uA rows at ``Mpr``'s finger, and in the
       cmfb-to-gm mirror ``Md``, ``Mc`` and the fingers of ``Mct`` and
       ``Mpf`` at one width (design notes, "Mirror finger widths"). The node
       common-mode errors of xa read -4.1 mV (tt), -7.2 mV (ss_cold) and
       -1.1 mV (ff_hot) in the CI run on commit 8075063 (headroom bench,
       schematics).
     - ``make size`` (0 devices failed); node common-mode errors of the
       ``headroom`` bench, datasheet.
   * - R32
     - minor
     - The drawn halves differed: xp 13.8 fF to vdd against 3.5 fF on xn,
       xn-yp 13.6 fF against 1.15 fF for xp-yn, yp 211.9 fF against yn
       202.3 fF, and each unit's sp 38.5 fF against 26.9 fF on sn.
     - biquad_a's channels mirrored, capbank_a's node buses in the order yp,
       xp, xn, yn with each pair starting together, and each gm's sn tail track
       next to the rail: xp-vdd 7.6 fF, xn-yp 2.2 against xp-yn 1.2 fF, yp and
       yn 211.6 and 211.0 fF, sp and sn 36.0 and 29.3 fF (design notes, "Drawn
       halves that differ"). PSRR and CMRR at 100 kHz and at fc are figures of
       the ac bench, on the extracted core. In the CI run of the README's results
       (commit 8075063, extracted core) PSRR reads 88.3 to 90.9 dB at 100 kHz and
       68.4 to 70.6 dB (1 MHz range) and 57.8 to 59.9 dB (4 MHz range) at fc;
       CMRR 94.1 to 101.8 dB at 100 kHz and 75.3 to 78.6 dB and 67.9 to
       72.7 dB at fc.
     - ``ac`` bench figures ``psrr_100k_db``, ``psrr_fc_db``,
       ``cmrr_100k_db`` and ``cmrr_fc_db`` at the five corners; datasheet,
       "Extra figures".
   * - R33
     - minor
     - vbn took 1.5 us to rise after enable and ya overshot to 0.853 V before
       the filter settled by about 8 us (main bench at tt, 1 MHz); the
       start-up was not recorded.
     - The main bench prints the time from enable until vbn and each node's
       common mode stay within 10 mV of their settled values, the output
       common mode's, and each node's largest common-mode overshoot. In the CI
       run of the README's results (commit 8075063, extracted core) vbn settles
       1.20 to 1.53 us after enable, the output common mode 2.21 to 3.69 us
       and the slowest node, xa in the 1 MHz range, 5.51 us (ss_hot); the
       largest node common-mode overshoot is 332 to 534 mV in the 1 MHz range
       and 232 to 398 mV in the 4 MHz range, each ya's or xa's.
     - ``main`` bench at the five corners; datasheet, "Start-up after
       enable".
   * - R36
     - serious
     - Node ya could not be trimmed as planned: its 4 MHz total was 1.66 pF of
       which 0.22 pF MIM, so it could not fall below 0.87 of its default, and
       at ss_hot biquad A's Q would rise 6% with the response 0.55 dB below
       Butterworth at 2 fc.
     - The plan doubled biquad A's damping (C2/C1 = 1.17). Built, that doubled
       node xa's swing and failed THD at ff_hot (-34.2 dBc against -38 dBc,
       CI run on commit df34f95; design notes, "Doubled damping in biquad
       A"), so biquad A keeps one damping unit and g2 and gq share one cmfb
       on ya instead. Every node carries a 7-bit trim in its 4 MHz part and
       its 1 MHz part, sized from its measured parasitic part. ``make
       node-shares`` (commit ef7e52c, tt) reads ya at 1.908 pF in the 4 MHz
       range, 64.9% parasitic, with codes 0 and 127 at 0.709 and 1.347 of the
       default; xa, xb and yb sit at 24.6%, 38.6% and 28.1%. In the CI run on
       commit ef7e52c (extracted core) biquad A's Q moves by -3.24% to +0.83%
       at code 0 and +0.25% to +2.78% at code 127, outside 2% only at ss_cold
       in the 4 MHz range, and biquad B's by -1.10% to +1.96%; the largest
       deviation from Butterworth up to fc is 0.26 dB over codes 0, 59 and 127,
       both ranges and the five corners.
     - ``make node-shares`` (each node at codes 0, 59 and 127 and its
       parasitic share; design notes, "Parasitic share of every node");
       ``lazgmc:spec:trim_q_a_code0``, ``trim_q_a_code127``,
       ``trim_q_b_code0``, ``trim_q_b_code127`` (five corners, both ranges;
       the two A rows open at ss_cold); ``ac`` bench figures
       ``bw_dev_code0_db`` and ``bw_dev_code127_db``; datasheet, "Trim code
       figures".
   * - R37
     - serious
     - One code cannot hold both ranges: the 4 MHz nodes are a quarter to a
       third parasitic and the 1 MHz nodes under a tenth, so corners move the
       ranges apart (fc(1 MHz)/fc(4 MHz) 0.995 at tt and 1.024 at ff_hot),
       and a truncating 6-bit search added a full step.
     - Each node's 1 MHz part has trims of its own, which reach vss only in
       the 1 MHz range, so each range can take its own code; the trim has 7
       bits of 0.51%. The searches per range and the held codes belong to the
       tuning loop, which is not built yet. In the CI run on commit ef7e52c
       (extracted core, default code) fc(1 MHz)/fc(4 MHz) reads 0.994 at tt,
       1.002 at ss_cold, 1.005 at ss_hot, 0.979 at ff_cold and 0.970 at
       ff_hot.
     - ``ac`` bench figure ``range_ratio`` at the five corners, printed in
       signoff's output; datasheet, "Trim code figures". The tuned cutoff of
       each range comes with the tuning loop's bench.

Review of the trimmed filter and the tuning plan
------------------------------------------------

The trimmed filter (bias drawn, every node trimmable, biquad_a redrawn) was
reviewed as netlists, layout and waveforms, and the tuning plan was worked
again against what was built, by hand and with short runs. A second reading of
the revised plan added R52 to R55. Rows marked "not built yet" belong to the
tuning loop (the replica, its logic and the banks' ``hold`` input), which later
work builds; each names the bench or row that is to cover it. "CI run" is
``bash .ci/run`` on commit 154b778 in a fresh clone with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R41
     - serious
     - A replica trim 10% wider than the filter's on the same 7-bit code has
       steps of 0.67% against 0.51%, so its code lands on the filter at another
       C(code): 0.942 to 1.054 tuned cutoff with perfect tracking.
     - The replica follows the filter's C(code) law exactly and goes on at
       least 16 codes beyond each end; the search covers that range and the
       held code is clamped to 0 to 127. Not built yet.
     - The trim and tune benches at five corners; the logic's bench at both
       ends of the code.
   * - R42
     - serious
     - The fourth-order cutoff follows the x nodes only (0.50% per 1% of C1,
       under 0.005% per 1% of C2), so a replica copying the four nodes' mean
       parasitic share reads -1.0% at ss_hot, and a section's Q at the cutoff,
       invisible to a replica, moves the tuned cutoff by half its change.
     - The replica copies the x nodes' share in each range from the drawn
       biquads; biquad A's Q over the code is mended at its source (R45).
       The x nodes' shares of the drawn signal path and the replica are not
       built yet.
     - ``make node-shares`` today; the trim and tune benches (tuned cutoff,
       ideal code, each biquad's Q) to come.
   * - R43
     - serious
     - Trim plates have no keeper and sit at the node's common mode, so a code
       applied after start-up pulls every node down about 0.16 V for about
       2 us, and in the replica 0.19 to 0.47 V inside one search step.
     - Every trim and range switch is held closed from enable until the common
       mode settles (the banks' ``hold`` input), each trial code is applied
       before its precharge, and tune_done rises only after the filter has
       settled on its code. Not built yet; ``hold`` comes with the banks'
       drawing.
     - The tune bench's largest node common-mode step after tune_done.
   * - R44
     - serious
     - With the clock gated after done, the synchroniser and wait counter
       freeze at "settled": a tune after enable falls runs with the replica
       off, and one soon after a re-enable starts before vbn and the common
       mode settle.
     - Enable low clears the synchroniser and the wait counter whatever the
       clock; the range-to-code select is combinational. Not built yet.
     - The logic's bench: tune while disabled after done, tune 1 us after a
       re-enable.
   * - R45
     - serious
     - Biquad A's Q moved by -3.24% at code 0 and +2.78% at code 127 at
       ss_cold in the 4 MHz range, which the plan put on the cmfb sense
       strips, whose loss on xa grows from 3.1 uS at 2 MHz to 5.8 uS at 8 MHz.
     - Runs on the extracted core with the strips' capacitance removed left
       A's Q moving by -2.72% and +2.32%, and with A's Cc removed by -0.88%
       and +1.31%: Cc's lead, sized for biquad B's higher Q, was the main
       cause. Sense strips that stay capacitive to 8 MHz need five times the
       DC loss or 24 pF of bridging MIM a side (design notes, "Sense strips'
       loss over frequency"), so the strips stay. Biquad A's units take a Cc
       of 26 fF, biquad B's keep 0.1 pF (``gm_b``). In the CI run A's Q moves
       by -1.44% to +1.68% (biquad B's Q by -1.41% to +1.56%) over codes 0 and 127 at the five corners in both ranges.
     - ``lazgmc:spec:trim_q_a_code0`` and ``trim_q_a_code127``; the model
       bench's figures ``g_xa_2mhz_us``, ``g_xa_8mhz_us``, ``g_xb_2mhz_us``
       and ``g_xb_8mhz_us`` at five corners; design notes, "Biquad A's Q over
       the trim code".
   * - R46
     - serious
     - The replica must sit on bias lines that exist only inside ``lazgmc``,
       while the logic was to sit outside the analog top.
     - Two levels: ``lazgmc`` contains the ``tune`` cell and gains its
       control nets as pins, ``lazgmc_top`` joins it with the logic. Not
       built yet.
     - Netlists; the tune bench on ``lazgmc_top``.
   * - R47
     - serious
     - The gm cell's tail and load rows had no end dummies, so each row's edge
       finger belonged to the p side: a systematic offset that a mismatch run
       cannot see.
     - Every row of ``gm`` and ``cmfb`` ends in a one-finger dummy of its
       neighbour's finger at both ends, tied off as the input row's; the bias
       rows already had them. biquad_a is redrawn (935 x 453 um).
     - DRC and LVS of biquad_a in ``signoff run signoff/biquad_a.toml``; the
       ``offset`` row.
   * - R48
     - minor
     - The buffer's cascode Mbc was 42 mV below its Vdsat at ss_cold, because vbbc came from a current through Rnc (0.963 V) while Mbc's drain follows the diode load's VSG (0.558 V at 1.08 V), and the bias's Mpn sat at exactly its Vdsat there.
     - vbbc copies the buffer's own tail node: a copy of the input device (Mbir) with its gate on vcm over a sink (Mn3), Rbs for the input drains' 0.14 V, and a diode copy of the cascode (Mbcr) that lifts the line by one VGS; Rbc is gone, so Mpn feeds vbnc directly. The diode-load replica of the plan follows Mbc's drain only, while Mbg's drain is the output, which follows vcm (design notes, "Buffer cascode bias from its own tail node"). In the CI run the buffer's cascodes keep 26.4, 27.8, -7.3, 50.6 and -46.9 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot (-26.3 to -65.7 mV before), its closed-loop bandwidth is 41.0 MHz at ss_hot and 50.2 to 77.6 MHz at the other corners (buffer bench, against 40 MHz) and the bias's Mpn_a keeps 28 mV at ss_cold. At ss_hot and ff_hot the follower's VGS cannot hold both its own and the cascode's Vdsat, so the headroom row stays open. The buffer's share of the offset rose from 0.961 mV to 0.966 mV at tt (a sensitivity run with the same devices), 0.5% above its earlier share, because its input devices now sit nearer their Vdsat.
     - The ``headroom`` row and the headroom bench's ``buffer_cascode_mv``
       figure at five corners; the buffer bench's closed-loop bandwidth.
   * - R49
     - minor
     - The buffer bench reached its ss_cold operating point only through
       ngspice's transient fallback, because KLU cannot factor its loop-break
       nodes.
     - ``.options sparse`` in benches/buffer.sp. In the CI run the buffer bench reaches its operating point at every corner without the fallback (signoff notes none for it).
     - The buffer bench's log at ss_cold (signoff notes any fallback).
   * - R50
     - minor
     - The gm unit's NMOS cascode sits 62 mV below its Vdsat at ff_hot by
       construction, since VDS(Min) + VDS(Mnc) = VGS(Min) with the output
       common mode equal to the input's. A PMOS input fails ss_cold by 43 mV,
       a stacked-gate input leaves 1.55% of Gm at every corner, and a folded
       cascode needs about 25% more unit current (about 0.81 mW against
       0.8 mW).
     - None within the power limit. The analysis stands as a recorded attempt
       in the ``headroom`` row of signoff/pending, and the headroom bench
       prints each unit's output conductance over its Gm (0.98%, 0.83%, 1.13%, 0.85% and 1.56% at tt, ss_cold, ss_hot, ff_cold and ff_hot in the CI
       run).
     - The ``headroom`` row; the headroom bench's ``unit_gout_gm_pct``
       (biquad A's and B's units alike at DC), ``unit_g1_gout_gm_pct`` and
       ``gm_cascode_mv`` at five corners; ``dc_gain``.
   * - R51
     - serious
     - The DC gain read -1.046 dB at ff, wcs, 85 C, 1.32 V and -1.031 dB at
       1.08 V on commit cf9f2a8 (extracted core), against the specification's
       1 dB; the crossing record still showed -0.91 dB from before the trims.
     - The cause was found: vbnc rose 9 mV against vcm when the bias was
       redrawn, so the cascode ``Mnc``, below Vdsat there, raised the unit's
       output conductance from 2.09% to 2.22% of Gm (design notes, "DC gain at
       the fast, hot crossings"). g1 of biquad B (``gm_g1``) has Rs halves of
       13.74 um, so its Gm is 3% above the others' and the passband gain is
       centred. In the CI run the DC gain reads -0.056 to -0.277 dB at the five corners (-0.361 to -0.618 dB before), and at the crossings -0.034 to -0.642 dB.
     - ``lazgmc:spec:dc_gain`` at five corners; ``make crossings``, recorded
       in doc/records.rst on commit fe4e834.
   * - R52
     - serious
     - Re-enable after a tune with no new tune: with the clock gated after
       done the cleared wait counter never counts, so ``hold`` stays high or
       never rises and tune_done stays high through the restart.
     - The synchroniser and wait counter run on the free-running clock while
       enable is high, only the search is gated, ``hold`` is high only while
       the wait runs and low in reset, and tune_done needs a finished wait.
       Not built yet.
     - The logic's bench: re-enable after done without a tune, then a range
       change; the tune bench.
   * - R53
     - serious
     - The rounded mean of the two searches cancels the unit's error but
       leaves c^2 - u c of the comparator's: 1.4% at a comparator sigma of
       3 mV and 3.3% at 5 mV, against 0.5% budgeted.
     - The comparator's offset sigma at most 1.6% of Vref, and the replica's
       extension sized from both errors at 3 sigma. Not built yet.
     - The comparator bench's offset row; the logic's bench at 3 sigma; the
       model record.
   * - R54
     - serious
     - A replica at the filter's size would hold about 0.09 mm2 of MIM and put
       the drawn top at about 0.20 mm2, over the kit's recommended 0.1748 mm2
       per chip (MIM.gR).
     - The replica is the unit scaled by k (widths and currents by 1/k, Rs by
       k, capacitances by 1/k), about 0.022 mm2 at k = 3, and the IP's MIM
       total is printed and held under MIM.gR. Not built yet.
     - The tune cell's and the top's DRC.
   * - R55
     - minor
     - Enable falling inside the setup window of a code register's write edge
       could leave old and new bits mixed (59 and 72 giving 123).
     - The cleared synchroniser clears only the search state, done and the
       counter; the codes are written from a registered strobe that the clear
       does not reach. Not built yet.
     - Reading of the logic; the logic's bench with enable falling at a write
       edge.
   * - R56
     - minor
     - Biquad B's Q, the trim rows, PSRR and CMRR were stated without their
       conditions: biquad B's cmfb from its schematic, and no mismatch.
     - The datasheet and README state both conditions.
     - Datasheet, "Extra figures", "Trim" and "Known limitations"; README,
       "Open items".
