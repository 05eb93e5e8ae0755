"""Places the bias sheet: every branch from vdd to vss, sizes kept from the sheet."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import begin, wire_loads, stack  # noqa: E402

S, attr, sheet = begin("bias")
S.title("bias: gate lines and vcm from iref, every branch from vdd to vss", 300, -60)

# enable inverter, then the two enable switches
x = 300
S.title("enable", x - 40, -20)
S.text("Mi, Men, Mep: minimum size; Men and Mep pull vbn and vbp off when disabled", x - 40, 700)
stack(S, x, [("mos", "pmos", ["Mi_p"], "enable"), ("mos", "nmos", ["Mi_n"], "enable")], ["enb"], attr)
stack(S, x, [("mos", "nmos", ["Men"], "enb")], [], attr, top="vbn", y0=300)
stack(S, x, [("mos", "pmos", ["Mep"], "enable")], [], attr, bottom="vbp", y0=460)

# reference: iref into the cascode diode and the diode, vbn through Rvbn
x = 560
S.title("reference", x - 40, -20)
S.text("Mnrc: gm/ID 18 at L 1, 5 uA each, sets the sinks' cascode gate", x - 40, 10)
S.text("Mnr: from iref, gm/ID 18 at L 5, 5 uA each", x - 40, 40)
ends, y = stack(S, x, [("mos", "nmos", ["Mnrc_a", "Mnrc_b"], None), ("mos", "nmos", ["Mnr_a", "Mnr_b"], None)],
                ["nr"], attr, top="iref", y0=160)
r = S.two("rppd", x + 320, 300, attr["Rvbn"])
S.wire([(x + 140, 260), (x + 320, 260), r[0]], "nr")
S.wire([r[1], (x + 320, 360)], "vbn")
S.label(x + 320, 360, "vbn")
S.text("Rvbn: 4 squares, about 1.2 kOhm, isolates the diode from the enable switch", x + 340, 280)

# vbp reference: load copy, its cascode closing the diode, and the cascoded sink
x = 1100
S.title("load reference", x - 40, -20)
S.text("Mpr: gm/ID 14 at L 2, 5 uA each, load density and finger width", x - 40, 10)
S.text("Mprc: copies Mpc at half current and closes the diode, so Mpr sits at the loads' VSD", x - 40, 40)
S.text("Mn1c: copy of Mnrc, holds Mn1 at the reference VDS; Mn1: copy of Mnr, 5 uA each", x - 40, 70)
ends, y = stack(S, x, [("mos", "pmos", ["Mpr_a", "Mpr_b"], "vbp"), ("mos", "pmos", ["Mprc_a", "Mprc_b"], "vbpc"),
                       ("mos", "nmos", ["Mn1c_a", "Mn1c_b"], "iref"), ("mos", "nmos", ["Mn1_a", "Mn1_b"], "vbn")],
                ["pr", "vbp", "n1"], attr, y0=160)

# vbpc: a copy of Mpc as a diode, Rpc below it, into a sink
x = 1640
S.title("cascode gate", x - 40, -20)
S.text("Mpb: copy of Mpc at 5 uA; Rpc 42 kOhm: vbpc sits one Mpc VSG and Rpc below vdd", x - 40, 10)
S.text("Mn2: copy of Mnr, 5 uA", x - 40, 40)
stack(S, x, [("mos", "pmos", ["Mpb"], None), ("two", "rppd", "Rpc", False), ("mos", "nmos", ["Mn2"], "vbn")],
      ["pb", "vbpc"], attr, y0=160)

# vcm: a load copy and its cascode into Rb over a replica of the input device
x = 2060
S.title("vcm", x - 40, -20)
S.text("Mps: copies Mpr; Mpsc: cascode gm/ID 18 at L 0.5", x - 40, 10)
S.text("Rb: vcm about 0.2 V above the replica, the tail room; Mrep: diode at gm/ID 10 and L 3 like Min, 10 uA", x - 40, 40)
S.text("Cvcm: 1.8 pF decoupling", x - 40, 70)
stack(S, x, [("mos", "pmos", ["Mps_a", "Mps_b"], "vbp"), ("mos", "pmos", ["Mpsc_a", "Mpsc_b"], "vbpc"),
             ("two", "rppd", "Rb", False), ("mos", "nmos", ["Mrep"], None)],
      ["s2", "vcm", "q"], attr, y0=160)
c = S.two("cap_cmim", 2060 + 300, 520, attr["Cvcm"])
S.wire([(2060 + 140, 360), (2360, 360), c[0]], "vcm")
S.wire([c[1], (2360, 580)], "vss")
S.label(2360, 580, "vss")

# vbnc and vbbc: a load-density source into Rbc, the cascode replica diodes and Rnc
x = 2700
S.title("cascode lines", x - 40, -20)
S.text("Mpn: copy of Mp density, 2.5 uA each; Rbc lifts vbbc about 35 mV over vbnc, the buffer's own split", x - 40, 10)
S.text("Mncr: diodes at gm/ID 22 and L 0.5 like Mnc, 2.5 uA each; Rnc sets the input drains about 0.24 V over their sources", x - 40, 40)
stack(S, x, [("mos", "pmos", ["Mpn_a", "Mpn_b"], "vbp"), ("two", "rppd", "Rbc", False),
             ("mos", "nmos", ["Mncr_a", "Mncr_b"], None), ("two", "rppd", "Rnc", False)],
      ["vbbc", "vbnc", "rn"], attr, y0=160)

wire_loads(S, attr, [("Cw1", "vbn"), ("Cw2", "vbp"), ("Cw3", "vbnc"), ("Cw4", "vbpc"), ("Cw5", "vbbc")], 3300)
S.write(sheet, "bias")
