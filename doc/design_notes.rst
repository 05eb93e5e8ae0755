Design notes
============

Each failure met while the design was built, with its cause and the fix.
Figures name the run or table they came from, and whether it simulated the
schematic or the extracted layout of biquad_a.

Narrow-width effect in the mirrors
----------------------------------

The first unit test at tt carried 12.7 uA per tail instance where the sizing
asked for 10 uA, and the common-mode feedback ran out of range with the output
0.1 V below vcm. The reference diode had fingers of 7.8 um and the tails
15.5 um, and the kit's ID/W in weak inversion rises by about 25% from 4 um to
8 um fingers at the same VGS (an operating point of single devices at L = 5 um,
VGS = 0.267 V). We now size every device with fingers near the 5 um width at
which ``make gmid`` characterizes, so the FINGERS column of sizing/devices.tcl
is chosen with the width, and mirrors share one finger width.

PSP needs the kit's OSDI files
------------------------------

A plain deck with the kit's model cards failed with "Unknown model type
psp103va", because this ngspice loads no OSDI model at start. ``make gmid``
loads psp103.osdi and psp103_nqs.osdi with ``pre_osdi`` in each deck, and the
sign-off tool loads them for the benches. The resistors need r3_cmc.osdi too.

Buffer loop gain
----------------

The plain five-transistor followers gave 0.35 dB of gain error at tt (loop gain
about 28 dB), because the NMOS pair at L = 2 um in weak inversion has gm/gds of
only 29 (operating point, 17.5 uA per device). NMOS cascodes on the input and
feedback devices, biased from vbnc, raise the loop gain above 40 dB and the
error to 0.08 dB (``buffer`` bench, ``follower_low``).

Plate keepers loading the 4 MHz range
-------------------------------------

With each keeper a 0.15/20 um NMOS gated from vdd (about 0.7 MOhm), the main
bench read -0.95 dB for the in-band tone in the 4 MHz range at tt, against
-0.47 dB in the 1 MHz range. Above about 13 kHz the keeper is a resistor to
ground in series with the switched plate, so every node carried an extra
1.4 uS. Gating the keepers from vbn puts them in weak inversion, where they add
under 0.5% of Gm, and the tone gain at 800 kHz came back to -0.51 dB (AC run of
the filter, 4 MHz range).

Capacitor banks sized from the 1 GHz node capacitance
-----------------------------------------------------

The first banks were sized from each node's capacitance measured at 1 GHz,
which gave a cutoff of 0.85 of nominal at 4 MHz instead of 0.97. At 1 GHz the
2 MOhm sense resistors shield most of their own distributed capacitance, which
the nodes do see at a few MHz. The banks are now sized with 0.38 pF more per
node and then scaled from AC runs of the whole filter (``ac`` bench: 0.970 in
both ranges at tt), and the ``cmfb`` bench prints each node's capacitance and
bank ratio at 1 MHz.

Buffer common-mode margin and bandwidth
---------------------------------------

The 1 pF load sits between the outputs, so in common mode each follower drives
only its parasitics. The common-mode loop crossed over at 131 MHz with 44
degrees of margin (``buffer`` bench at tt). A 0.3 pF MIM from each output to vss
brings it to 58 degrees at 120 MHz. At the same time the sizing rows had the
buffer at half the planned current, so its differential loop crossed at 21 MHz.
With 40 uA per tail instance and an L = 0.5 um mirror the closed-loop bandwidth
is 47.9 MHz at tt (``closed_bw_hz``).

THD at the hot corners
----------------------

The first full sign-off run read -35.9 dBc at ff_hot in the 4 MHz range and
-38.0 dBc in the 1 MHz range, against -38 dBc. With vbnc 0.2 V above vcm the
input pair had only 54 mV over its Vdsat at ff_hot, and its source swings with
the signal (k/(1+k) of the input, about 33 mV). Raising vbnc moves VDS from the
NMOS cascode to the input pair. With the cascode at gm/ID 22, ``thd`` and ``ac``
runs at ff_hot in the 4 MHz range gave -39.7 dBc and -0.52 dB at Ra = 20 kOhm,
and -46.3 dBc and -1.11 dB at 26 kOhm, as the cascode left saturation. Ra of
44 um (about 22 kOhm) gives -41.6 dBc and -0.73 dB there.
The sum of the two VDS is the input Vgs, so the cascode stays below its Vdsat at
tt and hot; this is open in signoff/pending.

Common-mode loop latching under a sign error
--------------------------------------------

With the cmfb amplifier's inputs swapped (the planted fault), the operating point
latched at a rail and the loop gain there never reached 1, so the ``cmfb`` bench
gave no margin at all. Each node in that bench is now tied to vcm through 1 MH,
which fixes the DC level and is open from 1 kHz up, and the loop-gain
measurement reads a loop that is positive feedback at DC as a margin of zero or
less. The fault then read -88 to -110 degrees on the schematic. Since the
``cmfb`` units of biquad_a are simulated from their extraction, the fault latches
their loops too, the loop gain at node xa stays near 1e-9 and the bench gives no
margin at all, so the fault is now held to the ``dc_gain`` row, which reads
-58 dB under it at tt (``ac`` bench on a patched copy, extracted core).

Loop-gain margin a turn too high
--------------------------------

After the Ra change above, the buffer's common-mode margin read 417 degrees
at ff_cold and ff_hot in the 4 MHz range (full sign-off run). The common-mode
loop gain has a sharp peak near 1 MHz, where the buffer's input gates couple into
node yb and its own common-mode loop, and the phase rises by half a turn there
between two sweep points. Unwrapped from DC, the phase at the 147 MHz crossing
came out a full turn high. The measurement now reads a crossing phase above
+180 degrees one turn down, which gives 57.1 and 60.2 degrees at those corners
(``buffer`` bench), and a test with such a step covers it. A transient with a
50 mV common-mode step at the input, ff_cold in the 4 MHz range, settles at node
ya within 4 us with no ringing left.

