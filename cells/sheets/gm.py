"""Places the gm sheet: every branch from vdd to vss, sizes kept from the sheet."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import begin, wire_loads  # noqa: E402

S, attr, sheet = begin("gm")
C = 1300           # the sheet's axis: the p half on the left, the n half mirrored on the right
VDD, VSS = 60, 740
Y = dict(load=120, u=190, pc=250, out=320, nc=380, d=450, inp=510, s=580, t=650)

def mirror(x):
    return 2 * C - x

S.title("gm: split-tail NMOS pair, Rs between the sources, cascoded to PMOS loads", 500, -60)
texts = [(Y["load"], "Mp: gm/ID 14 at L 2, 6 uA each, 60% of the load; Mpf: same, 4 uA each, 40%, from the cmfb (its Md2 mirrored 8:3)"),
         (Y["pc"], "Mpc: PMOS cascodes, gm/ID 18 at L 0.5, 10 uA each"),
         (Y["nc"], "Mnc: NMOS cascodes, gm/ID 22 at L 0.5, 10 uA each, keep gx small"),
         (Y["inp"], "Min: input pair, gm/ID 10 at L 3, 10 uA each, 17 um2 each, Vgs room for the cascode"),
         (Y["t"], "Mt: tails, gm/ID 18 at L 5, 10 uA each, 234 um2 each for the tail offset term")]
for y, t in texts:
    S.text(t, mirror(560) + 120, y - 10)
S.text("Rs: 15.2 kOhm in two halves, k = gm Rs/2 = 1.5, Gm 80 uS", C - 160, Y["s"] + 120)

def half(side, out, u, d, s, gate_in):
    """One half of the pair; side p is drawn left of the axis, n mirrored."""
    flip = side == "n"
    X = (lambda x: mirror(x)) if flip else (lambda x: x)
    loads = [("Mp_%sa" % side, 640, "vbp"), ("Mp_%sb" % side, 760, "vbp"),
             ("Mpf_%sa" % side, 880, "vcmfb"), ("Mpf_%sb" % side, 1000, "vcmfb")]
    for name, x, g in loads:
        pin = S.mos("pmos", X(x), Y["load"], attr[name], flip=flip)
        S.wire([(pin["s"][0], VDD), pin["s"]], "vdd")
        S.wire([pin["d"], (pin["d"][0], Y["u"])], u)
        S.label(*pin["g"], g, left=not flip)
        S.label(*pin["b"], "vdd", left=flip)
    xs = [X(x + 20) for _, x, _ in loads]
    S.wire([(min(xs), Y["u"]), (max(xs), Y["u"])], u)
    S.label(X(1020), Y["u"], u, left=flip)
    stack = [("Mpc_%s" % side, "pmos", Y["pc"], "vbpc", Y["u"], Y["out"], "vdd"),
             ("Mnc_%s" % side, "nmos", Y["nc"], "vbnc", Y["out"], Y["d"], "vss"),
             ("Min_%s" % side, "nmos", Y["inp"], gate_in, Y["d"], Y["s"], "vss"),
             ("Mt_%s" % side, "nmos", Y["t"], "vbn", Y["s"], VSS, "vss")]
    for prefix, kind, y, g, above, below, body in stack:
        for half_name, x in (("a", 760), ("b", 880)):
            name = prefix + half_name
            pin = S.mos(kind, X(x), y, attr[name], flip=flip)
            top = pin["s"] if kind == "pmos" else pin["d"]
            bottom = pin["d"] if kind == "pmos" else pin["s"]
            S.wire([(top[0], above), top], "")
            S.wire([bottom, (bottom[0], below)], "")
            S.label(*pin["g"], g, left=not flip)
            S.label(*pin["b"], body, left=flip)
    a, b = X(780), X(900)
    for y, net in ((Y["out"], out), (Y["d"], d), (Y["s"], s)):
        S.wire([(min(a, b), y), (max(a, b), y)], net)
    S.label(X(900), Y["d"], d, left=flip)
    # output to the sheet's edge, tail node toward the axis
    S.wire([(X(780), Y["out"]), (X(560), Y["out"])], out)
    S.label(X(560), Y["out"], out, left=not flip)
    S.wire([(X(900), Y["s"]), (X(1160), Y["s"])], s)
    S.label(X(900), Y["s"], s, left=flip)
    return X(1160)

xsp = half("p", "outn", "un", "dn", "sp", "inp")
xsn = half("n", "outp", "up", "dp", "sn", "inn")
S.wire([(X0 := 640 + 20, VDD), (mirror(640) - 20, VDD)], "vdd")
S.label(660, VDD, "vdd", left=True)
S.wire([(780, VSS), (mirror(780), VSS)], "vss")
S.label(780, VSS, "vss", left=True)
# Rs between the two sources, rsm at the axis
ra = S.two("rppd", xsp, Y["s"] + 50, attr["Rs_a"])
rb = S.two("rppd", xsn, Y["s"] + 50, attr["Rs_b"], upside=True)
S.wire([(xsp, Y["s"]), ra[0]], "sp")
S.wire([(xsn, Y["s"]), rb[1]], "sn")
S.wire([ra[1], (xsp, Y["s"] + 100), (xsn, Y["s"] + 100), rb[0]], "rsm")
S.label(C, Y["s"] + 100, "rsm")
wire_loads(S, attr, [("Cw1", "outp"), ("Cw2", "outn"), ("Cw3", "sp"), ("Cw4", "sn")], 2700)
S.write(sheet, "gm")
