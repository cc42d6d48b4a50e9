"""Sharloop drawn core: the comparator and the dual-loop control, drawn with the kit's PCells.

Architecture, "Drawn core". Run by `make layout`:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

It writes build/layout/<cell>.gds (never committed), one flat cell a block, with its ports labelled on metal.

How a cell is drawn. The devices come from the cell's own schematic (cells/<block>.spice, read here, the
`cparasitic` wire loads left out), so the layout has exactly the schematic's devices. A plan below each block
places them by hand: a row of NMOS above the VSS rail, a row of PMOS below the VDD rail, a wiring channel
between them. In each device the fingers are vertical; the columns of the net on the rail side (the "far"
net) run to the rail, or to a Metal1 bar and a riser when that net is not a supply; the other source/drain
net (the "near" net) is strapped on Metal2 across the fingers; the gates are joined by a poly bar with one
contact. Each terminal that is not a supply rises (NMOS on Metal2, PMOS on Metal4) to its net's Metal3 track
in the channel. Tracks are given by the plan (matched nets on neighbouring tracks of equal length) or packed
left to right. Wells: one NWell over the PMOS row, split where a device's body is not VDD; taps along both
rails (ptap, ntap) keep every device well inside the latch-up distance.

Design rules used (the kit's layout rules; um): Metal1 width 0.16, space 0.18, end enclosure of Cont and
Via1 0.05; Metal2..4 width 0.20, space 0.21; Via1..3 0.19 square, enclosed 0.005 on the sides and 0.05 at
the ends by a 0.20 wire; Cont 0.16, enclosed 0.07 by GatPoly, 0.14 from Activ when on poly; GatPoly
0.07 from Activ; smallest metal area 0.09 (Metal1) and 0.144 (Metal2..4) um^2; NWell 0.31 round pActiv,
1.8 between wells of different nets.
"""
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# ---- sizes (um) ---------------------------------------------------------------------------------------------
W_MX = 0.20       # Metal2..4 wire width (vias 0.19 fit inside with 0.005 a side)
VIA = 0.19        # Via1..3 edge
END = 0.05        # metal end enclosure of a via or contact
PAD = 0.38        # lone metal pad of a via stack: 0.38^2 = 0.144 um^2, the smallest Metal2..4 area
PITCH = 0.84      # Metal3 track pitch (0.20 wire, 0.64 space: a third of the coupling of the 0.21 minimum)
RAIL_TOP = -0.65  # a supply rail's edge towards its row's devices (in the row's frame)
RAIL_W = 0.50     # supply rail width, Metal1 over the tap's Activ


def um(v):
    """um to database units (1 nm), on the 5 nm grid."""
    return int(round(v * 200)) * 5


class Cell:
    """One flat drawn cell and its few drawing functions."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.li = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.li[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)),
                                                       um(max(x0, x1)), um(max(y0, y1))))

    def hwire(self, layer, x0, x1, y, w=W_MX):
        """Horizontal wire of width w centred on y, from x0 to x1 (ends as given)."""
        self.box(layer, x0, y - w / 2, x1, y + w / 2)

    def vwire(self, layer, x, y0, y1, w=W_MX):
        self.box(layer, x - w / 2, y0, x + w / 2, y1)

    def via(self, n, x, y):
        """Via n (1..3) centred on (x, y); the metals around it are the caller's."""
        self.box(f"Via{n}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def pad(self, layer, x, y, size=PAD):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, lo, hi):
        """Vias from Metal lo up to Metal hi at (x, y), with a lone pad on each metal strictly between."""
        for n in range(lo, hi):
            self.via(n, x, y)
        for m in range(lo + 1, hi):
            self.pad(f"Metal{m}", x, y)

    def pcell(self, name, params, x, y, mirror=False):
        c = self.ly.create_cell(name, "SG13_dev", params)
        t = db.Trans(0, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(c.cell_index(), t))
        return c

    def pin(self, metal, net, x0, y0, x1, y1):
        """A port: a pin shape and its label, on a piece of metal of that net."""
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        t = db.Text(net, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2)))
        self.cell.shapes(self.li[f"{metal}.text"]).insert(t)

    def write(self):
        self.cell.flatten(True)
        os.makedirs(OUT, exist_ok=True)
        path = os.path.join(OUT, f"{self.name}.gds")
        self.ly.write(path)
        return path


# ---- the schematic's devices ---------------------------------------------------------------------------------

class Mos:
    def __init__(self, name, kind, d, g, s, b, w, l, ng):
        self.name, self.kind, self.d, self.g, self.s, self.b = name, kind, d, g, s, b
        self.w, self.l, self.ng = w, l, ng


class Mim:
    """A cap_cmim: top plate (PLUS) and bottom plate (MINUS) nets, w and l in um."""

    def __init__(self, name, top, bottom, w, l):
        self.name, self.top, self.bottom, self.w, self.l = name, top, bottom, w, l
        self.kind = "c"


def _value(tok):
    """'2u' or '0.13u' as um."""
    m = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", tok)
    if not m:
        raise ValueError(f"size {tok!r} not understood")
    v = float(m.group(1))
    return v * 1e-3 if m.group(2) == "n" else v if m.group(2) == "u" else v * 1e6


def read_cell(path, top):
    """Ports and MOS devices of subcircuit top in path, subcircuits of the same file flattened (names joined
    with '.', nets of an instance as 'X.net'); `cparasitic` wire loads are left out (they stand for the wire
    this layout draws)."""
    subckts = {}
    cur = None
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt":
            cur = subckts[tok[1]] = {"ports": tok[2:], "body": []}
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur["body"].append(tok)

    def flatten(name, prefix, netmap, out):
        sc = subckts[name]
        for tok in sc["body"]:
            inst = tok[0]
            if inst[0] in "Mm":
                d, g, s, b, model = tok[1:6]
                par = dict(p.split("=") for p in tok[6:])
                kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[model]
                nets = [netmap.get(n, prefix + n) for n in (d, g, s, b)]
                out.append(Mos(prefix + inst, kind, *nets, _value(par["w"]), _value(par["l"]),
                               int(par.get("ng", "1"))))
            elif inst[0] in "Xx":
                words = [a for a in tok[1:] if "=" not in a]
                sub, args = words[-1], words[:-1]
                if sub == "cparasitic":
                    continue
                if sub == "cap_cmim":
                    par = dict(a.split("=") for a in tok[1:] if "=" in a)
                    nets = [netmap.get(a, prefix + a) for a in args]
                    out.append(Mim(prefix + inst, nets[0], nets[1], _value(par["w"]), _value(par["l"])))
                    continue
                if sub not in subckts:
                    raise ValueError(f"{inst}: subcircuit {sub} is not in {path}")
                inner = dict(zip(subckts[sub]["ports"], [netmap.get(a, prefix + a) for a in args]))
                flatten(sub, prefix + inst + ".", inner, out)
            else:
                raise ValueError(f"{inst}: only MOS devices and subcircuits are drawn")

    out = []
    ports = subckts[top]["ports"]
    flatten(top, "", {p: p for p in ports}, out)
    return ports, {m.name: m for m in out}


# ---- one device -----------------------------------------------------------------------------------------------

