"""Places the capbank sheet (capbank_a or capbank_b, named on the command line): every branch from vdd to vss, sizes kept from the sheet."""
import os
import sys
import re
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import begin, stack  # noqa: E402

cell = sys.argv[1]
S, attr, sheet = begin(cell)

S.title("%s: per node a fixed cap to vss and a switched cap to its plate; the switch grounds the plate in the 1 MHz range" % cell, 300, -60)
S.title("range inverter", 240, -20)
S.text("Mi: minimum size, drives rngb to the switches", 240, 10)
stack(S, 300, [("mos", "pmos", ["Mi_p"], "range"), ("mos", "nmos", ["Mi_n"], "range")], ["rngb"], attr, y0=60)

# reasons for the sizes of each node's group
NOTES = {
    "capbank_a": {
        "x": ["Cf: 4.42 pF, 7 units of 20 um x 20 um plus trim, the switched unit so that the range ratio tracks;",
              "   with the drawn wiring of biquad_a it sets the 4 MHz total (trims from its extraction)",
              "Cs, Ct: 28 units of 20 um x 20 um plus trim, 3x the node total at 4 MHz"],
        "y": ["Cf: 0.23 pF; with the drawn wiring of biquad_a it sets the 4 MHz total (trims from its extraction)",
              "Cs, Ct: 8 units of 20 um x 20 um plus trim, 3x the node total at 4 MHz"],
    },
    "capbank_b": {
        "x": ["Cf: 1.41 pF, sets the 4 MHz total with the node parasitics",
              "Cs, Ct: 11 units of 20 um x 20 um plus trim, 3x the node total at 4 MHz"],
        "y": ["Cf: 2.88 pF, sets the 4 MHz total with the node parasitics",
              "Cs, Ct: 19 units of 20 um x 20 um plus trim, 3x the node total at 4 MHz"],
    },
}
SWITCH = "Ms, Mk: Ron Cs pole far above 8 fc, keeper on vbn, weak inversion, so it adds under 0.5% of Gm at 4 MHz"
x = 700
for node in ("xp", "xn", "yp", "yn"):
    plate = "p" + node
    S.title("node " + node, x - 40, -20)
    lines = NOTES[cell][node[0]] + [SWITCH]
    for i, t in enumerate(lines):
        S.text(t, x - 40, 420 + 30 * i)
    S.label(x, 100, node, left=True)
    S.wire([(x, 100), (x + 300, 100)], node)
    f = [k for k in attr if re.match(r"Cf%s(\[|$)" % node, k)]
    sw = [k for k in attr if re.match(r"Cs%s(\[|$)" % node, k)]
    tr = [k for k in attr if re.match(r"Ct%s$" % node, k)]
    tf = [k for k in attr if re.match(r"Ctf%s$" % node, k)]
    fixed = f + tf
    cols = [(x - 150 * i, name) for i, name in enumerate(fixed)]
    for cx, name in cols:
        c = S.two("cap_cmim", cx, 150, attr[name])
        S.wire([(cx, 100), c[0]], node)
        S.wire([c[1], (cx, 200)], "vss")
        S.label(cx, 200, "vss", left=True)
    if len(cols) > 1:
        S.wire([(cols[-1][0], 100), (x, 100)], node)
    for cx, name in ((x + 150, sw[0]), (x + 300, tr[0])):
        c = S.two("cap_cmim", cx, 150, attr[name])
        S.wire([(cx, 100), c[0]], node)
        S.wire([c[1], (cx, 240)], plate)
    S.wire([(x + 150, 240), (x + 300, 240)], plate)
    S.label(x + 300, 240, plate)
    for mx, name, gate in ((x + 130, "Ms" + node, "rngb"), (x + 280, "Mk" + node, "vbn")):
        pin = S.mos("nmos", mx, 300, attr[name])
        S.wire([(pin["d"][0], 240), pin["d"]], plate)
        S.wire([pin["s"], (pin["s"][0], 350)], "vss")
        S.label(pin["s"][0], 350, "vss")
        S.label(*pin["g"], gate, left=True)
        S.label(*pin["b"], "vss")
    x += 1000
S.write(sheet, "capbank")
