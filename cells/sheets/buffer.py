"""Places the buffer sheet: every branch from vdd to vss, sizes kept from the sheet."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import begin, wire_loads, stack  # noqa: E402

S, attr, sheet = begin("buffer")
S.title("buffer: two unity-gain followers, each a cascoded pair into a PMOS mirror", 300, -60)
notes = ["Mbl, Mbo: PMOS mirror, gm/ID 15 at L 0.5, 23 uA each, low VSG leaves the cascodes room at 1.08 V",
         "Mbc, Mbg: NMOS cascodes, gm/ID 20 at L 0.5, 23 uA each, own gate line vbc, loop gain over 33 dB",
         "Mbi, Mbf: input and feedback, gm/ID 18 at L 2, 23 uA each, 40 MHz closed loop into 2.3 pF at 85 C",
         "Mbt: tails, gm/ID 18 at L 5, 46 uA each, same density as vbn",
         "Cop, Con: 0.3 pF each, set the common-mode loop crossover near 120 MHz"]
for i, t in enumerate(notes):
    S.text(t, 1900, 100 + 30 * i)
C = 1000

def follower(side, x_in, x_fb, x_tail, flip):
    s = side
    out = "out" + s
    stack(S, x_in, [("mos", "pmos", ["Mbl_%sa" % s, "Mbl_%sb" % s], None),
                    ("mos", "nmos", ["Mbc_%sa" % s, "Mbc_%sb" % s], "vbc"),
                    ("mos", "nmos", ["Mbi_%sa" % s, "Mbi_%sb" % s], "in" + s)],
          ["m" + s, "c" + s], attr, bottom="t" + s, y0=60, flip=flip)
    stack(S, x_fb, [("mos", "pmos", ["Mbo_%sa" % s, "Mbo_%sb" % s], "m" + s),
                    ("mos", "nmos", ["Mbg_%sa" % s, "Mbg_%sb" % s], "vbc"),
                    ("mos", "nmos", ["Mbf_%sa" % s, "Mbf_%sb" % s], "fb" + s)],
          [out, "f" + s], attr, bottom="t" + s, y0=60, flip=flip)
    stack(S, x_tail, [("mos", "nmos", ["Mbt_%sa" % s, "Mbt_%sb" % s], "vbn")], [], attr,
          top="t" + s, y0=460, flip=flip)
    c = S.two("cap_cmim", x_fb + (300 if not flip else -300), 300, attr["Co" + s])
    S.wire([c[0], (c[0][0], 160)], out)
    S.label(c[0][0], 160, out, left=flip)
    S.wire([c[1], (c[1][0], 360)], "vss")
    S.label(c[1][0], 360, "vss", left=flip)

follower("p", 260, 560, 410, False)
follower("n", 2 * C - 260, 2 * C - 560, 2 * C - 410, True)
wire_loads(S, attr, [("Cw1", "outp"), ("Cw2", "outn")], 3000)
S.write(sheet, "buffer")
