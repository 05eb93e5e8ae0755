Budgets
=======

These budgets were redone from the project's own gm/ID tables before the
schematics were drawn, and updated as the sizes settled. Every figure below
comes from ``tclsh sizing/budgets.tcl`` (tables from ``make gmid``, rows from
sizing/devices.tcl) or from ``make size``, unless it names a sign-off run. They
are estimates from the tables, not simulations of the filter. The sign-off
figures of the schematic are in the README.

Power
-----

Every branch is counted once, at its device to vss (the reference diode counts
the 10 uA that the bench feeds into ``iref``).

==========  =====  ==========  ========
block       count  per block   total
==========  =====  ==========  ========
``gm``      8      40 uA       320 uA
``cmfb``    8      6 uA        48 uA
``bias``    1      30 uA       30 uA
``buffer``  1      160 uA      160 uA
total                          558 uA
==========  =====  ==========  ========

That is 0.67 mW at 1.2 V against 0.8 mW. The buffer takes twice the plan's
current because its closed-loop bandwidth must stay above 40 MHz into 2.3 pF
per side (see the design notes).

Offset
------

Sigma of the input-referred offset, Vth and beta terms together, with the kit's
single-device mismatch (NMOS 3.9 mV um and 0.5 % um, PMOS 2.2 mV um and
0.33 % um) over each side's total area. The load term is the load current
mismatch over Gm, and the tail term is the tail current difference times Rs/2.
Four units (g1 and g3 of each biquad) reach the output, and the buffer adds its
two followers.

========  =====  ====  ====  ====  ======  ======
corner    input  load  tail  unit  buffer  filter
========  =====  ====  ====  ====  ======  ======
tt        0.77   0.86  0.77  1.39  1.06    2.96
ss_cold   0.77   0.94  0.95  1.54  1.01    3.24
ss_hot    0.77   0.81  0.64  1.29  1.10    2.80
ff_cold   0.77   0.94  0.97  1.56  1.01    3.27
ff_hot    0.77   0.82  0.65  1.30  1.11    2.83
========  =====  ====  ====  ====  ======  ======

All figures are in mV. The estimate stays under 3.3 mV against the 6 mV row,
and near the 3 mV stretch row. The per-instance dL and dW terms (2 nm and 4 nm)
move the current by under 0.1% at these sizes and are left out.

DC gain
-------

Each biquad loses 1/(1 + gx/Gm), where gx is node x's conductance: two cascoded
unit outputs and two 2 MOhm sense resistors per side. Output conductances come
from the tables' gm/gds at each device's row VDS, and Gm from gm/ID at the same
current density with Rs at its corner.

========  ============  ==========  ========  ========  ======  =======
corner    outputs (uS)  Rcm (uS)    gx (uS)   Gm (uS)   gx/Gm   loss
========  ============  ==========  ========  ========  ======  =======
tt        0.754         0.500       2.51      79.9      3.1%    0.27 dB
ss_cold   0.649         0.460       2.22      80.1      2.8%    0.24 dB
ss_hot    1.249         0.450       3.40      69.6      4.9%    0.41 dB
ff_cold   0.629         0.562       2.38      93.2      2.6%    0.22 dB
ff_hot    1.142         0.550       3.38      79.8      4.2%    0.36 dB
========  ============  ==========  ========  ========  ======  =======

gx is slightly over the plan's 3% at typical and well over it hot, so two
biquads lose 0.5 to 0.8 dB and the buffer another 0.08 dB (its loop gain is over
40 dB with the cascoded pair). Note that this estimate takes each cascode at its
row VDS. In the schematic the NMOS cascode drops below its Vdsat at tt and hot,
which the sign-off runs of the schematic include (worst DC gain -0.73 dB at
ff_hot in the ``ac`` bench at Ra = 44 um, README results run). If a corner falls short, g1 of each biquad can be scaled
by 1 + gx/Gm through its Rs.

Headroom
--------

``make size`` prints VDS minus Vdsat at every corner for each device at the
current density it is sized for, with VDS taken from its row. At ss_cold every
device keeps at least 53 mV, the smallest being the NMOS cascode ``Mnc``.
The same report shows where the
margin goes at the hot corners: the input pair reads -1 mV and the NMOS cascode
9 mV at ss_hot, at their row VDS. In the schematic, vbnc sits 0.23 V above vcm
(Ra) so the input pair has 96 to 122 mV over its Vdsat at every corner, and the
NMOS cascode takes what is left, down to -80 mV at ff_hot. The sum of the two
VDS is the input Vgs, so both cannot keep 50 mV when the input Vgs is small.

Cutoff spread
-------------

fc follows Gm/C. Gm comes from gm/ID at the same current density at each
corner, with k = gm Rs/2 and Rs at its corner factor and TC, and the MIM
share of each node (about 75%) follows the MIM corner. With the typical placed at
0.97 of nominal:

========  ===============  ====================
corner    fc over typical  fc over nominal
========  ===============  ====================
ss_cold   0.933            0.90
ss_hot    0.810            0.79
ff_cold   1.261            1.22
ff_hot    1.079            1.05
========  ===============  ====================

That leaves about 9% below 0.7 at ss_hot and 10% above 1.35 at ff_cold
before the buffer pole and the parasitics that do not follow the MIM corner.