Common-mode error from the load mirror
--------------------------------------

The filter nodes sat up to 40 mV above vcm at ff_hot (whole filter's operating
point, schematic): the fixed PMOS loads were mirrored from a diode at 0.45 V of
VSD while they sat at 0.21 to 0.27 V. A cascoded reference (``Mprc_a/b`` over
``Mpr``) brought the mirror to the loads' VSD, which left 10 to 15 mV at the
fast corners from the channel-length modulation of the NMOS sink that feeds the
reference. A cascode on that sink (``Mn1c_a/b``, and ``Mnrc_a/b`` on its
diode) took the node errors to 6.8 mV or less at the five corners
(``headroom`` bench, schematic, commit cedeb95).

Buffer gain above one without its input cascode
-----------------------------------------------

With the buffer's own cascode line added, removing the input-side cascode
``Mbc`` to win headroom gave a follower gain above one: the input and
feedback devices ``Mbi`` and ``Mbf`` then sat at different VDS and their gm no
longer matched (``buffer`` bench, ``follower_low``, schematic). ``Mbc`` stays,
gated from ``vbbc``.

Leaf layouts: generator and rule traps
--------------------------------------

Met while the leaf cells were drawn (Magic, the kit's generators, signoff's
drc and lvs on each cell alone):

- The kit's Magic wiring section gives TopVia2 as a 1.9 um contact, so the
  bank's TopMetal2 risers and their vias are 2.2 um wide.
- Spare gate contacts of the range inverter are widened to the minimum Metal2
  area (M2.d).
- At full length the generator's gate contacts of the narrow 20 um keeper sit
  within 0.18 um of its source and drain contacts; ``polycov 80`` and
  ``viagate 80`` hold them back.
- A source fed only through the well or substrate is open to LVS: the vss trunk
  of capbank_a must reach the switches' source contacts in metal.

Plate parasitics of the first drawn bank
----------------------------------------

The first drawn capbank_a interleaved the units of all eight caps in one array,
with Metal4 slots of every plate net running under every row and the node
tracks (TopMetal1) in channels between rows. Extracted, each switched plate
carried 1.0 to 1.5 pF to vss and to the other plates, and each node 0.5 to
0.7 pF. In the 4 MHz range the plates float, so that capacitance sits in series
with the switched caps on every node, and the core's natural frequency came to
0.629 of nominal at tt in the 4 MHz range (``core`` bench, extracted), against
1.02 on the schematic. The bank is now drawn in columns, each holding the units
of one node and one plate, so a column's bottom plates are one Metal5 strip and
its top plates one TopMetal1 strap, and no wire of another net runs under a
plate. Plates leave at the bottom on Metal4 to Metal3 buses, nodes at the top on
TopMetal2 risers to TopMetal1 buses. In biquad_a the filter nodes' Metal3
tracks sit two pitches apart and are 0.6 um wide, and the x and y tracks of the
two channels are joined in the gaps between the units, not at the left edge.

Each node's extracted wiring (biquad_a's extraction, sum of the coupling
capacitances to every other net, ``signoff run signoff/biquad_a.toml``) against
the wire-load estimate that the schematic carried for it before the layout:

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate
     - Extracted
     - Main parts of the extraction
   * - xp, xn
     - 10 fF (5 fF at each of two gm outputs)
     - 360 fF
     - 148 fF to vss, 77 fF to the other x node, 66 fF to its own plate
   * - yp, yn
     - 10 fF (5 fF at each of two gm outputs)
     - 202 to 212 fF
     - 99 fF to vss, 28 fF to the other y node, 22 fF to its plate, 31 fF to x
   * - pxp, pxn (x plates)
     - none
     - 321 to 327 fF
     - 183 to 190 fF to vss, 66 fF to its node, 48 fF between the two
   * - pyp, pyn (y plates)
     - none
     - 128 to 134 fF
     - 67 to 84 fF to vss, 22 fF to its node

The estimates were low by 20 to 35 times at the nodes. The trims of capbank_a
now absorb the drawn wiring: the fixed x cap went from 8 units and a
13.36 um trim to 7 units and 8.54 um, the fixed y cap from 16.01 um to
12.05 um, and the switched trims from 2.5 to 11.92 um (x) and 9.05 to 10.0 um
(y). The natural frequency and Q came back to those of the schematic before the
layout: 1.014 and 0.521 (1 MHz), 1.028 and 0.497 (4 MHz), against 1.013 and
0.522, 1.022 and 0.501 (``core`` bench at tt, extracted against schematic).
The trims hold for the drawn core only; biquad_a's schematic for LVS carries
none of the wiring, so a schematic run of biquad_a reads the 4 MHz cutoff about
18% high.

Extracted core runs slow without KLU
------------------------------------

The first extracted runs of the core took 96 s for the operating point and
163 s for the ac sweep at tt, with the extraction's many small capacitors and
the default sparse solver. ngspice's KLU solver (``option klu``, in the
``[spice]`` options of both configurations) took them to 0.7 s and 1.7 s. The
noise bench goes back to the default solver (``option sparse`` in its deck),
since this ngspice stops a .noise run under KLU with "Noise simulation is not
(yet) supported with 'option KLU'".

Operating points that the solver could not find
-----------------------------------------------

At the crossings, single mismatch samples of the ``offset`` bench gave no
operating point (ss, 1.32 V, -40 C, bcs passives, sample 8 in the 4 MHz range,
and two more): KLU reported a singular matrix at the middle node of a 2 MOhm
sense resistor, and gmin stepping, source stepping and the transient fallback
all failed. The same sample converged under the sparse solver in 74 s, with an
offset of -1.048909 mV. With ngspice's ``rshunt=1e13`` (0.1 pS from every node to
ground) in the ``[spice]`` options of both configurations it converges under KLU
in 5 s and reads -1.048916 mV. The same option took the noise bench at ff_hot,
which runs under the sparse solver, from 12 minutes to 5 s, with the same result
(181.061 and 181.062 uVrms). All runs with the extracted core.

