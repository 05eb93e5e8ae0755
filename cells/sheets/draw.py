"""Drawing helpers for the leaf sheets: symbols, wires and labels at chosen
coordinates, written as an xschem file. Pin offsets are those of the kit's
symbols (sg13g2_pr) and of xschem's devices library."""
HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NOTE = "drawn by cells/sheets/%s.py from the sizes on this sheet (edit sizes here, placement there)"

class Sheet:
    def __init__(self):
        self.t = []; self.n = []; self.c = []; self.lab = 0
    def text(self, s, x, y, size=0.3, layer=4):
        extra = "{layer=%d}" % layer if layer is not None else "{}"
        self.t.append("T {%s} %g %g 0 0 %g %g %s" % (s, x, y, size, size, extra))
    def title(self, s, x, y):
        self.t.append("T {%s} %g %g 0 0 0.4 0.4 {}" % (s, x, y))
    def wire(self, pts, net):
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            self.n.append("N %g %g %g %g {lab=%s}" % (x1, y1, x2, y2, net))
    def label(self, x, y, net, left=False):
        self.lab += 1
        rot = "0 0" if left else "2 0"
        self.c.append("C {devices/lab_pin.sym} %g %g %s {name=l%d lab=%s}" % (x, y, rot, self.lab, net))
    def port(self, kind, x, y, net, idx):
        self.c.append("C {devices/%s.sym} %g %g 0 0 {name=p%d lab=%s}" % (kind, x, y, idx, net))
    def mos(self, kind, x, y, attrs, flip=False):
        """kind nmos/pmos. Returns pin dict. flip mirrors left-right."""
        sym = "sg13g2_pr/sg13_lv_%s.sym" % kind
        self.c.append("C {%s} %g %g 0 %d {%s}" % (sym, x, y, 1 if flip else 0, attrs))
        s = -1 if flip else 1
        top, bot = (y - 30, y + 30)
        if kind == "nmos":
            return dict(d=(x + 20 * s, top), s=(x + 20 * s, bot), g=(x - 20 * s, y), b=(x + 20 * s, y))
        return dict(s=(x + 20 * s, top), d=(x + 20 * s, bot), g=(x - 20 * s, y), b=(x + 20 * s, y))
    def two(self, sym, x, y, attrs, upside=False):
        """rppd (P top, M bottom) or cap_cmim (c0 top, c1 bottom); upside turns it 180."""
        self.c.append("C {sg13g2_pr/%s.sym} %g %g %d 0 {%s}" % (sym, x, y, 2 if upside else 0, attrs))
        a, b = (x, y - 30), (x, y + 30)
        return (b, a) if upside else (a, b)
    def raw(self, line):
        self.c.append(line)
    def write(self, path, cell):
        self.t.insert(0, "T {%s} 10 -110 0 0 0.3 0.3 {layer=8}" % (NOTE % cell))
        with open(path, "w") as f:
            f.write(HEAD + "\n".join(self.t + self.n + self.c) + "\n")

import re as _re
def attrs_of(path):
    src = open(path).read()
    attr = {}
    for m in _re.finditer(r"^C \{[^}]*\} \S+ \S+ \S+ \S+ \{(name=(\S+) [^\n]*)\}$", src, _re.M):
        attr[m.group(2)] = m.group(1)
    ports = _re.findall(r"^C \{devices/(ipin|opin|iopin)\.sym\} \S+ \S+ \S+ \S+ \{name=\S+ lab=(\S+)\}$", src, _re.M)
    return attr, ports

def port_column(S, ports):
    S.title("ports", 10, -20)
    for i, (k, n) in enumerate(ports):
        S.port(k, 40, 40 + 40 * i, n, i + 1)

def wire_loads(S, attr, names_nets, x0):
    S.title("wire load", x0, -20)
    S.text("layout estimates, left out of LVS", x0, 10)
    for i, (name, net) in enumerate(names_nets):
        x = x0 + 60 + 150 * i
        S.raw("C {devices/capa.sym} %d 150 0 0 {%s}" % (x, attr[name]))
        S.wire([(x, 100), (x, 120)], net); S.label(x, 100, net)
        S.wire([(x, 180), (x, 200)], "vss"); S.label(x, 200, "vss")

def stack(S, x0, items, nodes, attr, top="vdd", bottom="vss", y0=60, pitch=120, rails=None, flip=False):
    """A branch from top to bottom. items: ('mos', kind, [names], gate or None for a
    diode), or ('two', sym, name, upside). nodes: the nets between items. The rails
    (top and bottom y) are recorded in rails[net] as x spans when given; other ends
    get a label."""
    nets = [top] + list(nodes) + [bottom]
    sg = -1 if flip else 1
    pitch = pitch * sg
    y = y0
    cols_above = []
    ends = {}
    for i, item in enumerate(items):
        yc = y + 50
        above, below = nets[i], nets[i + 1]
        cols = []
        if item[0] == "mos":
            _, kind, names, gate = item
            for k, name in enumerate(names):
                x = x0 + pitch * k
                pin = S.mos(kind, x, yc, attr[name], flip=flip)
                t, b = (pin["s"], pin["d"]) if kind == "pmos" else (pin["d"], pin["s"])
                S.wire([(t[0], y), t], above)
                S.wire([b, (b[0], y + 100)], below)
                body = "vdd" if kind == "pmos" else "vss"
                S.label(*pin["b"], body, left=flip)
                if gate is None:
                    # diode: gate to the drain's node
                    dy = y + 100 if kind == "pmos" else y
                    S.wire([pin["g"], (pin["g"][0], dy), (t[0] if kind == "nmos" else b[0], dy)],
                           below if kind == "pmos" else above)
                else:
                    S.label(*pin["g"], gate, left=not flip)
                cols.append(t[0])
        else:
            _, sym, name, upside = item
            a, b = S.two(sym, x0 + 20 * sg, yc, attr[name], upside=upside)
            S.wire([(x0 + 20 * sg, y), a], above)
            S.wire([b, (x0 + 20 * sg, y + 100)], below)
            cols.append(x0 + 20 * sg)
        # node wire above this item joins its columns with those of the item above
        span = cols + cols_above + ([x0 + 20 * sg] if i == 0 else [])
        if len(set(span)) > 1:
            S.wire([(min(span), y), (max(span), y)], above)
        far = min(span) if flip else max(span)
        near = max(span) if flip else min(span)
        if i > 0 or rails is None:
            if i > 0:
                ends[above] = (far, y)
        elif rails is not None and top in rails:
            rails[top].extend(span)
        if i == 0 and (rails is None or top not in rails):
            S.label(near, y, top, left=not flip)
        cols_above = cols
        y += 100
    span = cols_above + [x0 + 20 * sg]
    if len(set(span)) > 1:
        S.wire([(min(span), y), (max(span), y)], bottom)
    near = max(span) if flip else min(span)
    if rails is not None and bottom in rails:
        rails[bottom].extend(span)
    else:
        S.label(near, y, bottom, left=not flip)
    for net, (x, yy) in ends.items():
        S.label(x, yy, net, left=flip)
    return ends, y

def begin(cell):
    """The sheet of a cell: its path, the attributes of its instances and a new
    drawing with its ports in a column at the left edge."""
    import os
    sheet = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", cell + ".sch")
    attr, ports = attrs_of(sheet)
    S = Sheet()
    port_column(S, ports)
    return S, attr, sheet