def pcell_geometry(layout, kind, w, l, ng):
    """The kit's PCell for a device, and its source/drain columns (x0, x1, y0, y1 of each Metal1 column), its
    gate fingers (x0, x1, top) and its Activ's extent, read from the PCell itself."""
    c = layout.create_cell({"n": "nmos", "p": "pmos"}[kind], "SG13_dev",
                           {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    m1 = layout.layer(*LAYERS["Metal1"])
    po = layout.layer(*LAYERS["GatPoly"])
    ac = layout.layer(*LAYERS["Activ"])
    cols = sorted({(s.bbox().left, s.bbox().right, s.bbox().bottom, s.bbox().top)
                   for s in c.shapes(m1).each()})
    gates = sorted({(s.bbox().left, s.bbox().right, s.bbox().top) for s in c.shapes(po).each()})
    act = max((s.bbox() for s in c.shapes(ac).each()), key=lambda b: b.area())
    if len(cols) != ng + 1 or len(gates) != ng:
        raise ValueError(f"{kind} w={w} l={l} ng={ng}: {len(cols)} columns, {len(gates)} gates")
    return c, [tuple(v / 1e3 for v in col) for col in cols], [tuple(v / 1e3 for v in g) for g in gates], \
        act.left / 1e3, act.right / 1e3, act.top / 1e3


class Device:
    """One device drawn in its own frame: Activ from x = 0, the rail side below y = 0 (its rail at RAIL_TOP and
    lower), the channel side above. `ports` are (net, x, y): the points from which a riser goes to the
    channel (Metal2 is there); `width` its extent in x, `top` its extent towards the channel."""

    def __init__(self, ly, dev, rail, swap=False):
        self.dev = dev
        self.cell = Cell(ly, "dev_" + dev.name.replace(".", "_"))
        c = self.cell
        pc, cols, gates, ax0, ax1, atop = pcell_geometry(ly, dev.kind, dev.w, dev.l, dev.ng)
        c.cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(um(-ax0), 0)))
        dx = -ax0
        cols = [(a + dx, b + dx, y0, y1) for a, b, y0, y1 in cols]
        gates = [(a + dx, b + dx, tp) for a, b, tp in gates]
        ax1 += dx
        far, near = dev.s, dev.d
        if dev.d == rail and dev.s != rail or dev.s != rail and swap:
            far, near = dev.d, dev.s
        self.far, self.near = far, near
        self.ports = []
        cy0 = min(col[2] for col in cols)
        cy1 = max(col[3] for col in cols)
        near_cols = cols[1::2]
        far_cols = cols[0::2]
        # near net: Via1 at the top of each of its columns, one Metal2 strap to its riser right of the Activ
        x_np = ax1 + 0.45
        y_v = max(cy1 - VIA / 2 - END, cy0 + 0.15)     # a short column (a narrow device) gets a taller pad
        if near != rail:
            for a, b, _, _ in near_cols:
                xc = (a + b) / 2
                c.box("Metal1", xc - 0.15, y_v - 0.15, xc + 0.15, y_v + 0.15)   # 0.09 um^2 on a short column
                c.via(1, xc, y_v)
            xf = (near_cols[0][0] + near_cols[0][1]) / 2
            c.hwire("Metal2", xf - VIA / 2 - END, x_np, y_v)
            c.pad("Metal2", x_np, y_v)
            self.ports.append((near, x_np, y_v))
        # gates: a poly bar above the Activ and one contact above the middle finger
        gb0, gb1 = atop + 0.08, atop + 0.28
        yc = atop + 0.40
        g = gates[len(gates) // 2]
        x_g = (g[0] + g[1]) / 2
        for a, b, tp in gates:
            c.box("GatPoly", a, tp - 0.05, b, gb1)
        c.box("GatPoly", gates[0][0], gb0, gates[-1][1], gb1)
        c.box("GatPoly", x_g - 0.15, yc - 0.15, x_g + 0.15, yc + 0.15)
        c.box("Cont", x_g - 0.08, yc - 0.08, x_g + 0.08, yc + 0.08)
        c.box("Metal1", x_g - 0.15, yc - 0.15, x_g + 0.15, yc + 0.15)
        c.via(1, x_g, yc)
        c.pad("Metal2", x_g, yc)
        self.ports.append((dev.g, x_g, yc))
        y_port = yc + 0.45
        # far net: its columns run to the rail, or to a Metal1 bar below and a riser right of the near one
        if far == rail:
            for a, b, y0, _ in far_cols + (near_cols if near == rail else []):
                c.box("Metal1", a, RAIL_TOP, b, y0 + 0.01)
            self.width = x_np + PAD / 2
        else:
            x_fr = x_np + 0.55
            yb1 = cy0 - 0.18
            yb0 = yb1 - 0.22
            for a, b, y0, _ in far_cols:
                c.box("Metal1", a, yb1 - 0.01, b, y0 + 0.01)
            c.box("Metal1", far_cols[0][0], yb0, x_fr + VIA / 2 + END, yb1)
            c.via(1, x_fr, (yb0 + yb1) / 2)
            c.vwire("Metal2", x_fr, (yb0 + yb1) / 2 - VIA / 2 - END, y_port)
            c.pad("Metal2", x_fr, y_port)
            self.ports.append((far, x_fr, y_port))
            self.width = x_fr + PAD / 2
        self.top = y_port + PAD / 2


def draw_mim(cell, m, xc, x_t, y_t, y_b):
    """A cap_cmim whose bottom plate (Metal5) spans from xc, centred on its top net's track at y_t. The top
    plate (TopMetal1, 1.64 um wide at least) runs right to a TopVia1 on a Metal5 island at x_t, stacked down to
    the track. The bottom plate runs up or down in Metal5, at its left edge, to y_b, its net's track (stacked
    down to Metal3) or the VSS rail (stacked down to Metal1)."""
    y0 = y_t - m.l / 2
    cell.pcell("cmim", {"w": f"{m.w:g}u", "l": f"{m.l:g}u"}, xc + 0.6, y0)
    cell.box("TopMetal1", xc + 0.6 + 0.14, y_t - 0.82, x_t + 0.82, y_t + 0.82)
    cell.pad("Metal5", x_t, y_t, 0.9)
    cell.box("TopVia1", x_t - 0.21, y_t - 0.21, x_t + 0.21, y_t + 0.21)
    cell.via(4, x_t, y_t)
    cell.pad("Metal4", x_t, y_t)
    cell.via(3, x_t, y_t)
    cell.box("Metal5", xc, min(y_b - 0.3, y0), xc + 0.6, max(y_b + 0.3, y0 + m.l))
    if m.bottom == "VSS":
        cell.stack(xc + 0.3, y_b, 1, 5)
    else:
        cell.stack(xc + 0.3, y_b, 3, 5)


class Quad:
    """The preamplifier's input pair as a common-centroid quad (architecture, "Drawn core"): each side's
    devices are drawn as four equal units, two sub-rows A B B A over B A A B, with a dummy unit at each end of
    each sub-row. Drawn in a row's frame (rail below, channel above): the sub-row next to the rail rises on
    Metal2 and the other comes down on Metal4 into a band of Metal3 tracks between them (source, the two
    drains, the two gates, and the dummies' net); each net leaves the band for the channel on a Metal4 lane at
    the quad's ends, mirrored: A's lanes on the left, B's on the right, the source on both.

    Body: on the rail, the dummies' terminals are on the rail and the band's rail track is tied to it at both
    ends. On a net of its own (a kicked n-well), the quad is an n-well island of that net with its own tap,
    1.8 um (the kit's well space for different nets) from the row's well, and its dummies sit wholly on that
    net (no junction of theirs is ever forward biased by the kick)."""

    def __init__(self, ly, devs, a_names, b_names, rail, name="quad"):
        A = [devs[n] for n in a_names]
        B = [devs[n] for n in b_names]
        ref = A[0]
        body = ref.b
        for d in A + B:
            if (d.kind, d.l, d.s, d.b) != (ref.kind, ref.l, ref.s, body):
                raise ValueError(f"quad: {d.name} differs from {ref.name} in kind, length, source or body")
        for side in (A, B):
            if len({(d.g, d.d) for d in side}) != 1:
                raise ValueError(f"quad: {[d.name for d in side]} do not share gate and drain")
        wa, na = sum(d.w for d in A), sum(d.ng for d in A)
        if abs(wa - sum(d.w for d in B)) > 1e-9 or na != sum(d.ng for d in B) or na % 4:
            raise ValueError("quad: the two sides differ, or a side's fingers do not split in four")
        island = body != rail
        if island and ref.kind != "p":
            raise ValueError("quad: a body of its own is drawn for PMOS only (an n-well island)")
        w, ng = wa / 4, na // 4
        k, l, src = ref.kind, ref.l, ref.s
        ga, da, gb, db_ = A[0].g, A[0].d, B[0].g, B[0].d
        unit = {"A": lambda i: Mos(f"{name}A{i}", k, da, ga, src, body, w, l, ng),
                "B": lambda i: Mos(f"{name}B{i}", k, db_, gb, src, body, w, l, ng),
                "D": lambda i: Mos(f"{name}D{i}", k, body, body, body, body, w / ng, l, 1)}
        self.cell = Cell(ly, name)
        c = self.cell
        # band order: each drain's neighbours are its own gate and the source, so A's and B's nets see
        # mirror images; every net has two risers from each sub-row, so their lengths add up the same
        nets = [body, ga, da, src, db_, gb]
        if island:
            # a second track of the body on the band's other edge, so that each gate's track has the body on
            # one side and its own drain on the other (A's and B's nets see mirror images); each sub-row's
            # dummies go to the body track next to it
            nets.append("~body")
        lanes_l = [0.2, 0.7, 1.2]                    # Metal4 lanes: source, A's drain, A's gate
        x = 1.7
        rows = ("DABBAD", "DBAABD")
        made = [[], []]
        for r, order in enumerate(rows):
            xr = x
            for i, u in enumerate(order):
                # next to the rail the dummies run to it; on an island nothing runs to the rail
                d = Device(ly, unit[u](f"{r}{i}"), rail if r == 0 and not island else "-")
                made[r].append((d, xr))
                xr += d.width + GAP
            x_end = xr
        top1 = max(d.top for d, _ in made[0])
        y_tap = top1 + 0.3                           # the island's tap, above the sub-row by the rail
        y_band = top1 + (1.0 if island else 0.3)
        band = {n: y_band + (i + 0.5) * PITCH for i, n in enumerate(nets)}
        y2 = y_band + len(nets) * PITCH + 0.75
        lanes_r = [x_end + 0.3 + 1.0, x_end + 0.3 + 0.5, x_end + 0.3]   # mirror of lanes_l
        width = x_end + 0.3 + 1.0 + 0.2
        for n, yb in band.items():
            c.hwire("Metal3", lanes_l[0] - 0.145, lanes_r[0] + 0.145, yb)
        # the sub-row next to the rail: Metal2 up into the band
        for d, xd in made[0]:
            c.cell.insert(db.CellInstArray(d.cell.cell.cell_index(), db.Trans(um(xd), 0)))
            for n, px, py in d.ports:
                c.vwire("Metal2", xd + px, py, band[n] + 0.145)
                c.via(2, xd + px, band[n])
        # the other sub-row: Metal4 down into the band from each terminal
        for d, xd in made[1]:
            c.cell.insert(db.CellInstArray(d.cell.cell.cell_index(), db.Trans(um(xd), um(y2))))
            for n, px, py in d.ports:
                n = "~body" if island and n == body else n
                c.via(2, xd + px, y2 + py)
                c.via(3, xd + px, y2 + py)
                c.pad("Metal3", xd + px, y2 + py)
                c.vwire("Metal4", xd + px, band[n] - 0.145, y2 + py + 0.145)
                c.via(3, xd + px, band[n])
        self.top = y2 + max(d.top for d, _ in made[1])
        y_rail = RAIL_TOP - RAIL_W / 2
        if island:
            # the island's n-well and its tap (n+ strip across the quad), tied to the body's band track at
            # both ends
            c.box("NWell", -0.3, -0.45, lanes_r[0] + 0.4, self.top + 0.31)
            c.box("Activ", lanes_l[0] - 0.15, y_tap - 0.15, lanes_r[0] + 0.15, y_tap + 0.15)
            c.hwire("Metal1", lanes_l[0] - 0.15, lanes_r[0] + 0.15, y_tap, 0.3)
            xk = lanes_l[0]
            while xk <= lanes_r[0] + 1e-6:
                c.box("Cont", xk - 0.08, y_tap - 0.08, xk + 0.08, y_tap + 0.08)
                xk += 0.5
            for xt in (lanes_l[0], lanes_r[0]):
                c.via(1, xt, y_tap)
                c.vwire("Metal2", xt, y_tap - 0.145, band["~body"] + 0.145)
                c.via(2, xt, band[body])
                c.via(2, xt, band["~body"])
            self.island = (-0.3, lanes_r[0] + 0.4)
        else:
            # the rail's band track tied to the rail at both ends (Metal2, at the lanes' columns)
            for xt in (lanes_l[0], lanes_r[0]):
                c.via(1, xt, y_rail)
                c.vwire("Metal2", xt, y_rail - 0.145, band[rail] + 0.145)
                c.via(2, xt, band[rail])
            self.island = None
        # lanes from the band to the quad's top, mirrored about the quad's axis
        self.ports = []
        for xs, (ns, nd, ng_) in ((lanes_l, (src, da, ga)), (lanes_r, (src, db_, gb))):
            for xl, n in zip(xs, (ns, nd, ng_)):
                c.via(3, xl, band[n])
                c.vwire("Metal4", xl, band[n] - 0.145, self.top)
                self.ports.append((n, xl, self.top))
        if island:
            # the body leaves the band too (its kick and reset come from outside), on a lane right of B's and
            # its mirror left of A's, so that both gates' lanes see the same body lane beside them
            xb = lanes_r[0] + 0.5
            xa = lanes_l[0] - 0.5
            c.hwire("Metal3", xa - 0.145, xb + 0.145, band[body])
            for xl in (xa, xb):
                c.via(3, xl, band[body])
                c.vwire("Metal4", xl, band[body] - 0.145, self.top)
                self.ports.append((body, xl, self.top))
            width = xb + 0.2
        self.width = width
        self.m4 = True


def plan_mims_below(mims, axis, ports_p):
    """Place MIMs in a row under the VSS rail, centred on the axis, left to right as listed; each terminal
    (a plate's edge, or the top plate's Metal5 island) rises in Metal5 to a strip of its own, which runs
    towards the axis to a Metal4 lane that climbs to the net's track in the channel. Terminals farther from
    the axis take strips nearer the rail, so no rise crosses another's strip; lanes sit near the axis, where
    the PMOS row holds the input quad and sends no riser down into the channel (a lane within 0.5 um of a
    PMOS riser is an error). A bottom plate on VSS rises straight to the rail at the plate's outer edge."""
    widths = [m.w + 1.2 + 0.21 + 0.9 + 0.82 + 1.0 for m in mims]     # plate, island, TopMetal1, gap
    x = axis - sum(widths) / 2
    placed, terms = [], []
    for m, wd in zip(mims, widths):
        xc = x
        x_t = xc + m.w + 1.2 + 0.21 + 0.45
        left = xc + wd / 2 < axis
        placed.append((m, xc, x_t, left))
        # each terminal takes the side of the axis it lies on (a MIM that straddles the axis may have a
        # terminal on the other side from its centre; its strip must not cross that side's rises)
        terms.append((m.top, x_t, x_t < axis))
        if m.bottom == "VSS":
            pass
        else:
            xb = xc + 0.3 if not left else xc + m.w + 0.9       # the plate's edge nearer the axis
            terms.append((m.bottom, xb, xb < axis))
        x += wd
    # strips: on each side, the farthest terminal nearest the rail
    strips = []
    for side in (True, False):
        ts = sorted([t for t in terms if t[2] == side], key=lambda t: -abs(t[1] - axis))
        for i, (net, xt, _) in enumerate(ts):
            xl = axis - 0.8 - 0.6 * (len(ts) - 1 - i) if side else axis + 0.8 + 0.6 * (len(ts) - 1 - i)
            strips.append((net, xt, xl, i))
    nmax = max(i for *_, i in strips) + 1
    for net, _, xl, _ in strips:
        for px in ports_p:
            if abs(px - xl) < 0.5:
                raise ValueError(f"MIM lane of {net} at x = {xl:.2f} is {abs(px - xl):.2f} um from a PMOS riser")
    for m, xc, x_t, left in placed:
        if m.bottom == "VSS" and any(abs(xs - axis) > abs((xc if left else xc + m.w + 1.2) - axis)
                                     for _, xs, _, _ in strips):
            raise ValueError(f"{m.name}: a bottom plate on VSS must be the outermost MIM of its side")
    return {"placed": placed, "strips": strips, "nstrips": nmax,
            "lanes": [(net, xl) for net, _, xl, _ in strips]}


def draw_mims_below(cell, plan, ty, y_vss):
    y_rb = y_vss - RAIL_W / 2
    ystrip = lambda i: y_rb - 0.6 - 0.5 * i
    y_top = ystrip(plan["nstrips"] - 1) - 0.45          # the plates' top edge (Metal5)
    for m, xc, x_t, left in plan["placed"]:
        y0 = y_top - 0.6 - m.l                          # the MIM's own lower edge
        y_c = y0 + m.l / 2
        cell.pcell("cmim", {"w": f"{m.w:g}u", "l": f"{m.l:g}u"}, xc + 0.6, y0)
        cell.box("TopMetal1", xc + 0.6 + 0.14, y_c - 0.82, x_t + 0.82, y_c + 0.82)
        cell.pad("Metal5", x_t, y_c, 0.9)
        cell.box("TopVia1", x_t - 0.21, y_c - 0.21, x_t + 0.21, y_c + 0.21)
        if m.bottom == "VSS":
            xv = xc + 0.3 if left else xc + m.w + 0.9
            cell.box("Metal5", xv - 0.3, y_top - 0.1, xv + 0.3, y_vss + 0.3)
            cell.stack(xv, y_vss, 1, 5)
    for net, xt, xl, i in plan["strips"]:
        y = ystrip(i)
        # the rise from the terminal (the plate's top edge, or the island) to the strip
        y_from = y_top - 0.1
        for m, xc, x_t, left in plan["placed"]:
            if abs(xt - x_t) < 1e-6:
                y_from = y_top - 0.6 - m.l / 2
        cell.vwire("Metal5", xt, y_from, y + W_MX / 2)
        cell.hwire("Metal5", min(xt, xl) - W_MX / 2, max(xt, xl) + W_MX / 2, y)
        cell.via(4, xl, y)
        cell.pad("Metal5", xl, y)                       # the via's Metal5 endcap (M5.c1)
        cell.vwire("Metal4", xl, y - 0.145, ty[net] + 0.145)
        cell.via(3, xl, ty[net])


# ---- a block: NMOS row, channel, PMOS row -----------------------------------------------------------------------

X_RAILS = 0.25       # the Metal5 strap that joins the VSS rails of a block's tiers, at its left edge
X_TIE = 0.85         # supply ties from a rail to a channel track, left of the devices
X_START = 1.4        # first device's left edge
GAP = 0.25           # between neighbouring devices' outermost shapes (Metal2 space 0.21)


def place_row(cell, devs, entries, kind, base, x0=X_START):
    """Place one row's devices left to right: entries are device names, with '<' for a device drawn mirrored
    left to right, '!' for source and drain exchanged (far and near), or ("gap", um). A NMOS row has its rail
    below its base and the channel above; a PMOS row the other way. Returns the placed (device, ports in the
    block's frame) and the row's right end."""
    rail = {"n": "VSS", "p": "VDD"}[kind]
    ysign = 1 if kind == "n" else -1
    x = x0
    placed = []
    islands = []
    for e in entries:
        if isinstance(e, tuple) and e[0] == "gap":
            x += e[1]
            continue
        if isinstance(e, tuple) and e[0] == "quad":
            d = Quad(cell.ly, devs, e[1], e[2], rail)
            flip = False
        else:
            name = e.rstrip("<!")
            d = Device(cell.ly, devs[name], rail, swap="!" in e)
            flip = "<" in e
        rot = 2 if flip else 0
        mirror = (kind == "p") != flip
        cell.cell.insert(db.CellInstArray(d.cell.cell.cell_index(),
                                          db.Trans(rot, mirror, um(x + d.width if flip else x), um(base))))
        if getattr(d, "island", None):
            islands.append((x + d.island[0], x + d.island[1]))
        tag = "Metal4" if getattr(d, "m4", False) else "Metal2"
        ports = [(n, x + (d.width - px if flip else px), base + ysign * py, tag) for n, px, py in d.ports]
        placed.append((d, ports))
        x += d.width + GAP
    if kind == "p":
        cell.islands = islands       # n-well islands of this cell's PMOS row, (x0, x1)
    return placed, x


def pack_tracks(spans, fixed):
    """Track index of each net: fixed ones as given; the others packed left to right (left-edge): a net takes
    the lowest free track whose last span ends 0.6 um before its own begins."""
    track = dict(fixed)
    ends = {}
    for net, k in fixed.items():
        ends[k] = max(ends.get(k, -1e9), spans[net][1])
    for net in sorted((n for n in spans if n not in fixed), key=lambda n: spans[n][0]):
        x0, x1 = spans[net]
        k = 0
        while k in ends and (ends[k] > x0 - 0.6 or k in fixed.values()):
            k += 1
        track[net] = k
        ends[k] = x1
    return track


def sym_tracks(spans, pairs, x_tie, axis, low=(), high=(), shield_mid=False):
    """Track index of each net for a block drawn mirror-symmetric about an axis. A pair of mirrored nets (one a
    side) whose spans do not meet shares one track, so each sees what the other sees. The pairs that both cross
    the axis (stage 2's inputs and outputs, the cross-coupled latch) are nested on neighbouring tracks, the
    first pair outermost: S a1 a2 .. c2 c1 .. b2 b1 S, each net's neighbours the mirrors of its mirror's, with
    a VSS shield track S at both ends. Every other net, symmetric in itself, gets a track of its own, packed
    left to right. Shields come back as extra nets "VSS~k" with their spans. `low` (nets, bottom up) take the
    lowest free tracks first, next to the NMOS row, where most of their terminals are; `high` (bottom up) take
    tracks above all others, next to the PMOS row. `shield_mid` puts a shield between the two halves of the nested
    pairs too (S a1 .. S .. b1 S), so a net and its mirror, which swing apart, do not share a track edge. The
    defaults pack as before."""
    occ = {}                                   # track -> list of (x0, x1)
    track, shields = {}, {}

    def free(k, a, b):
        return all(b < x0 - 0.6 or a > x1 + 0.6 for x0, x1 in occ.get(k, []))

    def take(k, a, b):
        occ.setdefault(k, []).append((a, b))

    for a, b in pairs:
        if a not in spans or b not in spans:
            raise ValueError(f"mirrored pair {a}/{b}: a net reaches no device")
    crossing = [(a, b) for a, b in pairs
                if not (spans[a][1] < spans[b][0] - 0.6 or spans[b][1] < spans[a][0] - 0.6)]
    if crossing:
        x0 = min(spans[n][0] for p in crossing for n in p)
        x1 = max(spans[n][1] for p in crossing for n in p)
        order = [a for a, _ in crossing] + ([f"VSS~{len(crossing) + 1}"] if shield_mid else []) + \
            [b for _, b in reversed(crossing)]
        # the shields start at the supply tie left of the devices and run as far right of the axis, so the
        # nets beside them on either side see mirror images
        xs1 = max(x1, 2 * axis - x_tie)
        for i, n in enumerate(["VSS~0"] + order + [f"VSS~{len(order) + 1}"]):
            if n.startswith("VSS~"):
                take(i, x_tie, xs1)
                shields[n] = (x_tie, xs1)
            else:
                take(i, *spans[n])
            track[n] = i
    # a net of its own is made symmetric about the axis (its track runs as far on either side), so every
    # track's occupants are mirror images and each net of a pair sees what its mirror sees
    for n in list(spans):
        if n not in {m for p in pairs for m in p} and not n.startswith("VSS"):
            a, b = spans[n]
            r = max(axis - a, b - axis)
            spans[n] = (axis - r, axis + r)
    units = [(p, min(spans[p[0]][0], spans[p[1]][0])) for p in pairs if p not in crossing]
    paired = {n for p in pairs for n in p}
    units += [((n,), spans[n][0]) for n in spans if n not in paired]
    rank = {n: i for i, n in enumerate(low)}
    top = {n: i for i, n in enumerate(high)}
    ordered = sorted((u for u in units if u[0][0] in rank), key=lambda u: rank[u[0][0]]) + \
        sorted((u for u in units if u[0][0] not in rank and u[0][0] not in top), key=lambda u: u[1])
    floor = 0
    for nets, _ in ordered + sorted((u for u in units if u[0][0] in top), key=lambda u: top[u[0][0]]):
        if nets[0] in top and not floor:
            floor = max(occ) + 1
        k = floor
        while not all(free(k, *spans[n]) for n in nets):
            k += 1
        for n in nets:
            take(k, *spans[n])
            track[n] = k
    return track, shields


def mirror_plan(devs, plan):
    """The rows of a mirror-symmetric tier from its left half: plan "n_left", "p_left" (from the outer edge to
    the axis), "n_mid", "p_mid" (on the axis), "mirror" {left device: right device}, "split" (devices shared by
    both sides, drawn as two halves in parallel, one a side: fingers halved, or the width where there is one
    finger). Returns the tier's "n" and "p" rows with the right half mirrored, and each row's x0 so that the
    two rows share one axis; devs gains the halves."""
    mirror = dict(plan.get("mirror", {}))
    for name in plan.get("split", []):
        d = devs.pop(name)
        w, ng = (d.w / 2, d.ng // 2) if d.ng % 2 == 0 else (d.w / 2, d.ng)
        for side in ("L", "R"):
            devs[f"{name}.{side}"] = Mos(f"{name}.{side}", d.kind, d.d, d.g, d.s, d.b, w, d.l, ng)
        mirror[f"{name}.L"] = f"{name}.R"
    for a, b in mirror.items():
        da, db_ = devs[a], devs[b]
        if (da.kind, da.w, da.l, da.ng) != (db_.kind, db_.w, db_.l, db_.ng):
            raise ValueError(f"mirror: {a} and {b} differ in size")

    def left_name(e):
        if isinstance(e, str) and e.rstrip("<!") in plan.get("split", []):
            return e.rstrip("<!") + ".L" + ("!" if "!" in e else "")
        return e

    def right(e):
        if isinstance(e, tuple):
            return e
        flags = "!" if "!" in e else ""
        return mirror[e.rstrip("<!")] + "<" + flags

    rows, widths = {}, {}
    scratch = Cell(db.Layout(), "probe")
    scratch.ly.technology_name = "sg13g2"
    for kind in ("n", "p"):
        left = [left_name(e) for e in plan.get(f"{kind}_left", [])]
        mid = list(plan.get(f"{kind}_mid", []))
        wl = place_row(scratch, devs, left, kind, 0.0, 0.0)[1] if left else 0.0
        wm = place_row(scratch, devs, mid, kind, 0.0, 0.0)[1] if mid else 0.0
        rows[kind] = left + mid + [right(e) for e in reversed(left)]
        # each placed device is followed by GAP, so the axis lies GAP / 2 left of the middle of the placed
        # widths: there the middle device is centred and the right half is the left half's mirror image
        widths[kind] = wl + (wm - GAP) / 2
    axis = X_START + max(widths.values())
    return {"n": rows["n"], "p": rows["p"], "x0_n": axis - widths["n"], "x0_p": axis - widths["p"],
            "axis": axis}


def row_width(devs, entries, kind):
    """Extent of a row of devices placed from x = 0, each followed by GAP (a probe in a scratch layout)."""
    if not entries:
        return 0.0
    scratch = Cell(db.Layout(), "probe")
    scratch.ly.technology_name = "sg13g2"
    return place_row(scratch, devs, entries, kind, 0.0, 0.0)[1]


def gate_plan(devs, plan):
    """The rows of a tier planned gate by gate: plan "gates" is a list, left to right, of (NMOS devices, PMOS
    devices) of one gate, or ("mim", name) for a MIM drawn in line, in a gap of both rows. Each gate starts at
    the same x in both rows (the shorter row of a gate is padded), so a gate's NMOS and PMOS face each other
    across the channel and its nets' tracks are as short as the gate. Returns the tier's "n" and "p" rows, its
    "x0" and "caps_at"."""
    x0 = plan.get("x0", X_START)
    n, p, caps_at = [], [], {}
    x = x0
    for g in plan["gates"]:
        if g[0] == "mim":
            m = devs[g[1]]
            w = m.w + 1.2 + 0.21 + 0.45 + 0.82 + 0.4       # plate, island, TopMetal1, space to the next gate
            caps_at[g[1]] = x
            n.append(("gap", w))
            p.append(("gap", w))
            x += w
            continue
        wn, wp = row_width(devs, g[0], "n"), row_width(devs, g[1], "p")
        w = max(wn, wp)
        n += list(g[0]) + ([("gap", w - wn)] if w > wn else [])
        p += list(g[1]) + ([("gap", w - wp)] if w > wp else [])
        x += w
    return {"n": n, "p": p, "x0": x0, "caps_at": caps_at}


def lane_list(lanes):
    """(net, x) of each Metal5 lane: a net's value is its lane's x, or a tuple of the x of its lanes."""
    return [(n, x) for n, v in lanes.items() for x in (v if isinstance(v, tuple) else (v,))]


def free_lanes(devs, tiers, lanes, keep_out=(), near=None):
    """x of each Metal5 lane given as None: the x nearest the mean of its net's terminals in every tier (or the
    x given for it in near), at least 0.5 um from every PMOS riser (Metal4) of every tier, 0.7 um from the other
    lanes and clear of the MIMs and of the spans (x0, x1) in keep_out."""
    ports, bars = [], []
    for t in tiers:
        for kind in ("n", "p"):
            x0 = t.get(f"x0_{kind}", t.get("x0", X_START))
            scratch = Cell(db.Layout(), "probe")
            scratch.ly.technology_name = "sg13g2"
            for _, pts in place_row(scratch, devs, t[kind], kind, 0.0, x0)[0]:
                ports += [(n, x, kind) for n, x, _, _ in pts]
        for c, xm in t.get("caps_at", {}).items():
            bars.append((xm - 0.5, xm + devs[c].w + 1.2 + 0.21 + 0.45 + 0.82 + 0.5))
    bars += list(keep_out)
    out = {n: x for n, x in lanes.items() if x is not None}
    for net in [n for n, x in lanes.items() if x is None]:
        xs = [x for n, x, _ in ports if n == net]
        want = sum(xs) / len(xs) if net not in (near or {}) else near[net]
        ok = lambda x: (x > X_START and all(abs(x - px) >= 0.5 for _, px, k in ports if k == "p")
                        and all(abs(x - xl) >= 0.7 for _, xl in lane_list(out))
                        and all(not a < x < b for a, b in bars))
        for k in range(2000):
            cand = [want + d for d in ((k * 0.05, -k * 0.05) if k else (0.0,))]
            hit = [c for c in cand if ok(c)]
            if hit:
                out[net] = round(hit[0] * 200) / 200
                break
        else:
            raise ValueError(f"no lane for {net}")
    return out


def check_plan(name, devs, tiers):
    """Every device of the schematic placed exactly once, each in a row of its kind; bodies on the rails, but
    in a quad (an n-well island of its own)."""
    planned = []
    in_quad = set()
    for t in tiers:
        for row, kind in ((t["n"], "n"), (t["p"], "p"), (list(t.get("caps", ())) + list(t.get("caps_below", ())), "c")):
            for e in row:
                names = [e.rstrip("<!")] if isinstance(e, str) else list(e[1]) + list(e[2]) if e[0] == "quad" else []
                for nm in names:
                    if nm not in devs:
                        raise ValueError(f"{name}: {nm} is not in the schematic")
                    if devs[nm].kind != kind:
                        raise ValueError(f"{nm} is not in its row's kind ({kind})")
                planned += names
                if not isinstance(e, str) and e[0] == "quad":
                    in_quad.update(names)
    missing = set(devs) - set(planned)
    if missing or len(planned) != len(set(planned)):
        raise ValueError(f"{name}: plan and schematic differ: not placed {sorted(missing)}, "
                         f"placed twice {sorted(n for n in set(planned) if planned.count(n) > 1)}")
    for d in devs.values():
        if d.kind != "c" and d.name not in in_quad and d.b != {"n": "VSS", "p": "VDD"}[d.kind]:
            raise ValueError(f"{d.name}: body {d.b}; only bodies on the supply rails are drawn")


class Tier:
    """One tier of a block, drawn in its own cell: the VSS rail at the bottom, the NMOS row, the channel, the
    PMOS row, the VDD rail; MIMs right of the rows. `lanes` are the x of the Metal5 lanes to other tiers: a
    lane's net has its track run to it and a stack up to Metal5 there. `pins` are the ports pinned here."""

    def __init__(self, ly, name, devs, plan, lanes, pins):
        nrow, prow, caps = plan["n"], plan["p"], plan.get("caps", ())
        self.cell = cell = Cell(ly, name)
        # the PMOS row is placed once its depth is known: a probe in a scratch layout gives its ports' x
        x0n = plan.get("x0_n", plan.get("x0", X_START))
        x0p = plan.get("x0_p", plan.get("x0", X_START))
        nplaced, xn = place_row(cell, devs, nrow, "n", 0.0, x0n)
        scratch = Cell(db.Layout(), "probe")
        scratch.ly.technology_name = "sg13g2"
        pprobe, xp = place_row(scratch, devs, prow, "p", 0.0, x0p)
        x_end = max(xn, xp) + 0.4
        spans = {}
        for _, pts in nplaced + pprobe:
            for n, x, _, _ in pts:
                a, b = spans.get(n, (x, x))
                spans[n] = (min(a, x), max(b, x))
        self.nets = set(spans)
        # lanes: a lane's stack must stay clear of the PMOS row's Metal4 risers in this channel
        for n, xl in lane_list(lanes):
            if n in spans:
                for _, pts in pprobe:
                    for pn, px, _, _ in pts:
                        if abs(px - xl) < 0.5:
                            raise ValueError(f"{name}: lane of {n} at x = {xl} is {abs(px - xl):.2f} um from a "
                                             f"riser of {pn}")
                a, b = spans[n]
                spans[n] = (min(a, xl), max(b, xl))
        # MIM capacitors right of the rows: each top plate meets its net's track at x_t
        mims = []
        xc = x_end + 0.6
        self.x_mim = xc
        # a MIM listed in "caps_at" sits at the given x, in a gap its plan left in both rows (gate_plan);
        # the others follow each other right of the rows
        caps_at = plan.get("caps_at", {})
        for cname in caps:
            m = devs[cname]
            xm = caps_at.get(cname, xc)
            x_t = xm + m.w + 1.2 + 0.21 + 0.45
            mims.append((m, xm, x_t))
            for net, x in ((m.top, x_t), (m.bottom, xm + 0.3)):
                if net != "VSS":
                    a, b = spans.get(net, (x, x))
                    spans[net] = (min(a, x), max(b, x))
                    self.nets.add(net)
            if cname not in caps_at:
                xc = x_t + 0.82 + 1.7
        if all(c in caps_at for c in caps):
            self.x_mim = float("inf")       # no MIM right of the rows: a lane may run to the rows' end
        x_end = max(x_end, xc)
        # MIMs in a row under the VSS rail, centred on the axis (a mirror-symmetric tier): see draw_mims_below
        below = plan.get("caps_below", ())
        if below:
            ports_p = [px for _, pts in pprobe for _, px, _, _ in pts]
            self.below = plan_mims_below([devs[c] for c in below], plan["axis"], ports_p)
            for net, xl in self.below["lanes"]:
                a, b = spans.get(net, (xl, xl))
                spans[net] = (min(a, xl), max(b, xl))
                self.nets.add(net)
        for n in ("VDD", "VSS"):
            if n in spans:
                spans[n] = (X_TIE, spans[n][1])
        side = {}
        for n in pins:
            a, b = spans[n]
            if "pairs" in plan:
                # a mirror-symmetric tier pins each port at its own track's outer end, so a pair's two
                # tracks stay mirror images (the channel's top level is not drawn: its wiring stands in the
                # channel netlist's wire loads)
                if (a + b) / 2 < plan["axis"]:
                    side[n], spans[n] = ("left", a - 0.5), (a - 0.5, b)
                else:
                    side[n], spans[n] = ("right", b + 0.5), (a, b + 0.5)
            elif plan.get("pins") == "ends":
                # each port pinned at its own track's end nearer the cell's edge, not run to the edge (the
                # channel's top level, not drawn, reaches it from above)
                if a < x_end - b:
                    side[n], spans[n] = ("left", a - 0.5), (a - 0.5, b)
                else:
                    side[n], spans[n] = ("right", b + 0.5), (a, b + 0.5)
            else:
                side[n] = ("left", 0.0) if (a + b) / 2 < x_end / 2 else ("right", x_end)
                spans[n] = (0.0, b) if side[n][0] == "left" else (a, x_end)
        if "pairs" in plan:
            track, shields = sym_tracks(spans, plan["pairs"], X_TIE, plan["axis"], plan.get("low", ()),
                                        plan.get("high", ()), plan.get("shield_mid", False))
            spans.update(shields)
        else:
            track = pack_tracks(spans, plan.get("tracks", {}))
        ntr = max(track.values()) + 1
        y_ch0 = max(d.top for d, _ in nplaced) + 0.4
        pitch = plan.get("pitch", PITCH)
        ty = {n: y_ch0 + (k + 0.5) * pitch for n, k in track.items()}
        y_ch1 = y_ch0 + ntr * pitch + 0.4
        base_p = y_ch1 + max(d.top for d, _ in pprobe)
        pplaced, _ = place_row(cell, devs, prow, "p", base_p, x0p)
        for m, xm, x_t in mims:
            draw_mim(cell, m, xm, x_t, ty[m.top], ty.get(m.bottom, RAIL_TOP - RAIL_W / 2))
        if below:
            draw_mims_below(cell, self.below, ty, RAIL_TOP - RAIL_W / 2)
        # tracks, and the risers from each device terminal to its track
        for n, (a, b) in spans.items():
            cell.hwire("Metal3", a - 0.145, b + 0.145, ty[n])
        for _, pts in nplaced:
            for n, x, y, _ in pts:
                cell.vwire("Metal2", x, y, ty[n] + 0.145)
                cell.via(2, x, ty[n])
        for _, pts in pplaced:
            for n, x, y, tag in pts:
                if tag == "Metal2":
                    cell.via(2, x, y)
                    cell.via(3, x, y)
                    cell.pad("Metal3", x, y)
                cell.vwire("Metal4", x, ty[n] - 0.145, y + (0.145 if tag == "Metal2" else 0.0))
                cell.via(3, x, ty[n])
        for n, xl in lane_list(lanes):
            if n in self.nets:
                cell.via(3, xl, ty[n])
                cell.pad("Metal4", xl, ty[n])
                cell.via(4, xl, ty[n])
                cell.pad("Metal5", xl, ty[n])
        # the rails over their taps: ptap under VSS, ntap under VDD
        y_vss = RAIL_TOP - RAIL_W / 2
        y_vdd = base_p - y_vss
        # the row's n-well (VDD) and the VDD tap stop 1.8 um (NW.b1) short of each n-well island
        islands = getattr(cell, "islands", [])
        gaps = [(a - 1.8, b + 1.8) for a, b in islands]
        def pieces(x0, x1):
            out, cur = [], x0
            for a, b in sorted(gaps):
                if a > cur:
                    out.append((cur, min(a, x1)))
                cur = max(cur, b)
            if cur < x1:
                out.append((cur, x1))
            return out
        for y, tap in ((y_vss, "p"), (y_vdd, "n")):
            cell.hwire("Metal1", 0.0, x_end, y, RAIL_W)
            for a, b in (pieces(0.1, x_end - 0.1) if tap == "n" else [(0.1, x_end - 0.1)]):
                a1, b1 = (a + 0.25, b - 0.25) if tap == "n" and (a, b) != (0.1, x_end - 0.1) else (a, b)
                cell.box("Activ", a1, y - 0.18, b1, y + 0.18)
                xk = a1 + 0.2
                while xk + 0.2 < b1:
                    cell.box("Cont", xk - 0.08, y - 0.08, xk + 0.08, y + 0.08)
                    xk += 0.5
            if tap == "p":
                cell.box("pSD", 0.0, y - 0.28, x_end, y + 0.28)
        # supply nets in the channel (gates tied to a supply) meet their rail left of the devices
        vss_tracks = [ty[n] for n in ty if n == "VSS" or n.startswith("VSS~")]
        if vss_tracks:
            cell.via(1, X_TIE, y_vss)
            cell.vwire("Metal2", X_TIE, y_vss - 0.145, max(vss_tracks) + 0.145)
            for y in vss_tracks:
                cell.via(2, X_TIE, y)
        if "VDD" in ty:
            cell.stack(X_TIE, y_vdd, 1, 4)
            cell.vwire("Metal4", X_TIE, ty["VDD"] - 0.145, y_vdd + 0.145)
            cell.via(3, X_TIE, ty["VDD"])
        # one NWell over the PMOS row and the VDD tap
        for a, b in pieces(-0.3, x_end + 0.3):
            cell.box("NWell", a, y_ch1 - 0.31, b, y_vdd + RAIL_W / 2 + 0.4)
        for n, (sd, xe) in side.items():
            x0 = xe - 0.145 if sd == "left" else xe - 0.355
            cell.pin("Metal3", n, x0, ty[n] - W_MX / 2, x0 + 0.5, ty[n] + W_MX / 2)
        self.ty, self.y_vss, self.y_vdd, self.x_end, self.ntr = ty, y_vss, y_vdd, x_end, ntr
        self.well_gaps = gaps


def draw_block(name, schematic, tiers, lanes=None, common_axis=False, vdd_gap=0.0):
    """Draw block `name` from its schematic and its plan and write its GDS. tiers: bottom to top, each a dict
    of its NMOS row "n", PMOS row "p" (left to right), MIMs "caps" and fixed "tracks"; every other tier is drawn
    upside down, so neighbouring tiers share a rail. lanes: {net: x} for each net found in more than one tier,
    a Metal5 lane joining its tracks; a callable instead is given the tiers' plans (with their axis) and returns
    that dict. Each port is pinned on its track, at the cell's nearer edge, in the first tier that has it.
    common_axis: the mirror-symmetric tiers share one axis (the widest tier's). vdd_gap: the tiers that meet at
    their VDD rails do not share it: the upper tier's rail lies vdd_gap um from the lower one's, the two are
    joined by Metal1 straps and the n-well between them is filled, but for 1.8 um (the kit's well space for
    different nets) round an n-well island of the lower tier. The defaults draw as before."""
    lanes = lanes or {}
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    top = Cell(ly, name)
    ports, devs = read_cell(os.path.join(ROOT, schematic), name)
    tiers = [dict(t, **mirror_plan(devs, t)) if "n_left" in t else t for t in tiers]
    if common_axis:
        a_max = max(max(t["axis"], t.get("axis_min", 0.0)) for t in tiers if "axis" in t)
        tiers = [dict(t, x0_n=t["x0_n"] + a_max - t["axis"], x0_p=t["x0_p"] + a_max - t["axis"], axis=a_max)
                 if "axis" in t else t for t in tiers]
    if callable(lanes):
        lanes = lanes(devs, tiers)
    tiers = [dict(t, **gate_plan(devs, t)) if "gates" in t else t for t in tiers]
    if any(x is None for x in lanes.values()):
        lanes = free_lanes(devs, tiers, lanes)
    check_plan(name, devs, tiers)
    pinned = set()
    drawn = []
    for k, plan in enumerate(tiers):
        # the nets of this tier, from a probe of its rows, decide which ports it pins
        probe = Cell(db.Layout(), "probe")
        probe.ly.technology_name = "sg13g2"
        nets = set()
        for row, kind in ((plan["n"], "n"), (plan["p"], "p")):
            x0 = plan.get(f"x0_{kind}", plan.get("x0", X_START))
            for _, pts in place_row(probe, devs, row, kind, 0.0, x0)[0]:
                nets |= {p[0] for p in pts}
        for c in plan.get("caps", ()):
            nets |= {devs[c].top, devs[c].bottom}
        pins = [p for p in ports if p in nets and p not in pinned and p not in ("VDD", "VSS")]
        pinned |= set(pins)
        drawn.append(Tier(ly, f"{name}_tier{k}", devs, plan, lanes, pins))
    for p in ports:
        if p not in pinned and p not in ("VDD", "VSS"):
            raise ValueError(f"{name}: port {p} reaches no device")
    # stack the tiers: tier k + 1 shares tier k's top rail, upside down
    ybase, flip, y_of = 0.0, False, []
    for k, t in enumerate(drawn):
        if k > 0:
            prev = drawn[k - 1]
            y_shared = y_of[-1](prev.y_vdd if not flip else prev.y_vss)
            flip = not flip
            gap = vdd_gap if flip else -vdd_gap if vdd_gap else 0.0
            ybase = y_shared + gap + (t.y_vdd if flip else -t.y_vss)
            if vdd_gap:
                # the two VDD rails joined by Metal1 straps; the n-well filled between them (both tiers' wells
                # reach 0.4 um beyond their rails) but round the lower tier's n-well islands
                lo, hi = sorted((y_shared, y_shared + gap))
                x_e = min(prev.x_end, t.x_end)
                xs = 0.0
                while xs + 0.5 <= x_e:
                    top.box("Metal1", xs, lo, xs + 0.5, hi)
                    xs += 5.0
                lower = prev if gap > 0 else t
                pieces, cur = [], -0.3
                for a, b in sorted(lower.well_gaps):
                    if a > cur:
                        pieces.append((cur, a))
                    cur = max(cur, b)
                pieces.append((cur, x_e + 0.3))
                for a, b in pieces:
                    if b > a:
                        top.box("NWell", a, lo, b, hi)
        f = flip
        y_of.append(lambda y, b=ybase, f=f: b - y if f else b + y)
        top.cell.insert(db.CellInstArray(t.cell.cell.cell_index(), db.Trans(0, flip, 0, um(ybase))))
    for n, xl in lane_list(lanes):
        ks = [k for k, t in enumerate(drawn) if n in t.nets]
        if len(ks) < 2:
            raise ValueError(f"{name}: lane of {n} joins {len(ks)} tier(s)")
        ys = [y_of[k](drawn[k].ty[n]) for k in ks]
        for k in range(min(ks), max(ks) + 1):
            if xl > drawn[k].x_mim - 0.8:
                raise ValueError(f"{name}: lane of {n} crosses the MIMs of tier {k}")
        top.box("Metal5", xl - W_MX / 2, min(ys) - 0.19, xl + W_MX / 2, max(ys) + 0.19)
    for n in set().union(*(t.nets for t in drawn)) - set(lanes) - {"VDD", "VSS"}:
        ks = [k for k, t in enumerate(drawn) if n in t.nets]
        if len(ks) > 1:
            raise ValueError(f"{name}: net {n} is in tiers {ks} and has no lane")
    # the VSS rails of the tiers (every other rail) joined in Metal5 at the left edge
    rails = sorted({y_of[k](t.y_vss) for k, t in enumerate(drawn)})
    if len(rails) > 1:
        for y in rails:
            top.stack(X_RAILS, y, 1, 5)
        top.box("Metal5", X_RAILS - W_MX / 2, rails[0] - 0.19, X_RAILS + W_MX / 2, rails[-1] + 0.19)
    t0 = drawn[0]
    top.pin("Metal1", "VSS", 0.0, t0.y_vss - RAIL_W / 2, 1.0, t0.y_vss + RAIL_W / 2)
    top.pin("Metal1", "VDD", 0.0, t0.y_vdd - RAIL_W / 2, 1.0, t0.y_vdd + RAIL_W / 2)
    path = top.write()
    bb = top.cell.bbox()
    print(f"{name}: {len(devs)} devices, {len(drawn)} tier(s), tracks {[t.ntr for t in drawn]}, "
          f"{bb.width() / 1e3:.1f} x {bb.height() / 1e3:.1f} um -> {path}")
    return path


# ---- the plans ----------------------------------------------------------------------------------------------------

# The loop in two tiers, planned by net (design failures, drawn core, item 1): gate by gate, each gate's NMOS
# and PMOS facing each other, each gate beside the gates it drives, so the nets that switch in every decision
# or in the start are a few um long; the nets that are static while the channel converts (eni, enbd, run,
# rstdel, clkdel, sell, STEP) take the long tracks. Every port is pinned at its own track's end.
# Tier 0, the start: the reset gate (rsta), RST and its gate, the CLK delay and the CLK input, then the start's
# chain clkb, clki, CLKS's gate and driver, the replica's inverter, the replica with its MIM in line, and the
# start detector fs; right of it, the first-decision flag (earlyb, rstsb, the F latch) under the ready
# detection of tier 1, so RDY comes down beside its flag.
# Tier 1, the decisions: run, the EN input and its delay, then the on-path delay line folded about its tap
# gate (the long stages left of it, the short tap's two inverters right of it, next to ACK's CLKC node), the
# CLKC node above fs, CLKC's driver, the ready detection and RDY.
# Five Metal5 lanes join the tiers, each at the mean of its net's terminals (free_lanes).
LOOP_LANES = {"fs": None, "RDY": None, "run": None, "eni": None, "enbd": None}
LOOP_T0 = {
    "pins": "ends",
    "gates": [(["XD3.MN"], ["XD3.MP"]), (["MS1"], ["MS2"]), (["XD2.MN"], ["XD2.MP"]),
              (["MR3", "MR2", "MR1"], ["MR6", "MR5", "MR4"]), (["MR7"], ["MR8"]), (["MK1"], ["MK2"]),
              (["XD1.MN"], ["XD1.MP"]), (["MI1E", "MI1"], ["MI2E", "MI2"]), (["MI3"], ["MI4"]),
              (["MS3", "MS4", "MS5"], ["MS6", "MS7", "MS8"]), (["MS9"], ["MS10"]),
              (["MG0N"], ["MG0P"]), (["MG3", "MG2"], ["MG1"]), ("mim", "XCG"),
              (["MG4", "MG6"], ["MG5", "MG7"]),
              (["MF11", "MF10", "MF9"], ["MF15", "MF14", "MF13"]),
              (["MC3", "MC2", "MC1"], ["MC6", "MC5", "MC4"]), (["MU2", "MU1"], ["MU4", "MU3"]),
              (["MF5", "MF6"], ["MF7", "MF8"]), (["MF2", "MF1"], ["MF4", "MF3"])],
    "caps": ["XCG"],
}
LOOP_T1 = {
    "pins": "ends",
    "x0": 9.4,                                   # the CLKC node over fs, RDY over its flag
    "gates": [(["MI5"], ["MI6"]), (["MI7"], ["MI8"]),
              (["XD4.MN"], ["XD4.MP"]), (["XD5.MN"], ["XD5.MP"]), (["XD6.MN"], ["XD6.MP"]),
              (["MI9"], ["MI10"]), (["MI12", "MI11"], ["MI14", "MI13"]),
              (["MT1"], ["MT2"]), (["XL1.MN"], ["XL1.MP"]), (["XL2.MN"], ["XL2.MP"]),
              (["XL3.MN"], ["XL3.MP"]), (["XL4.MN"], ["XL4.MP"]),
              (["MT6", "MT5", "MT3", "MT4"], ["MT10", "MT9", "MT7", "MT8"]),
              (["MC13", "MC12", "MC11", "MC10", "MC14"], ["MC9", "MC7", "MC8", "MC15"]),
              (["MC18"], ["MC19"]),
              (["MY1", "MY2"], ["MY3", "MY4", "MY7", "MY8"]), (["MY5"], ["MY6"])],
}


# The comparator in two tiers, both mirror-symmetric about one axis (comparator design notes, "Drawn cell, second
# cut"). Tier 0, the preamplifier and the bias: the input pair as the common-centroid quad in its own n-well (the
# kicked well nw) on the PMOS row's axis; stage 2 (each side's two devices side by side) and the resets of ap/an
# in the NMOS row under it; the clock inverters and the dynamic bias's devices (tail source MPT, replica MPD/MPG,
# well reset MPNW, foot reset MNF) split into two halves, one a side, at the row ends; the reference MNB on the
# axis with a gap either side; the MIM kicks in a row under the VSS rail, centred on the axis. Tier 1, drawn
# upside down above it, the latch and the outputs in one place: the x precharge, the release devices, the
# cross-coupled pair and its supply MPL next to the axis, the output gates outside them, so lp, ln and lt, whose
# extracted wire cost the most decision time, are a few um long, and every PMOS riser is short (tier 0's PMOS row
# is as tall as the quad). The tiers do not share their VDD rail: the quad's n-well island keeps the kit's
# 1.8 um from tier 1's n-well (CMP_VDD_GAP). xp/xn, CLKC and clkb join the tiers on Metal5 lanes, xp's and
# xn's mirrored about the axis. Mirrored nets share a track, or, where both cross the axis, take tracks between
# VSS shields with a shield between them too. Nets mostly on NMOS terminals take the tracks next to the NMOS row
# ("low"), the bias and latch supply nets those next to the PMOS row ("high").
CMP_T0 = {
    "n_left": ["MCKN", "MCDN", "MCEN", "MNF", "MR4", "MR2", "MN3A", "MN3B", "MNBS"],
    "n_mid": [("gap", 1.5), "MNB", ("gap", 1.5)],
    "p_left": ["MCKP", "MCDP", "MCEP", "MPNW", "MPG", "MPD", "MPT"],
    "p_mid": [("gap", 2.2), ("quad", ["MP2A", "MP2B"], ["MP1A", "MP1B"]), ("gap", 2.2)],
    "mirror": {"MNBS": "MNBS2", "MR4": "MR3", "MR2": "MR1", "MN3A": "MN4A", "MN3B": "MN4B"},
    "split": ["MCKN", "MCDN", "MCEN", "MNF", "MCKP", "MCDP", "MCEP", "MPNW", "MPG", "MPD", "MPT"],
    "pairs": [("ap", "an"), ("xp", "xn"), ("INN", "INP")],
    "caps_below": ["XCPF", "XCKT", "XCK", "XCNW", "XCKF"],
    "axis_min": 30.5,                            # the MIM row (wider than the tier) keeps XCPF's VSS stack on the rail
    "low": ["ap", "xp", "fs", "nb", "nb2"],
    "high": ["g", "tail", "nw"],
    "shield_mid": True,
}
CMP_T1 = {
    "n_left": ["MO1N", "MA5N", "MA2N", "MA1N", "MH7", "MN7"],
    "p_left": ["MO1P", "MA2P", "MA1P", "MP3", "MPL", "MP7!"],
    "mirror": {"MO1N": "MO2N", "MA1N": "MA3N", "MA2N": "MA4N", "MA5N": "MA6N", "MH7": "MH8", "MN7": "MN8",
               "MO1P": "MO2P", "MA1P": "MA3P", "MA2P": "MA4P", "MP3": "MP4", "MP7": "MP8"},
    "split": ["MPL"],
    "pairs": [("xp", "xn"), ("lp", "ln"), ("outpb", "outnb"), ("na1", "na3"), ("OUTP", "OUTN")],
    "low": ["na1", "outpb"],
    "high": ["lt"],
    "shield_mid": True,
}
CMP_VDD_GAP = 2.2


def cmp_lanes(devs, tiers):
    """The comparator's Metal5 lanes: xp's at the mean of its terminals and xn's its mirror image, then CLKC's
    and clkb's, each clear of the PMOS risers of both tiers (free_lanes)."""
    axis = tiers[0]["axis"]
    # the MIM row's Metal4 lanes climb to tier 0's tracks within 0.8 + 0.6 k um of the axis (plan_mims_below)
    k = len(tiers[0]["caps_below"]) * 2
    band = [(axis - 0.8 - 0.6 * k - 0.5, axis + 0.8 + 0.6 * k + 0.5)]
    out = free_lanes(devs, tiers, {"xp": None}, band)
    out["xn"] = round((2 * axis - out["xp"]) * 200) / 200
    # CLKC and clkb, symmetric nets: a lane a side, mirror images, so xp and xn see the same clock wire
    for net in ("CLKC", "clkb"):
        start = band[0][0]
        for _ in range(200):
            out[net] = None
            x = free_lanes(devs, tiers, out, band, {net: start})[net]
            x = min(x, 2 * axis - x)
            xr = round((2 * axis - x) * 200) / 200
            # the mirror image must be a free place too (rounding to the grid can bring it to a riser)
            out[net] = None
            if free_lanes(devs, tiers, out, band, {net: xr})[net] == xr:
                break
            start = x - 0.05
        out[net] = (x, xr)
    xs = sorted(x for _, x in lane_list(out))
    if any(b - a < 0.7 for a, b in zip(xs, xs[1:])):
        raise ValueError(f"comparator lanes too close: {out}")
    return out


if __name__ == "__main__":
    draw_block("sharloop_comparator", "cells/comparator.spice", [CMP_T0, CMP_T1], cmp_lanes, common_axis=True,
               vdd_gap=CMP_VDD_GAP)
    draw_block("sharloop_loop", "cells/loop.spice", [LOOP_T0, LOOP_T1], LOOP_LANES)