Longer loads against the common-mode loop
------------------------------------------

Failure: of four attempts at the offset stretch row (records, "Stretch
attempts", schematic runs), the one that met it, every PMOS load with its bias
and cmfb mirrors at L = 5 um (2.48 mV at tt), took the least cmfb margin in the
4 MHz range to 35 to 39 degrees against the binding 45, and its gm unit no
longer fitted the drawn top cell (``make layout`` stopped where g1's vcmfb
track met a vdd stub).

Cause: the common-mode loop sets the gates of the feedback loads ``Mpf`` from
the cmfb's diode ``Md2`` (mirrored 8:3), beside ``Md1``; at L = 5 um the gate
area on that node grows about six times and brings its pole inside the loop's
crossover in the 4 MHz range. The
load row of the gm unit grows about four times in length. Keeping ``Mpf`` and
the cmfb pair short keeps the margin (58.8 deg at ss_cold) but gives back the
offset (3.23 mV), since they carry as much of the load mismatch as ``Mp``.

Fix: none taken; the stretch rows stay printed as missed. The route known from
these runs is long loads in folded rows under a new gm floorplan, with the cmfb
loop compensated for the larger gate load, then extraction and new trims of
capbank_a.

Buffer cascodes short of their saturation voltage
-------------------------------------------------

Failure: the ``headroom`` bench at the five corners (2026-12-25) finds the
buffer's NMOS cascodes under their Vdsat at tt (``Mbg``, -17.7 mV), ss_cold and
ss_hot (``Mbc``, -37.4 and -45.9 mV) and ff_hot (``Mbg``, -57.1 mV, with the
feedback device ``Mbf`` at -6.9 mV). The buffer rows still hold, because the
loop gain has margin, but the devices are not where their sizing rows put them.

Cause: each follower's output sits at its input's common mode, so between the
tail node and the output there is only the input device's VGS, 0.24 V at ff_hot
in weak inversion, while the input device and the cascode need 0.31 V of Vdsat
together. The gate line ``vbbc`` can only move the shortfall from one device to
the other.

Fix: not made. Three attempts are recorded (records, "Buffer cascode
attempts"): shorter input devices give the feedback device more VDS but not the
cascodes, and a lower vbbc on top of them brings the worst case from -57.1 to
-44.1 mV at ff_hot, at 0.6 mV more offset sigma. The row
``lazgmc:spec:headroom`` in signoff/pending holds it. The route left is a
level shift in the feedback path, so that the input pair sits lower than the
output, which is a redesign of the buffer's loop and its margins.

Model THD short of the transistors'
-----------------------------------

Failure: the first model, with only the input curve odd, read -58.8 dBc at
200 mVpp out in the 1 MHz range at tt against -52.7 dBc for the transistors
(``model`` bench). Fourier tables of each node in a copy of the ``thd`` deck
put the third harmonic at -63.5, -59.7, -53.7 and -53.2 dBc on xa, ya, xb and
yb, against -66.9, -64.2, -60.4 and -58.8 dBc in the model: every unit
distorted about 3 to 4 dB more in the filter than its DC sweep said.

Cause: the sweep held the unit's outputs at vcm, while in the filter they swing
as far as the inputs. A sweep of the output with the input at vcm shows the
current that the output draws growing faster than linearly, by about 4 uA/V^3,
a quarter of the input curve's cubic term.

Fix: the model takes that odd cubic term of the output (``gout_a3``) from the
output sweep, and the input curve is fitted on its relative error, so small
swings count. The model then reads -54.8 dBc (1 MHz) and -54.9 dBc (4 MHz)
against -52.7 and -51.4 dBc (``model`` bench at tt, extracted core). The 2 to
3.5 dB left are not modelled; the records on the model say so beside their
figures.

Common-mode bench on the fallback at ss_cold
--------------------------------------------

Failure: the ``cmfb`` bench holds each node's DC point through 1 MH inductors
that open the loop above DC. At ss_cold it reached an operating point only
through ngspice's transient fallback: dynamic gmin stepping failed under KLU
at every corner, and the nodes read 0.6 mV below vcm, so the point was not a DC
solution of the circuit.

Cause: KLU fails on the matrix that the 1 MH inductors make; the sparse solver
does not.

Fix: the bench runs on the sparse solver (``.options sparse`` in
benches/cmfb.sp). Gmin stepping then converges at every corner with the nodes at
vcm, and the bench runs in 7 s instead of 60 s at ss_cold (least margin
59.8 deg there, ``signoff sim signoff/lazgmc.toml cmfb --corner ss_cold`` on
commit 75e90df). The bench builds its nodes from the schematics of gm, cmfb and
capbank_a, so its figure is a schematic figure and is labelled so.

Response below Butterworth in the 4 MHz range
---------------------------------------------

Failure: normalised to its own cutoff, the 4 MHz response lay 0.47 to 0.53 dB
below an ideal fourth-order Butterworth at 0.5 and 0.8 fc and 1.0 to 1.6 dB
above it at 2 fc at every corner, and the 1 MHz response 0.16 to 0.22 dB low at
0.5 fc (ac bench against the ideal response, extracted core).

Cause: the Q of both sections was low, more so in the 4 MHz range. Each node
carries two cmfb sense networks of long rppd strips; at 4 MHz those strips act
as distributed RC lines, and the conductance they load a node with rises from
0.74 uS at DC to about 2 uS per unit, which damps both sections. The trims of
C2/C1 had been set from capacitance alone, with the drawn wiring counted in x
but not the loss.

Fix: the ac bench prints each biquad's f0 and Q (``f0_a_ratio``, ``q_a``,
``f0_b_ratio``, ``q_b``) and the largest deviation from the ideal response up
to fc, at half fc and at 2 fc. Q is then set by C2/C1 in both banks from those
figures: capbank_a has one fixed x unit fewer with new trims from the
extraction, and capbank_b sets Q = 1.307 with fixed caps for 4 MHz and 10 and
21 switched units for 1 MHz. Both banks' trims were scaled so that the typical
cutoff sits at 0.97 of nominal again. The deviation up to fc is then at most
0.143 dB in both ranges at the five corners (CI run on commit 8075063,
extracted core; datasheet, "Extra figures").

Mirror finger widths
--------------------

Failure: mirrors mixed finger widths (the cmfb diode ``Md2`` 5.145 um against
the gm's ``Mpf`` 3.57 um; the bias's ``Mps`` and ``Mpn`` 4.46 um against
``Mpr`` 3.57 um), while the kit's ID/W moves by about 25% between 4 and 8 um
fingers in weak inversion, so a mirror's ratio was not its width ratio.

Fix: one finger width within every mirror. ``Mps`` has five fingers and ``Mpn``
is split into a 2 uA and a 3 uA row (``Mpn_a``, ``Mpn_b``) at ``Mpr``'s finger;
in the cmfb-to-gm mirror ``Md`` and ``Mc`` are single 1.387 um rows sized with
the ``Mpf`` finger, ``Mct`` has three 2.774 um fingers and ``Mpf`` three fingers
of the same width as ``Md``. Two trials failed on the way: ``Md`` at 1.04 uA
with 3.24 um ``Mct`` fingers left the node common modes 15 to 22 mV below vcm,
and ``Md`` with two fingers, or ``Mct`` with an even finger count, failed the
cmfb layout's DRC or LVS as layout/cmfb.tcl draws it, so those rows stayed as
above. With the fix the
node common-mode errors read -4.1 mV (tt), -7.2 mV (ss_cold) and -1.1 mV
(ff_hot) (``headroom`` bench, commit 898ef4a), and ``make size`` passes.

Outputs and gate lines floating with enable low
-----------------------------------------------

Failure: with enable low the outputs read 0.483 V in an operating point and
0.08 V in the main transient before enable, the filter nodes 21 to 28 mV, vcm
1.6 mV and vbpc 1.02 V, each held by leakage only.

Fix: enable-gated switches in the cells that own those nets: in ``bias``,
vbnc, vbbc and vcm to vss and vbpc to vdd; in the buffer, its own enable
inverter, the outputs to vss and its mirror gates to vdd. The power-down bench
(benches/powerdown.sp) first tried an operating point with everything off,
which ngspice could not find at ss_cold and replaced by a transient state
without a word; the bench therefore reads every level from the last 2 us of a
settled transient, once with the iref source on and once after it is switched
off, and prints the largest slew in those windows as proof of rest. It reads
0.034 uA of supply current at tt without the iref source, every pin within
0.03 mV of vss and every gate line within 0.4 mV of its rail at the five
corners (``signoff sim signoff/lazgmc.toml
powerdown``, commit ac7caa6); the filter nodes, which no switch holds, sit 7 to
42 mV above vss.

Drawn halves that differ
------------------------

Failure: in biquad_a's extraction xp had 13.8 fF to vdd against 3.5 fF on xn,
xn-yp coupling 13.6 fF against 1.15 fF for xp-yn, yp 211.9 fF against yn
202.3 fF, and every unit's source node sp 38.5 fF against 26.9 fF on sn.

Cause and fix, one at a time (``signoff sim signoff/biquad_a.toml core``, then
the extraction it writes, summed by net):

- biquad_a's two channels are mirrored about their centre and the x and y gap
  risers centred: xp-vdd 13.8 to 7.6 fF, vbn-xp 6.5 to 1.0 fF.
- capbank_a's node buses ran xp, xn, yp, yn up from the array, each from its
  own first column, so xn ran beside yp over most of the array and xp beside
  no y bus. A first trial, the buses as yp, xp, xn, yn with the end columns
  mirrored, left the x totals 20 fF apart and was put back. The buses are now
  yp, xp, xn, yn with each pair starting at its pair's first column, so that
  each x bus runs beside its own y bus over the same length: xp and xn
  358.3 and 359.7 fF, yp and yn 211.6 and 211.0 fF, xn-yp 2.2 fF against
  xp-yn 1.2 fF (commit ddb5a6a). Both x-y couplings of a half rose from
  about 20 to 29 fF, which moved the core's 4 MHz cutoff from 0.983 to 0.988
  of nominal at tt.
- In each gm the p tails and p inputs sit at both ends of their rows, so the sp
  tracks span the rows while the sn tracks span the middle, and the sp tail
  track lay next to the vss rail. Drawing the sn tracks as long balanced the
  totals (44.7 and 45.2 fF in the gm cell alone) but doubled the sp-sn
  coupling to 24 fF, which lies across the degeneration resistor and would add
  phase lead to every Gm; it was not kept. The sn tail track now lies next to
  the rail instead: sp 36.0 fF and sn 29.3 fF in biquad_a's extraction.

What remains is xp 7.6 fF to vdd against 3.5 fF on xn, in the channels
between the units.

Tail and cascode headroom at ff_hot
-----------------------------------

Failure: at ff_hot the gm tails sat 4.2 to 9.3 mV above their Vdsat and the
NMOS cascode ``Mnc`` 53.5 mV below its own, so every tail leaves saturation on
each negative signal peak, at the corner where THD is worst.

Cause: a gm unit's output common mode equals its input's, since every node is
the input of the next unit, so the input device's VGS is all there is for the
input device's and the cascode's VDS together. In the 4 MHz range at ff_hot
that VGS is 0.363 V, 7 mV short of the two Vdsat alone. vcm and vbnc only move
the shortfall between the tail, the input device and the cascode.

Fix: not found. Two attempts are recorded (records, "Gm stack attempts"): vcm
up by 37 to 44 mV gives the tails 30 mV more but costs THD 3.7 dB at ff_hot,
because the input device's VDS is what THD follows there; raising the input
drains with it keeps THD but takes the bias's ``Mpn`` 22 mV below its Vdsat at
ss_cold and ss_hot. The R31 mirror change moved THD at ff_hot from -43.2 and
-42.1 dBc to -43.4 and -42.7 dBc (1 and 4 MHz, ``signoff sim
signoff/lazgmc.toml thd --corner ff_hot``, commit 898ef4a), with the tails at
+7.3 mV. The project row ``headroom`` (50 mV) stays open in signoff/pending
with its figures.

Q over the trim code
--------------------

Failure: with the first trimmed banks, biquad B's Q in the 4 MHz range rose by
3.9% at trim code 0 and fell by 1.6% at code 127 against the default code (ac
bench at tt on the schematic, before the banks were recalibrated), while it held
within 0.01% in the 1 MHz range. Code 0 puts f0 at 1.43 times its default
frequency and code 127 at 0.74 times.

Cause: the unit's Gm lags by 0.28 degrees at 1 MHz, 1.1 degrees at 4 MHz and
1.56 degrees at 5.6 MHz (an AC run of one gm_unit with its outputs held at tt,
schematic), about 0.8 ns of delay, most of it from the L = 3 um input pair. A
two-integrator loop turns a lag of phi per integrator into a Q higher by about
2 Q phi, so Q follows the frequency that the code sets.

Fix: a MIM capacitor Cc of 8.1 um x 8.1 um (0.1 pF) across Rs in ``gm``. With
k = gm Rs / 2 = 1.5 it leads Gm by about 0.6 omega Rs Cc, which cancels the
delay. In the same runs with Cc added to the netlists, biquad B's Q at code 0
and 127 moved by +1.3% and -0.04% at tt, +1.2% and -0.01% at ss_hot and +1.4%
and -0.4% at ff_cold. Cc also takes about 6% off each section's Q in the 4 MHz range,
which the banks' calibration absorbs.

What remains is biquad A at ss_cold in the 4 MHz range, whose Q falls by 3.2%
at code 0 and rises by 2.8% at code 127 on the extracted core (signoff/pending).
Two things push it there. The cmfb sense strips load every unit output with a
loss that grows with frequency (design notes, "Response below Butterworth in the
4 MHz range"), which lowers Q as the code raises f0; in the extraction of the
core drawn with two damping units (commit df34f95) node xa's conductance rose
from 3.1 uS at 2 MHz to 4.2 and 5.8 uS at 4 and 8 MHz, against 2.3 to 3.1 uS on
the schematic, and taking its five Cc out left that unchanged. And at ss_cold the wcs rppd and
MIM make Rs Cc a fifth longer while the units lag less, so Cc leads. A smaller
Cc does not serve both sections: with the extracted netlists edited by hand,
Cc of 7.0 and 6.0 um in place of 8.1 um moved biquad A at ss_cold only to
-2.65% and -2.20% at code 0, while biquad B's Q at code 0 rose to +2.19% and
+2.52% at ff_hot and to +1.56% and +2.08% at tt (those runs also put 20 fF on
sp and sn of biquad B's schematic units, see below). Cc stays at 8.1 um.

The schematic of ``gm`` still estimates 3 fF of wiring on sp and sn, where the
drawn cell has about 26 and 20 fF. With 20 fF on each in biquad B's units (the
same hand-edited runs) its Q at code 0 at ff_hot reads +1.76% instead of +1.93%,
so the low estimate makes biquad B's trim rows look slightly worse, not better.

Doubled damping in biquad A
---------------------------

Failure: with biquad A damped by two units (gq = 2 Gm, C2/C1 = 1.17, so that
both of its nodes sat near 3 pF at 4 MHz), the clean-clone CI run on commit
df34f95 missed three locked rows: THD -34.2 and -35.0 dBc at ff_hot against
-38 dBc (-43.8 and -42.3 dBc at tt), the in-band tone's gain -1.24 dB at ff_hot
against -1 dB, and the model's cutoff 5.6% off the transistors' at ss_cold in
the 4 MHz range. The first two follow from the damping.

Cause: at low frequency node x of a biquad carries y (gq + gy) / Gm, so doubling
gq doubles x's swing at the same output. Every unit whose input or output sits
on xa then works at twice the amplitude, and with the tails and cascodes already
at their edge at ff_hot (headroom row) THD rose by about 8 dB at every corner.
The same factor doubles what node x's loss costs at DC: biquad A's gain at
ff_hot fell from -0.28 to -0.54 dB. Taking the second unit out of the same
netlists moved THD at tt in the 4 MHz range from -42.1 to -49.9 dBc (``thd``
bench, schematic).

Fix: biquad A keeps one damping unit, and its y node is made trimmable another
way. g2 and gq, the two units whose outputs drive ya, share one cmfb: the
second sense network (two 1 MOhm rppd strings bridged by 0.2 pF MIMs) was
about a fifth of ya's capacitance, and without it ya's parasitic part fell from
1.48 to 0.83 pF on the schematic (``nodes`` bench of records/nodes.toml at tt). The shared loop
drives both units' load halves, which doubles its gain; its phase margin on ya
reads 74 and 71 degrees at tt (``cmfb`` bench, schematic, 1 and 4 MHz).

Model cutoff above the transistors' in the 4 MHz range
-------------------------------------------------------

Failure: with Cc in the units, the model's cutoff came out 4.1% to 5.6% above
the transistors' in the 4 MHz range (CI run on commit df34f95), against 0.4% to
1.3% before, and still 2.4% to 4.8% after the damping went back to one unit
(CI run on commit c8f161a).

Cause: the model's units had no phase and its nodes lost only the units' DC
output conductance. Cc now leads the transistors' units at the fast corners and
ss_cold, and the cmfb sense strips load each node with a loss that grows with
frequency (node xa 4.2 uS at 4 MHz against 1.5 uS from the units' DC output
conductance), and both lower the transistors' Q.

Fix: the model bench measures the unit's phase at 1 and 4 MHz in its unit deck
and writes it as a lead time, and each node's conductance at the range's
nominal cutoff, less what the units already account for, as an extra loss. In
the CI run on commit ef7e52c the model's cutoff lies 2.5% to 3.5% above the
transistors' in the 4 MHz range and 1.0% to 1.3% in the 1 MHz range. What is
left is mostly biquad A's drawn units, which lead more than the schematic unit
that the unit deck measures.

ngspice's notes inside printed figures
--------------------------------------

Failure: the nodes bench stopped with "c_ya: '4Note:' is not a number". ngspice
wrote "Note: Starting dynamic gmin stepping" to stderr in the middle of the line
that printed c_ya, and both streams went to one log.

Fix: the model decks' runner writes stderr to its own file, reads the printed
figures from stdout only and scans both for errors.

Drawing the trimmed bank
------------------------

The trims add 56 plates, each with its own switch, to capbank_a. Each column of
the MIM array holds caps of one node only and at most two plate runs: the lower
run leaves straight down on Metal4, the upper one through a Metal4 lane in the
column gap, and every switch sits directly under its plate's exit, so the
floating plates see little more than their own caps and switch. The failures
met while drawing it, each fixed in layout/capbank_a.tcl or layout/biquad_a.tcl:

- The kit's MOS generator with its guard ring and default vias fails M1.b,
  M2.b, V1.b and M2.d on its own at L = 0.13 um. The switches are bare devices
  beside a p-tap rail with their own Metal1 stubs and via stacks.
- A tap rail painted in the parent cell over a generated guard ring made Magic
  write ThickGateOx around every device (TGO.a, Gat.a3). Taps no longer
  overlap generated devices.
- Devices under 0.3 um wide come out with a widened diffusion, which failed the
  placement's size check. The narrow switches are placed by their cell origin,
  with the contacts read from the generated cell.
- The 0.8 um trim pins at a 1.0 um pitch broke M3.b; the leads are now at a
  1.2 um pitch with 0.7 um pins. The TopMetal1 node buses end 0.42 um past their
  TopVia1 (TV1.d).
- Sign-off counts the MIM of every listed cell, so the bank's MIM counts twice
  (alone and inside biquad_a) against the recommended total MIM.gR. With whole
  dummy units in the ring the build came within 1% of it; the ring is now of
  5 um strips (117.9k um2 counted).
- When the bank's middle moved, its node pins met g3's inn stub. biquad_a now
  steps the bank right until its pins clear the gm pins and risers, and the
  four node pins sit together at the bank's middle so that xp and xn take
  equal tracks.
- With the shared cmfb on node y, the check that keeps a second Via3 off the
  cmfb sense pins matched instances by name and would have missed ``xcy``; it
  now goes by the placed cell.

The bank is 927 x 189 um in six rows and biquad_a 935 x 457 um (0.429 mm2).
About 60% of the core is used, with room for a fourth cmfb in the top row, so
the whole filter's 0.5 mm2 will need another floorplan of the units.

Parasitic share of every node
-----------------------------

What no trim code scales (gates, drains, the cmfb sense networks, wiring, the
range switch and the off trims' plates) must stay inside the 0.70 of each node
that the bank keeps fixed. ``make node-shares`` measures every node's
capacitance with the other nodes held, at codes 0, 59 and 127, and takes the
parasitic part as the code-0 capacitance less the fixed MIM that
cells/capbank.tcl types out. Run on commit ef7e52c at tt: biquad A from its
extraction, biquad B from its schematic with the leaves' wire-load estimates.

.. list-table::
   :header-rows: 1

   * - node
     - total at code 59, 4 MHz / 1 MHz, pF
     - parasitic, 4 MHz / 1 MHz, pF
     - parasitic share, 4 MHz / 1 MHz
     - code 0 and 127 against code 59, 4 MHz
   * - xa (extracted)
     - 5.574 / 22.93
     - 1.369 / 1.419
     - 24.6% / 6.2%
     - 0.702 / 1.346
   * - ya (extracted)
     - 1.908 / 7.119
     - 1.238 / 1.254
     - 64.9% / 17.6%
     - 0.709 / 1.347
   * - xb (schematic)
     - 2.250 / 9.137
     - 0.869 / 0.907
     - 38.6% / 9.9%
     - 0.700 / 1.346
   * - yb (schematic)
     - 4.604 / 17.76
     - 1.295 / 1.331
     - 28.1% / 7.5%
     - 0.700 / 1.345

The design values are 0.699 and 1.347 of code 59. Node ya is the only one above
half parasitic in the 4 MHz range: it is the small node of the low-Q section,
C2 = Q^2 C1, and carries g2's and gq's outputs with their shared cmfb and three
unit inputs. Its trim caps are small (9.9 fF for the LSB), and an off trim
already adds its plate's own capacitance in series, so a trim that turns on adds
noticeably less than its MIM: code 59 lands 1.5% below its design value, which
puts code 0 at 0.709 of it. Both B nodes will rise once biquad_b is drawn.

DC gain at the fast, hot crossings
----------------------------------

Failure: the ac bench at the crossing ff, 85 C, wcs passives, 1.32 V read a DC
gain of -1.046 dB in both ranges on commit cf9f2a8 (``signoff sim
records/crossings.toml ac --corner ff_wcs_hot_hi``, extracted core), against
the specification's 1 dB, where the crossing record on commit 5d2532b had
-0.912 dB. The same run on both commits, with each section's gain taken at
100 Hz in the 4 MHz range, gives biquad A -0.358 and -0.414 dB, biquad B -0.362
and -0.410 dB and the buffer -0.191 and -0.222 dB. All three lost some gain.

Cause: one ``gm_unit`` swept with its outputs held at vcm (the model bench's
unit deck, run on the netlists of both commits at that crossing) has the same
Gm, 68.1 uS, but an output conductance of 1.42 uS on 5d2532b and 1.51 uS on
cf9f2a8, 2.09% and 2.22% of Gm. Between the two the bias was redrawn and its
cascode line retuned: vbnc rose from 0.787 V to 0.803 V while vcm rose from
0.558 V to 0.565 V, so the NMOS cascode ``Mnc``, which sits below its Vdsat at
the fast hot corners, lost another 9 mV of VDS. Mpf's finger count, the other
change to ``gm`` in that span, moves the output conductance by under 0.01%. The
buffer's 0.03 dB is its own cascodes', below their Vdsat there.

Fix: g1 of biquad B is ``gm_g1``, the unit with Rs halves of 13.74 um in place
of 14.58 um, typed out from gm's netlist by cells/gm_variant.tcl. g1 only scales
the passband, so its Gm may exceed g3's by both biquads' node x loss without
moving a pole: at ff_hot its Gm is 77.99 uS against the unit's 75.74 uS (+3.0%,
headroom bench, commit ce94852). We took it in biquad B alone because biquad
A's g1 is drawn, and a unit with a shorter Rs moves its own pins, so a second
drawn unit would need its own floorplan. In ``signoff sim`` runs of the ac bench
on commit ce94852 the DC gain reads -0.366 dB at ff_hot and -0.093 dB at
ss_cold (-0.618 and -0.401 dB in the CI run on commit ef7e52c).

Biquad A's Q over the trim code
-------------------------------

Failure: biquad A's Q moved by -3.24% at trim code 0 and +2.78% at code 127 at
ss_cold in the 4 MHz range (ac bench, extracted core, CI run on commit ef7e52c),
against the project's 2%. The cause given then was the cmfb sense strips' loss,
which grows with frequency.

Cause: runs of the ac bench at ss_cold on the extracted core of commit cf9f2a8,
each with its netlist edited one way, put the strips' part at about half a
point. With every one of the core's 270 sense-strip segments replaced by a
resistor without capacitance, A's Q moves by -2.72% and +2.32%. With Cc taken
out of A's four units it moves by -0.88% and +1.31%. Cc was sized against the
unit's lag for biquad B, whose Q of 1.31 makes it 2.4 times as sensitive to the
units' phase as A. In biquad A two other effects move Q the same way at
ss_cold: Cc's lead is a fifth larger with the wcs rppd and MIM, and the C2/C1
ratio itself drifts with the code, because node ya is 65% parasitic and its
MIM, 10% larger at wcs, is a smaller part of it than of xa. At ff_hot the
lag wins instead: without Cc, A's Q at code 0 reads +1.98% there.

Fix: ``gm``, biquad A's drawn unit, takes a Cc of 4.1 um (26 fF), while
biquad B's units, ``gm_b`` and ``gm_g1``, keep their own larger Cc (next
paragraph). The edited runs gave
-2.05% and +2.01% for 5.7 um, -1.77% and +1.85% for 5.0 um, and for 4.1 um
-1.47% and +1.67% at ss_cold and +1.67% and -0.35% at ff_hot, the two ends in
balance. On the redrawn core (commit ce94852, ``signoff sim`` of the ac bench)
A's Q moves by -1.46% and +1.67% at ss_cold and at most +1.67% at ff_hot. The
smaller lead raises A's Q at the default code by about 3% in the 4 MHz range
(0.538 to 0.555 at tt in the edited run) and its largest deviation from
Butterworth up to fc from 0.057 dB to 0.090 dB; the banks are calibrated again
when biquad B is drawn.

The crossings run with A's new Cc (``make crossings`` on commit 1d68685) then
showed biquad B's Q at code 0 in the 4 MHz range 2.48%, 2.31% and 2.12% above
its default at ss with bcs passives, 85 C (1.08 and 1.32 V) and at ff with
bcs passives, 85 C, 1.08 V, where Rs Cc is a fifth shorter and the lead least,
against -1.33% at ff with wcs passives, 85 C, 1.08 V in the 1 MHz range. Cc of
8.1 um could not centre that spread. With 9.6 um (0.14 pF) in ``gm_b`` and
``gm_g1`` (edited runs of the same benches) B's Q at code 0 reads +1.83% at
ss, bcs, 85 C, 1.08 V, -1.57% at ff, wcs, 85 C, 1.08 V (1 MHz), +1.24% at ff_hot
and -1.35% and -1.40% at ss_cold (4 and 1 MHz).

Sense strips' loss over frequency
---------------------------------

Each drawn Rcm half is 22 rppd strips of 89.5 um in series, so the extraction
holds the sense network as a distributed RC line (about 0.1 fF of strip
capacitance per um against 520 Ohm per um), where the schematic's one rppd puts
its capacitance at its two ends. A side of the sense network in the drawn
form (44 strips and Ccm, AC runs of one side at tt in a scratch deck with the
kit's models) has 0.5 uS at DC, 1.05 uS at 2 MHz and 2.17 uS at 8 MHz, which
is the rise that node xa shows in the extraction.

A long RC line's conductance tends to sqrt(omega c / 2 r) whatever its length, so
shorter or wider strips cannot lower the 8 MHz figure. A side of 1 MOhm gives
1.12 and 2.10 uS at 2 and 8 MHz, 600 kOhm 1.68 and 2.05 uS, and 400 kOhm 2.57
and 2.68 uS, flat but with five times the DC loss on every node. Bridging
segments with their own Ccm helps only when each bridge is much larger than the
strip capacitance beside it. One Ccm of 0.4 pF across each half gives 0.76 and
2.78 uS (worse at 8 MHz), four of 0.8 pF give 0.59 and 1.48 uS, and only eleven
of 2.2 pF, 24 pF of MIM a side, hold 0.53 to 0.65 uS. Since the strips take
only half a point of biquad A's Q swing (previous note), the sense network is
left as it is. The model bench prints each x node's conductance at 2 and 8 MHz
(``g_xa_2mhz_us``, ``g_xa_8mhz_us``, ``g_xb_2mhz_us``, ``g_xb_8mhz_us``) at
the five corners.

End dummies on the gm and cmfb rows
-----------------------------------

The tail and load rows of ``gm`` had no end dummies, so the edge finger of each
row belonged to the p side, and ``cmfb`` had none at all. The first cut put a
dummy of the neighbour's full size at each end of every row: DRC and LVS were
clean, but ``gm`` grew from 200 to 301 um and biquad_a to 1269 x 457 um
(0.58 mm2). The dummies now have one finger of the neighbour's finger, as in the
bias rows, which leaves ``gm`` at 215 x 60 um (with the smaller Cc) and
biquad_a at 935 x 453 um. Traps met while drawing them, each fixed in
layout/gm.tcl or layout/cmfb.tcl:

- A gate strap over the whole row would have tied the dummies' gates to vbn,
  vbnc or vbpc and so shorted those lines to a rail. The straps cover only the
  devices between the dummies.
- The gm cascodes' Metal1 links to the vbnc and vbpc risers crossed the right
  dummy's plate, and the cmfb's vbn bar and its mid bus ran over or 0.1 um from
  a dummy's contacts (M1 spacing). Those links run on Metal2.
- The cmfb's pair row has no rail of its own. Its dummies tie sideways to the
  tail dummies' tap columns, which reach up to the pair row.

Buffer cascode bias from its own tail node
------------------------------------------

Failure: the buffer's NMOS cascodes sat below their Vdsat at every corner in
the whole filter's operating point (Mbc -41.5 mV at ss_cold, Mbg -65.7 mV at
ff_hot; headroom bench, CI run on commit ef7e52c), because vbbc was a current
times a resistor that followed neither the supply nor the buffer's own devices,
and the bias's Mpn sat at exactly its Vdsat at ss_cold.

Cause and fix: a replica of the diode load with a cascode VGS over it, as first
planned, follows Mbc's drain only. Mbg's drain is the output, which follows
vcm, so at 1.32 V such a line would rise with the supply and push Mbg deeper.
vbbc now copies the buffer's tail node instead: Mbir, a copy of Mbi with its
gate on vcm, sits on the sink Mn3, Rbs sets the input drains 0.14 V over that
node, and the diode Mbcr lifts the line by one cascode VGS. The cascodes'
sources then follow the input VGS over process, supply and temperature. Rbc is
gone, so Mpn feeds vbnc directly and has about 35 mV more room. The buffer's
least margin went from -26.3 / -41.5 / -50.5 / -7.8 / -65.7 mV to 25.2 / 27.8 /
-7.3 / 40.5 / -46.9 mV at tt / ss_cold / ss_hot / ff_cold / ff_hot, and its
share of the DC gain at ff, wcs, 85 C, 1.32 V from -0.222 dB to -0.073 dB
(headroom and ac benches with ``signoff sim`` on the branch's commit 6eb9c5a,
biquad B with its earlier g1). In a unity-gain follower Mbf's VGS must hold
both Mbf's and Mbg's Vdsat, about 0.246 V against 0.31 V at ff_hot, so no bias
line gets both above zero there; about -31 mV each is the best split.

Failures met on the way:

- Rbs at 84 um (0.13 V) left Mbi 5.8 mV above Vdsat at ff_hot, and its larger
  input load put biquad B's Q at code 0 at 2.002% against 2%. Rbs is 90 um
  (0.14 V), which gives 1.981%.
- Without Rbc, Mpn is no longer starved and delivers its full current, so vbnc
  rose and the gm cascodes lost 1.5 mV at tt, 8.8 mV at ss_cold and 5.8 mV at
  ss_hot. The lower vbnc at the slow corners had been a side effect of the
  starved mirror; Rnc was left as it is.
- Rbs follows rppd, not the MOS corner, so where wcs passives meet fast MOS hot
  Mbg still reads -67 mV (-111 mV before).

Planted bank fault without an operating point at ss_cold
--------------------------------------------------------

Failure: in the CI run on commit fe4e834 the planted fault
``capbank_b_unit_count`` was not judged: two of its ten ``ac`` runs gave no
value. At ss_cold the faulted filter's operating point for the other range's
sweep (the deck alters the range pin after the first sweeps) failed under KLU
with a singular matrix at vbpc and at the middle node of a ``gm_g1`` Rs, and
gmin stepping, source stepping and the transient fallback all failed. The same
fault had been judged on commit 1d68685, which differs only in biquad B's Cc,
so the failure is a solver path, not the circuit.

Fix: ``rshunt=1e12`` (1 pS from every node to ground) in the ``[spice]``
options of signoff/lazgmc.toml, in place of 1e13. Rerun by hand with the
faulted deck, it converges with no singular matrix and no fallback (1e13: one
transient-fallback failure; ``method=gear``: none, but singular matrices; a
higher iteration and step count: seven). 1 pS is a millionth of the smallest
node conductance in the filter (about 0.5 uS), and the crossings record was
run with 1e13. The same change in signoff/biquad_a.toml sent the ``core``
bench at ss_cold in the 1 MHz range to the transient fallback (CI run on commit
38f1f11, f0 ratio 0.91790 against 0.91745 without it on commit fe4e834), so the
drawn blocks' configurations keep 1e13.
