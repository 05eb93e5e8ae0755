"""Places the cmfb sheet: every branch from vdd to vss, sizes kept from the sheet."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import begin, wire_loads  # noqa: E402

S, attr, sheet = begin("cmfb")
S.title("cmfb: sense resistors to mid, then a gain of 0.7 against vcm into vcmfb", 300, -60)

# sense network: outp - Rcm_pa - rpm - Rcm_pb - mid - Rcm_nb - rnm - Rcm_na - outn
X = 300
S.title("sense resistors and bypass", 240, -20)
S.text("Rcm: 2 MOhm per side in two halves, node loss under 3% of Gm", 240, 10)
S.text("Ccm: 0.2 pF each, keeps the sense path flat", 240, 40)
S.label(X, 100, "outp", left=True)
pa = S.two("rppd", X, 150, attr["Rcm_pa"])
pb = S.two("rppd", X, 250, attr["Rcm_pb"])
nb = S.two("rppd", X, 350, attr["Rcm_nb"], upside=True)
na = S.two("rppd", X, 450, attr["Rcm_na"], upside=True)
S.wire([(X, 100), pa[0]], "outp")
S.wire([pa[1], pb[0]], "rpm")
S.label(*pa[1], "rpm")
S.wire([pb[1], (X, 300)], "mid")
S.wire([(X, 300), nb[1]], "mid")
S.wire([nb[0], na[1]], "rnm")
S.label(*na[1], "rnm")
S.wire([na[0], (X, 500)], "outn")
S.label(X, 500, "outn", left=True)
cp = S.two("cap_cmim", 450, 200, attr["Ccm_p"])
cn = S.two("cap_cmim", 450, 400, attr["Ccm_n"], upside=True)
S.wire([(X, 100), (450, 100), cp[0]], "outp")
S.wire([cp[1], (450, 300)], "mid")
S.wire([(450, 300), cn[1]], "mid")
S.wire([(X, 300), (450, 300), (560, 300)], "mid")
S.label(560, 300, "mid")
S.wire([cn[0], (450, 500), (X, 500)], "outn")

# amplifier: two stacks, mid side left, vcm side right, mirrored
S.title("amplifier, gain about 0.7", 700, -20)
S.text("Md: diode loads, gm/ID 14 at L 2, 1.5 uA each", 700, 10)
S.text("Mc: pair, gm/ID 15 at L 1, 1.5 uA each", 700, 40)
S.text("Mct: tail, gm/ID 18 at L 5, 3 uA each, vbn density", 700, 70)
VDD, VSS = 110, 560
cols = {"Md1_a": 760, "Md1_b": 900, "Md2_b": 1160, "Md2_a": 1300}
left = ("Md1_a", "Md1_b")
drains = {}
for name, x in cols.items():
    flip = name not in left
    pin = S.mos("pmos", x, 170, attr[name], flip=flip)
    S.wire([(pin["s"][0], VDD), pin["s"]], "vdd")
    S.label(*pin["b"], "vdd", left=flip)
    node = "d1" if name in left else "vcmfb"
    # diode: gate to drain
    S.wire([pin["g"], (pin["g"][0], 230), (pin["d"][0], 230)], node)
    S.wire([pin["d"], (pin["d"][0], 230)], node)
    drains[name] = pin
S.wire([(760, VDD), (1300, VDD)], "vdd")
S.label(760, VDD, "vdd", left=True)
S.wire([(780, 230), (920, 230)], "d1")
S.wire([(1140, 230), (1280, 230)], "vcmfb")
S.wire([(1280, 230), (1380, 230)], "vcmfb")
S.label(1380, 230, "vcmfb")
S.label(920, 230, "d1")

pairs = {"Mc1_a": 760, "Mc1_b": 900, "Mc2_b": 1160, "Mc2_a": 1300}
for name, x in pairs.items():
    flip = name.startswith("Mc2")
    pin = S.mos("nmos", x, 330, attr[name], flip=flip)
    S.wire([(pin["d"][0], 230), pin["d"]], "d1" if not flip else "vcmfb")
    S.wire([pin["s"], (pin["s"][0], 400)], "ct")
    S.label(*pin["b"], "vss", left=flip)
    S.label(*pin["g"], "mid" if not flip else "vcm", left=not flip)
S.wire([(780, 400), (1280, 400)], "ct")
S.label(1280, 400, "ct")

tails = {"Mct_a": 990, "Mct_b": 1070}
for name, x in tails.items():
    flip = name == "Mct_b"
    pin = S.mos("nmos", x, 470, attr[name], flip=flip)
    S.wire([(pin["d"][0], 400), pin["d"]], "ct")
    S.wire([pin["s"], (pin["s"][0], VSS)], "vss")
    S.label(*pin["b"], "vss", left=flip)
    S.label(*pin["g"], "vbn", left=not flip)
S.wire([(760, VSS), (1300, VSS)], "vss")
S.label(760, VSS, "vss", left=True)

wire_loads(S, attr, [("Cw1", "mid"), ("Cw2", "vcmfb")], 1500)
S.write(sheet, "cmfb")
