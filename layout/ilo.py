"""Draws the injection-locked oscillator block of tuslockrx: ring, ring_dac and pulse_gen.

Writes build/gds/ring.gds, build/gds/ring_dac.gds and build/gds/pulse_gen.gds,
and with --png a picture of the three (make layout writes it to
build/gds/layout_ilo.png; doc/layout_ilo.png is a copy). Every cell is built
the same way:

  * devices stand in rows; a row is a tap strip, a diffusion strip of fingers
    with a poly bus on the far side, and a channel of metal2 tracks beyond it;
  * rows come in pairs that share one tap strip, so every diffusion is within
    a micron of its body contact (latch-up, and a quiet body under each pair);
  * each source or drain column rises on metal1 to its net's track, or falls
    to the tap rail where it is the body supply;
  * tracks run on metal2 to vertical metal3 trunks beside the rows, one per
    net; the ring and pulse_gen join their parts' trunks on metal4, and each
    port is labelled on its trunk or its metal4 line.

Sizes come from the kit's rules for the 1.8 V devices (periphery rules of the
SKY130 design rule manual, as Magic's sky130A tech file states them), with
5 nm rounding. The script draws this block only; it is not a router.
"""

import argparse
import pathlib

import gdstk
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype) of the kit
# ---------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, M1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, M2, VIA2, M3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, M4, CAPM = (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# ---------------------------------------------------------------------------
# Rule-derived dimensions (um)
# ---------------------------------------------------------------------------
CUT = 0.17          # licon and mcon
COL = 0.29          # source/drain column: licon plus 0.06 to the gate (licon.11 is 0.055)
ENDCAP = 0.13       # poly past diffusion (poly.8)
TAP_H = 0.29        # tap strip: licon plus 0.06 above and below
TAP_GAP = 0.40      # tap to diffusion; the implant edge lies half way
BUS_GAP = 0.15      # diffusion to poly bus (poly.4 is 0.075; the gate licon keeps 0.25 from p diffusion)
BUS_H = 0.37        # poly bus: licon plus 0.1 above and below (licon.8a)
M1_COL = 0.26       # metal1 column: holds a via1 with 0.055 each side
TRACK_W = 0.26      # metal2 track: via1 plus 0.055 each side
TRACK_PITCH = 0.50
CH_GAP = 0.45       # poly bus to the first track centre
SEG_GAP = 0.80      # between segments: the next gate contact and bus spacing
BREAK = 0.30        # diffusion break inside a segment (diff/tap.3 is 0.27)
GATE_X = 0.45       # gate licon left of its segment's diffusion
TRUNK_W = 0.40      # metal3 trunk
SUPPLY_W = 1.00     # metal3 supply trunk
TRUNK_GAP = 0.40

GRID = 0.005

# Finger counts that follow the schematics (LVS holds the two together):
# half-unit fingers of the ring_stage tail and of the injected stage's tail.
TAIL, TAIL_INJ = 6, 4


def snap(v):
    return float(np.round(np.asarray(v) / GRID) * GRID)


class Drawing:
    """A gdstk cell with rectangle, label and reference helpers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        lay, dt = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """An array of square cuts centred in the box, as many as fit at the pitch."""
        nx = max(1, int((x1 - x0 - size) // pitch) + 1)
        ny = max(1, int((y1 - y0 - size) // pitch) + 1)
        sx = x0 + (x1 - x0 - size - (nx - 1) * pitch) / 2
        sy = y0 + (y1 - y0 - size - (ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def via1(self, x, y):
        """via1 centred at (x, y) with metal1 and metal2 pads (via.5a, met2.5)."""
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(M2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        """via2 centred at (x, y) with metal2 and metal3 pads (via2.4a, met3.4)."""
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(M2, x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        self.box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        """via3 centred at (x, y) with metal3 and metal4 pads (via3.4, via3.5, met4.3)."""
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(M4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ---------------------------------------------------------------------------
# Segments and rows
# ---------------------------------------------------------------------------
def chain(devices):
    """Source/drain column nets for devices that share one gate.

    devices: (net_a, net_b, fingers). Each finger lies between two columns,
    and neighbouring fingers share a column. A device whose end net is the
    next one's start shares that column with it; otherwise the diffusion
    breaks (None)."""
    cols = []
    for a, b, n in devices:
        if cols and cols[-1] == b:
            a, b = b, a
        if cols and cols[-1] != a:
            cols.append(None)
        if not cols or cols[-1] is None:
            cols.append(a)
        for k in range(n):
            cols.append(b if k % 2 == 0 else a)
    return cols


def mirror_rows(units, source, gate, w, l, lvt, nrows):
    """Column lists of a mirror array split into nrows rows.

    units: {drain net: fingers}. Pairs of fingers share a drain column between
    two source columns, and each device's pairs are spread evenly along the
    whole array, so every output sees the gradients that its diode sees and
    every row holds its share of each device. A device with an odd count puts
    its last finger at a row end, next to the dummy poly."""
    slots, singles = [], []
    for net, n in units.items():
        pairs = n // 2
        slots += [((k + 0.5) / pairs, net) for k in range(pairs)]
        if n % 2:
            singles.append(net)
    slots.sort()
    nets = [net for _, net in slots]
    rows = []
    for k in range(nrows):
        part = nets[round(k * len(nets) / nrows):round((k + 1) * len(nets) / nrows)]
        cols = [source]
        for net in part:
            cols += [net, source]
        rows.append(cols)
    order = sorted(range(nrows), key=lambda k: abs(k - (nrows - 1) / 2))
    for i, net in enumerate(singles):
        k = order[(i // 2) % nrows]
        if i // 2 >= nrows:
            raise ValueError("more odd devices than row ends")
        rows[k] = rows[k] + [net] if i % 2 else [net] + rows[k]
    return [Segment(gate, cols, w, l, lvt, dummies=True) for cols in rows]


def by_gate(devices, w, l, lvt=False):
    """One segment for each gate net: devices (gate, net_a, net_b, fingers)."""
    gates = {}
    for g, a, b, n in devices:
        gates.setdefault(g, []).append((a, b, n))
    return [Segment(g, chain(devs), w, l, lvt) for g, devs in gates.items()]


def pack(segments, kind, max_len):
    """Rows of segments, each row no longer than max_len where it can be."""
    rows, cur = [], []
    for seg in segments:
        if cur and Row(kind, cur + [seg]).length > max_len:
            rows.append(Row(kind, cur))
            cur = []
        cur.append(seg)
    if cur:
        rows.append(Row(kind, cur))
    return rows


class Segment:
    """Fingers of one gate net, one width and one length."""

    def __init__(self, gate, cols, w, l, lvt=False, dummies=False):
        self.gate, self.cols, self.w, self.l = gate, cols, w, l
        self.lvt, self.dummies = lvt, dummies

    def width(self):
        pieces = [c for c in self.cols if c is not None]
        fingers = sum(1 for a, b in zip(self.cols, self.cols[1:]) if a is not None and b is not None)
        breaks = self.cols.count(None)
        dummy = 2 * (self.l + 0.075 + 0.21) if self.dummies else 0
        return GATE_X + 0.1 + dummy + len(pieces) * COL + fingers * self.l + breaks * BREAK


class Row:
    """One device row: tap at local y = 0, fingers above it, channel beyond.

    kind is 'n' or 'p'; flip mirrors the row below its tap. Tracks follow
    the nets in the order the segments name them, after those in first."""

    def __init__(self, kind, segments, pitch=TRACK_PITCH, first=()):
        self.kind, self.segments, self.pitch = kind, segments, pitch
        self.body = "vss" if kind == "n" else "vdd"
        self.wmax = max(s.w for s in segments)
        self.yd = TAP_H / 2 + TAP_GAP
        self.yb = self.yd + self.wmax + BUS_GAP
        nets = list(first)
        for s in segments:
            for n in [s.gate] + s.cols:
                if n is not None and n != self.body and n not in nets:
                    nets.append(n)
            if s.gate == self.body and self.body not in nets:
                nets.append(self.body)
        self.tracks = nets
        self.yc0 = self.yb + BUS_H + CH_GAP
        self.height = (self.yc0 + pitch * (len(nets) - 0.5)) if nets else self.yb + BUS_H + 0.3
        self.length = sum(s.width() for s in segments) + SEG_GAP * (len(segments) - 1)

    def track_y(self, net):
        return self.yc0 + self.pitch * self.tracks.index(net)


class Cell(Drawing):
    """A cell of row pairs stacked upwards, with trunks to their right."""

    def __init__(self, name):
        super().__init__(name)
        self.ends = {}      # net: list of (x, y) track ends to reach a trunk
        self.rails = []     # (net, y, x_end): tap rails to reach a supply trunk
        self.right = 0.0
        self.top = 0.0
        self.wells = []
        self.reach = {}     # net: more heights its trunk must span

    # -- one row ----------------------------------------------------------
    def row(self, r, x0, ytap, flip):
        s = -1 if flip else 1
        Y = lambda y: ytap + s * y
        box = lambda layer, xa, ya, xb, yb: self.box(layer, xa, Y(ya), xb, Y(yb))
        yd, yb = r.yd, r.yb
        x = x0
        for seg in r.segments:
            w = seg.w
            # gate contact left of the diffusion
            gx = x + 0.1
            x = gx + GATE_X
            poly_x0 = gx - 0.1
            if seg.dummies:
                x += seg.l + 0.075 + 0.21
                box(POLY, x - 0.075 - seg.l, yd - ENDCAP, x - 0.075, yb)
            diff_x0 = x
            fingers = []
            col_x = []
            for k, net in enumerate(seg.cols):
                if net is None:
                    box(DIFF, diff_x0, yd, x, yd + w)
                    x += BREAK
                    diff_x0 = x
                    continue
                col_x.append((x, net))
                x += COL
                if k + 1 < len(seg.cols) and seg.cols[k + 1] is not None:
                    fingers.append(x)
                    x += seg.l
            box(DIFF, diff_x0, yd, x, yd + w)
            x_end = x
            if seg.dummies:
                box(POLY, x + 0.075, yd - ENDCAP, x + 0.075 + seg.l, yb)
                x_end = x + 0.075 + seg.l
            seg_end = x_end
            for fx in fingers:
                box(POLY, fx, yd - ENDCAP, fx + seg.l, yb)
            box(POLY, poly_x0, yb, max(x_end, poly_x0 + 0.5), yb + BUS_H)
            if seg.lvt:
                box(LVTN, (fingers[0] if fingers else diff_x0) - 0.18 - 0.29, yd - 0.18,
                    (fingers[-1] + seg.l if fingers else x) + 0.18 + 0.29, yd + w + 0.18)
            # gate contact
            box(LICON, gx, yb + 0.1, gx + CUT, yb + 0.1 + CUT)
            box(NPC, gx - 0.1, yb, gx + CUT + 0.1, yb + BUS_H)
            box(LI, gx, yb + 0.0, gx + CUT, yb + BUS_H)
            box(MCON, gx, yb + 0.1, gx + CUT, yb + 0.1 + CUT)
            self.pin(r, x0, box, gx + CUT / 2, yb, seg.gate, Y, s)
            # source and drain columns
            nlicon = max(1, int((w - 0.12 - CUT) // 0.34) + 1)
            ly0 = yd + (w - CUT - (nlicon - 1) * 0.34) / 2
            for cx, net in col_x:
                for i in range(nlicon):
                    box(LICON, cx + 0.06, ly0 + i * 0.34, cx + 0.06 + CUT, ly0 + i * 0.34 + CUT)
                li0, li1 = ly0 - 0.1, ly0 + (nlicon - 1) * 0.34 + CUT + 0.1
                box(LI, cx + 0.06, li0, cx + 0.06 + CUT, li1)
                nm = max(1, int((li1 - li0 - CUT) // 0.36) + 1)
                my0 = li0 + (li1 - li0 - CUT - (nm - 1) * 0.36) / 2
                for i in range(nm):
                    box(MCON, cx + 0.06, my0 + i * 0.36, cx + 0.06 + CUT, my0 + i * 0.36 + CUT)
                xc = cx + COL / 2
                if net == r.body:
                    box(M1, xc - M1_COL / 2, 0, xc + M1_COL / 2, li1 + 0.06)
                else:
                    self.pin(r, x0, box, xc, li0 - 0.06, net, Y, s)
            x = seg_end + SEG_GAP
        x_last = x - SEG_GAP
        # implants, well and tap
        imp, tapimp = (NSDM, PSDM) if r.kind == "n" else (PSDM, NSDM)
        mid = TAP_H / 2 + TAP_GAP / 2
        box(imp, x0 - 0.2, mid, x_last + 0.2, yb + BUS_H)
        if r.kind == "p":
            self.wells.append((x0 - 0.4, Y(-mid - 0.2), x_last + 0.4, Y(r.height)))
        self.right = max(self.right, x_last)
        return x0, x_last

    def tap(self, kind, x0, x1, ytap):
        """The tap strip that a pair of rows shares, with its implant and its
        metal1 rail, which reaches the supply trunk."""
        tapimp = PSDM if kind == "n" else NSDM
        mid = TAP_H / 2 + TAP_GAP / 2
        self.box(tapimp, x0 - 0.2, ytap - mid, x1 + 0.2, ytap + mid)
        self.box(TAP, x0, ytap - TAP_H / 2, x1, ytap + TAP_H / 2)
        nt = int((x1 - x0 - 0.24 - CUT) // 0.34) + 1
        for i in range(nt):
            cx = x0 + 0.12 + i * 0.34
            self.box(LICON, cx, ytap - CUT / 2, cx + CUT, ytap + CUT / 2)
        li_end = x0 + 0.12 + (nt - 1) * 0.34 + CUT
        self.box(LI, x0 + 0.04, ytap - CUT / 2, li_end + 0.08, ytap + CUT / 2)
        nm = int((li_end - x0 - 0.12 - CUT) // 0.36) + 1
        for i in range(nm):
            cx = x0 + 0.12 + i * 0.36
            self.box(MCON, cx, ytap - CUT / 2, cx + CUT, ytap + CUT / 2)
        self.box(M1, x0, ytap - TAP_H / 2, x1, ytap + TAP_H / 2)
        self.rails.append(("vss" if kind == "n" else "vdd", ytap, x1))

    def pin(self, r, x0, box, xc, y_from, net, Y, s):
        """A metal1 column from a contact to its net's track, with via1."""
        yt = r.track_y(net)
        box(M1, xc - M1_COL / 2, y_from, xc + M1_COL / 2, yt + 0.16)
        self.box(VIA1, xc - 0.075, Y(yt) - 0.075, xc + 0.075, Y(yt) + 0.075)
        self.box(M2, xc - 0.16, Y(yt) - 0.13, xc + 0.16, Y(yt) + 0.13)
        self.ends.setdefault((net, round(Y(yt), 4)), []).append(xc)

    # -- pairs ------------------------------------------------------------
    def pair(self, lower, upper, x0=0.0, right=None):
        """Two rows sharing a tap: lower is mirrored below it, upper above.
        With right, each row ends near x = right instead of starting at x0."""
        kinds = {r.kind for r in (lower, upper) if r}
        assert len(kinds) == 1, "a pair shares one tap"
        below = lower.height if lower else TAP_H / 2 + 0.5
        ytap = self.top + below
        spans = []
        if lower:
            spans.append(self.row(lower, x0 if right is None else right - lower.length, ytap, True))
        if upper:
            spans.append(self.row(upper, x0 if right is None else right - upper.length, ytap, False))
        self.tap(kinds.pop(), min(a for a, _ in spans), max(b for _, b in spans), ytap)
        self.top = ytap + (upper.height if upper else TAP_H / 2 + 0.5)
        return ytap

    def stack(self, rows, x0=0.0):
        """Rows placed two by two on shared taps, from the bottom up."""
        for k in range(0, len(rows), 2):
            lower = rows[k]
            upper = rows[k + 1] if k + 1 < len(rows) else None
            self.pair(lower, upper, x0)

    def space(self, dy):
        self.top += dy

    # -- trunks -----------------------------------------------------------
    def trunks(self, order, wide=("vdd", "vss"), x_from=None, keep=(), pack=True, gap=TRUNK_GAP, apart=()):
        """Vertical metal3 trunks right of the rows; every track and tap rail
        reaches its own. Nets whose spans in y do not meet share a column
        (left-edge packing, unless pack is false); those in keep run up to
        the cell's top edge, and those in apart keep 1 um more from their
        neighbours. Returns {net: x centre}."""
        spans = {n: [] for n in order}
        for (net, y), _ in self.ends.items():
            if net not in spans:
                raise ValueError(f"no trunk for {net}")
            spans[net].append(y)
        for net, y, _ in self.rails:
            spans[net].append(y)
        for net, ys in self.reach.items():
            spans[net] += ys
        for net in order:
            if not spans[net]:
                spans[net] += [0.0, self.top]   # a strap through the cell
            elif net in keep:
                spans[net] += [self.top]        # up to the cell's top edge
        x = (x_from if x_from is not None else self.right) + 1.0
        xs, columns = {}, []   # columns: [x centre, width, y top of last occupant]
        for net in sorted(order, key=lambda n: (n in wide, min(spans[n]) if pack else 0)):
            w = SUPPLY_W if net in wide else TRUNK_W
            lo, hi = min(spans[net]) - 0.3, max(spans[net]) + 0.3
            for col in columns:
                if pack and col[1] == w and col[2] + 1.0 < lo and net not in wide:
                    xs[net] = col[0]
                    col[2] = hi
                    break
            else:
                x += 1.0 if net in apart else 0.0
                xs[net] = x + w / 2
                columns.append([xs[net], w, hi])
                x += w + gap + (1.0 if net in apart else 0.0)
            self.box(M3, xs[net] - w / 2, lo, xs[net] + w / 2, hi)
        for (net, y), xlist in self.ends.items():
            self.box(M2, min(xlist) - 0.16, y - TRACK_W / 2, xs[net], y + TRACK_W / 2)
            self.via2(xs[net], y)
        for net, y, x_end in self.rails:
            self.box(M1, x_end - 0.1, y - TAP_H / 2, xs[net] - 0.2, y + TAP_H / 2)
            self.via1(xs[net] - 0.35, y)
            self.box(M2, xs[net] - 0.51, y - 0.15, xs[net] + 0.2, y + 0.15)
            self.via2(xs[net], y)
        self.xs, self.ys = xs, spans
        self.width = x
        return xs

    def wells_draw(self):
        """One n-well box over each run of p rows that touch (nwell.2a)."""
        boxes = sorted(self.wells, key=lambda b: min(b[1], b[3]))
        runs = []
        for x0, y0, x1, y1 in boxes:
            y0, y1 = min(y0, y1), max(y0, y1)
            if runs and y0 <= runs[-1][3] + 1.3:
                r = runs[-1]
                runs[-1] = [min(r[0], x0), r[1], max(r[2], x1), max(r[3], y1)]
            else:
                runs.append([x0, y0, x1, y1])
        for x0, y0, x1, y1 in runs:
            self.box(NWELL, x0, y0, x1, y1)

    def port(self, net, layer=M3):
        x = self.xs[net]
        y = max(self.ys[net]) if self.ys[net] else 0
        self.label(layer, net, x, y)


# ---------------------------------------------------------------------------
# pulse_gen
# ---------------------------------------------------------------------------
# Each tail trunk (injp, injn, injx) stands between two quiet ones. The copy
# bias ibias also sets every replica tail, so its trunk is drawn at supply
# width between vdd and vss, away from the step drains and switch nodes.
HALF_NETS = ["s1", "sx", "a", "na", "b", "bb", "wide", "injp", "wideb", "injn", "s2", "injx",
             "vdd", "ibias", "vss"]
HALF_WIDE = ("vdd", "ibias", "vss")


def draw_pulse_half(inverter, x_from=None, top=None):
    """The a side of pulse_gen: a narrow and a wide step unit, the first-level
    switch on a, the two second-level switches from its drain na, half of
    the wide mode switch, and a narrow-mode unit on its own switch to injx.
    The ab side is this cell mirrored, with ab, nb and the roles of b and bb
    exchanged, which is the symmetry of the steering. injx is injp on the a
    side and injn on the ab side, which is the symmetry of the narrow-mode
    units. The wideb inverter stands on the a side only, above the rows that
    the two sides share."""
    c = Cell("pulse_half" + ("_inv" if inverter else ""))
    # ibias on the outer track, beside s2, which is still in narrow mode
    src = Row("n", [Segment("ibias", ["s1", "vss", "s2", None, "vss", "sx"], 2, 2)],
              1.0, first=["s1", "sx", "s2", "ibias"])
    lvl1 = Row("n", [Segment("a", chain([("s1", "na", 1)]), 4, 0.15),
                     Segment("wide", chain([("s1", "s2", 1)]), 1, 0.15),
                     Segment("wideb", chain([("sx", "injx", 1)]), 2, 0.15)])
    c.pair(src, lvl1)
    # the two tails on the outer tracks, which no other column crosses
    lvl2 = Row("n", [Segment("bb", chain([("injp", "na", 1)]), 2, 0.15),
                     Segment("b", chain([("na", "injn", 1)]), 2, 0.15)],
               1.0, first=["bb", "na", "b", "injp", "injn"])
    if inverter:
        c.pair(lvl2, Row("n", [Segment("wide", chain([("wideb", "vss", 1)]), 0.42, 0.15)]))
        c.pair(None, Row("p", [Segment("wide", chain([("wideb", "vdd", 1)]), 0.84, 0.15)]))
    else:
        c.pair(lvl2, None)
    if top is not None:
        c.top = top
    # na and sx stay inside the half, so their trunks stop at their last track
    keep = [net for net in HALF_NETS if net not in ("na", "sx")]
    c.trunks(HALF_NETS, wide=HALF_WIDE, keep=keep, x_from=x_from, pack=False, apart=("injp", "injn", "injx"))
    c.wells_draw()
    return c


def draw_pulse_gen():
    """Two mirrored halves with their trunks facing each other.

    Each net shared by the halves joins them on a metal4 strap that is
    symmetric about the middle, so na and nb, and the paths to injp and
    injn, carry the same wiring, and the ring runs at one frequency whichever
    tail the step takes (the ring_shift rows). The two injx trunks rise to
    the same height, past the injp and injn straps, and each takes its own."""
    right = draw_pulse_half(True).right
    ha = draw_pulse_half(True, right)
    hb = draw_pulse_half(False, right, ha.top)
    gap = 1.0
    xm = 2 * ha.width + gap            # the mirror origin
    c = Cell("pulse_gen")
    c.cell.add(gdstk.Reference(ha.cell, (0, 0)))
    c.cell.add(gdstk.Reference(hb.cell, (xm, 0), rotation=np.pi, x_reflection=True))
    left = {n: ha.xs[n] for n in HALF_NETS}
    right = {n: xm - hb.xs[n] for n in HALF_NETS}

    # nets of the mirrored half: a -> ab, na -> nb, b <-> bb, injx -> injn
    swap = {"b": "bb", "bb": "b"}
    # the two tails lowest, kept apart by vss, then b and bb side by side, 2 um a strap
    straps = ["injp", "vss", "injn", "b", "bb", "s1", "s2", "wide", "wideb", "ibias", "vdd"]
    ys = {}
    y = ha.top + 1.0
    for net in straps:
        xa, xb = left[net], right[swap.get(net, net)]
        for x, src in ((xa, net), (xb, swap.get(net, net))):
            w = SUPPLY_W if src in HALF_WIDE else TRUNK_W
            c.box(M3, x - w / 2, ha.top, x + w / 2, y + 0.3)
            c.via3(x, y)
        if net in ("injp", "injn"):
            # both tail straps as long as the longer, so they cross the same trunks
            xa, xb = min(left["injp"], left["injn"]), max(right["injp"], right["injn"])
        c.box(M4, min(xa, xb) - 0.2, y - 0.25, max(xa, xb) + 0.2, y + 0.25)
        c.label(M4, net, xm / 2, y)
        ys[net] = y
        y += 2.0
    y_injx = max(ys["injp"], ys["injn"])
    for x, net in ((left["injx"], "injp"), (right["injx"], "injn")):
        c.box(M3, x - TRUNK_W / 2, ha.top, x + TRUNK_W / 2, y_injx + 0.3)
        c.via3(x, ys[net])
    c.label(M3, "a", left["a"], ha.top - 1.0)
    c.label(M3, "ab", right["a"], ha.top - 1.0)
    c.top = y - 1.5
    return c


def mim(c, x, y, size, top, x_top, x_bottom):
    """A cap_mim_m3_1 of size x size um at (x, y): its top plate (capm) goes
    up through via3 to a metal4 strap onto the trunk of net top at x_top; the
    metal3 bottom plate reaches the trunk at x_bottom through a tab, via3 and
    a metal4 strap 3 um below the other."""
    c.box(CAPM, x, y, x + size, y + size)
    c.box(M3, x - 0.14, y - 0.14, x + size + 3.0, y + size + 0.14)   # capm.3; tab on the right
    c.cuts(VIA3, x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2, 0.2, 0.8)
    c.box(M4, x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)
    # top plate: a strap from the middle of the plate to the trunk
    yt = y + size / 2
    c.box(M4, x + size - 0.1, yt - 0.3, x_top, yt + 0.3)
    c.via3(x_top, yt)
    # bottom plate: via3 in the tab, 1.5 um from the top plate (capm.5)
    tab, y_strap = x + size + 2.0, y + 2.0
    c.cuts(VIA3, tab - 0.5, y_strap - 0.5, tab + 0.5, y_strap + 0.5, 0.2, 0.4)
    c.box(M4, tab - 0.6, y_strap - 0.6, x_bottom, y_strap + 0.6)
    c.via3(x_bottom, y_strap)


# ---------------------------------------------------------------------------
# ring_dac
# ---------------------------------------------------------------------------
def drivers(rail, source24, source):
    """The switch drivers of one polarity, (gate, net_a, net_b, fingers).

    Bits 2 and 4 drive n cascode switches: an inverter to rail gives codeb,
    and the on and off levels are pulled to source24. The other bits and the
    trims drive p switches: an inverter gives inv, and the on and off levels
    are pulled to source (ring_dac's switch drive section)."""
    devices = []
    for bit in "24":
        devices += [(f"code{bit}", rail, f"codeb{bit}", 1), (f"codeb{bit}", source24, f"on{bit}", 1),
                    (f"code{bit}", source24, f"off{bit}", 1)]
    for bit, inv in [("0", "inv0"), ("1", "inv1"), ("3", "inv3"), ("t0", "invt0"), ("t1", "invt1")]:
        code = f"code{bit}" if bit[0] != "t" else f"trim{bit[1]}"
        devices += [(code, rail, inv, 1), (code, source, f"on{bit}", 1), (inv, source, f"off{bit}", 1)]
    return devices


def draw_ring_dac():
    """The DAC: four mirror arrays, the switch and cascode rows, and the two
    hold capacitors over the l=16 array.

    Each mirror array spreads its outputs' finger pairs evenly along the rows
    of the array, so an output and its diode see the same gradients in x and
    y; dummy poly closes every array row. The n arrays stand at the bottom and
    the p arrays at the top, with the switch rows between them, so the code
    lines and cascode biases stay short."""
    c = Cell("ring_dac")
    row_len = 150.0
    n = "n"
    # n arrays, l=16 units on the reference and on the bit 2 diode
    a = mirror_rows({"iref": 80, "n4b": 45, "n4s": 12, "vcp": 4, "vfp": 4}, "vss", "iref", 1, 16, False, 16)
    b = mirror_rows({"nb": 41, "n2b": 50, "n2s": 3}, "vss", "nb", 1, 16, False, 12)
    b.append(Segment("vcn", ["vcn", "vss"], 1, 16, dummies=True))
    c.stack([Row(n, [s]) for s in a + b])
    # n switch and cascode rows
    casc = by_gate([("vcn", "n4b", "pa", 3), ("vcn", "n2b", "vbp", 12), ("on4", "n4s", "pa", 1),
                    ("off4", "n4s", "vdd", 1), ("on2", "n2s", "vbp", 1), ("off2", "n2s", "vdd", 1)], 2, 0.15)
    drv = drivers("vss", "vss", "vcp")
    diodes = by_gate([("iout", "vss", "iout", 2), ("ictl_copy", "vss", "ictl_copy", 2)], 4, 2)
    nrows = pack(casc, n, row_len) + pack(by_gate(drv, 0.5, 0.15), n, row_len) + pack(diodes, n, row_len)
    c.stack(nrows)
    c.space(2.0)
    # p switch rows and cascodes
    drvp = drivers("vdd", "vcn", "vdd")
    cascp = [("vcp", "p3b", "nb", 6), ("vcp", "iout", "rb", 16), ("vcp", "ictl_copy", "cb", 16),
             ("vcp", "iout", "rf", 1), ("vcp", "ictl_copy", "cf", 1),
             ("on3", "p3s", "nb", 1), ("off3", "p3s", "vss", 1)]
    for sw, r, cc in [("t0", "rt0", "ct0"), ("t1", "rt1", "ct1"), ("0", "rc0", "cc0"), ("1", "rc1", "cc1")]:
        cascp += [(f"on{sw}", r, "iout", 1), (f"on{sw}", cc, "ictl_copy", 1),
                  (f"off{sw}", r, "vss", 1), (f"off{sw}", cc, "vss", 1)]
    prows = pack(by_gate(drvp, 1, 0.15), "p", row_len) + pack(by_gate(cascp, 2, 0.35, True), "p", row_len)
    # p arrays: l=8 stage mirror and biases, l=4 output arrays
    pc = mirror_rows({"pa": 76, "p3b": 64, "p3s": 8}, "vdd", "pa", 1, 8, True, 10)
    pc += [Segment("vcp", chain([("vdd", "vcp", 2), ("vdd", "vcn", 2)]), 1, 8, True, dummies=True)]
    pc += mirror_rows({"vfp": 8, "rf": 16, "cf": 16}, "vdd", "vfp", 1, 8, True, 2)
    pd = mirror_rows({"vbp": 272, "rb": 270, "rt0": 1, "rt1": 2, "rc0": 4, "rc1": 8,
                      "cb": 270, "ct0": 1, "ct1": 2, "cc0": 4, "cc1": 8}, "vdd", "vbp", 0.5, 4, True, 20)
    c.stack(prows + [Row("p", [s]) for s in pc + pd])
    order = ["iref", "code0", "code1", "code2", "code3", "code4", "trim0", "trim1",
             "codeb2", "codeb4", "inv0", "inv1", "inv3", "invt0", "invt1",
             "on0", "on1", "on2", "on3", "on4", "ont0", "ont1",
             "off0", "off1", "off2", "off3", "off4", "offt0", "offt1",
             "n4b", "n4s", "n2b", "n2s", "nb", "pa", "p3b", "p3s", "vbp", "vcp", "vcn", "vfp",
             "rb", "rt0", "rt1", "rc0", "rc1", "rf", "cb", "ct0", "ct1", "cc0", "cc1", "cf",
             "iout", "ictl_copy", "vss", "vdd"]
    # hold capacitors over the l=16 array, which uses no metal3 or metal4
    caps = [(10.0, 10.0 + 15.0 * k, net) for k, net in enumerate(["iout", "ictl_copy"])]
    for x, y, net in caps:
        c.reach.setdefault(net, []).append(y + 5.0)
        c.reach.setdefault("vss", []).append(y + 2.0)
    c.trunks(order)
    for x, y, net in caps:
        mim(c, x, y, 10.0, net, c.xs[net], c.xs["vss"])
    for net in ["iref", "code0", "code1", "code2", "code3", "code4", "trim0", "trim1",
                "iout", "ictl_copy", "vdd", "vss"]:
        c.port(net)
    c.wells_draw()
    return c


# ---------------------------------------------------------------------------
# ring
# ---------------------------------------------------------------------------
# Trunk columns of a stage, left to right: each phase trunk has a quiet one
# (the start-up gates, ictl, vbl) or a neighbouring phase of the same hop
# beside it.
STAGE_NETS = ["tail", "gb", "inp", "ga", "outp", "ictl", "outn", "vbl", "inn", "vdd", "vss"]
STAGE_PITCH = 1.0   # metal2 tracks of a stage: 0.74 um apart, against the 0.24 of the DAC
STAGE_GAP = 1.0     # metal3 trunks of a stage: 1 um apart


def draw_stage(injected, x_from=None):
    """One delay cell: the start-up devices and the triode loads on one tap,
    the input pair and the tail on another.

    The phase nets are the ring's load, so the rows end flush at the trunks
    and the tracks and trunks of a stage are spaced wider than the DAC's.
    Both kinds have the same outline: the injected one has dummies in place
    of the tail fingers that pulse_gen's step stands for, so all four stages
    load their phases alike."""
    c = Cell("ilo_stage" + ("_inj" if injected else ""))
    if injected:
        spare = TAIL - TAIL_INJ
        tail = [Segment("ictl", chain([("vss", "tail", TAIL_INJ)]), 2, 2, dummies=True),
                Segment("vss", ["vss"] * (spare + 1), 2, 2)]
    else:
        tail = [Segment("ictl", chain([("vss", "tail", TAIL)]), 2, 2, dummies=True)]
    pair = [Segment("inp", chain([("tail", "outn", 2)]), 4, 0.15, True),
            Segment("inn", chain([("tail", "outp", 2)]), 4, 0.15, True)]
    loads = [Segment("vbl", chain([("outn", "vdd", 1), ("vdd", "outp", 1)]), 3.5, 0.35, True)]
    start = [Segment("ga", chain([("vdd", "outp", 1)]), 1, 0.15),
             Segment("gb", chain([("vdd", "outn", 1)]), 1, 0.15)]
    # each phase track beside quiet ones or a phase nearly in step with it
    rows = [Row(kind, segs, STAGE_PITCH, first) for kind, segs, first in
            [("p", start, ["outp", "ga", "gb", "outn"]), ("p", loads, ["outn", "vbl", "outp"]),
             ("n", pair, ["outp", "inp", "tail", "inn", "outn"]), ("n", tail, [])]]
    right = max(r.length for r in rows)

    # from the outer edge inwards: start-up, loads, input pair, tail; the
    # tail and the input gates face the middle band, so the injected tails
    # and the gate trunks stay short
    c.pair(rows[0], rows[1], right=right)
    c.space(1.0)
    c.pair(rows[2], rows[3], right=right)
    c.trunks(STAGE_NETS, keep=STAGE_NETS, x_from=x_from, pack=False, gap=STAGE_GAP)
    c.wells_draw()
    return c


def draw_ring():
    """Four stages on the corners of a square, their trunks facing the middle.

    Stage 2 is stage 0 turned by 180 degrees about the centre, and stage 3
    is stage 1 turned, wiring included, so the two injected stages (1 and 3)
    see the same loads and the ring runs at one frequency whichever tail the
    step takes. Phase hops: 0 to 1 and 2 to 3 by metal4 straps across the
    middle, 1 to 2 and 3 to 0 by metal3 trunks into the middle band and a
    metal2 jog there. The wrap 3 to 0 is crossed, so its jogs differ in
    length from those of 1 to 2; each jog is drawn to the length of the
    longest. Stage k drives p_k and p_k+4; its tail is injn for stage 1 and
    injp for stage 3, which reach the right edge, where pulse_gen abuts, on
    metal4 lines of the same length in the middle band, kept 1.5 um or more
    from the supply and bias lines (ictl, vbl)."""
    right = max(draw_stage(inj).right for inj in (False, True))
    cells = {inj: draw_stage(inj, right) for inj in (False, True)}
    ws = max(c.width for c in cells.values())
    hs = max(c.top for c in cells.values())
    gap, hm = 1.0, 14.0
    c = Cell("ring")
    xr, yt = 2 * ws + gap, 2 * hs + hm
    ymid = hs + hm / 2
    # (injected, origin, turned about x, turned about y, nets)
    place = [(False, (0.0, 0.0), False, False,
              dict(inp="p7", inn="p3", outp="p0", outn="p4", ga="rstb")),
             (True, (xr, 0.0), True, False,
              dict(inp="p0", inn="p4", outp="p1", outn="p5", tail="injn")),
             (False, (xr, yt), True, True,
              dict(inp="p1", inn="p5", outp="p2", outn="p6")),
             (True, (0.0, yt), False, True,
              dict(inp="p2", inn="p6", outp="p3", outn="p7", tail="injp"))]
    lines = {"vss": (ymid - 5.1, 1.6), "injn": (ymid - 2.5, 0.5), "ictl": (ymid - 0.4, 0.4),
             "vbl": (ymid + 0.4, 0.4), "injp": (ymid + 2.5, 0.5), "vdd": (ymid + 5.1, 1.6)}
    for net, (y, w) in lines.items():
        if net in ("injn", "injp"):
            continue     # drawn below, from their tail trunks to the right edge
        c.box(M4, 0, y - w / 2, xr, y + w / 2)
        c.label(M4, net, 1.0, y)
    ends = {}   # top-level net: [(x, y at the stage edge, stage)]
    for k, (inj, (x0, y0), mx, my, nets) in enumerate(place):
        st = cells[inj]
        c.cell.add(gdstk.Reference(st.cell, (x0, y0), rotation=np.pi if mx else 0.0, x_reflection=mx != my))
        for net in STAGE_NETS:
            top = nets.get(net, {"ictl": "ictl", "vbl": "vbl", "vdd": "vdd", "vss": "vss",
                                 "gb": "vdd", "ga": "vdd"}.get(net))
            if top is None:
                continue
            xt = x0 - st.xs[net] if mx else x0 + st.xs[net]
            end = max(st.ys[net]) + 0.3
            yin = yt - end if my else end
            ends.setdefault(top, []).append((xt, yin, k))
            w = SUPPLY_W if net in ("vdd", "vss") else TRUNK_W
            if top in lines:
                y, lw = lines[top]
                c.box(M3, xt - w / 2, min(yin, y - lw / 2), xt + w / 2, max(yin, y + lw / 2))
                if lw > 1:
                    c.cuts(VIA3, xt - w / 2 + 0.1, y - lw / 2 + 0.15, xt + w / 2 - 0.1, y + lw / 2 - 0.15, 0.2, 0.4)
                else:
                    c.via3(xt, y)
    # the injected tails to the right edge, where pulse_gen abuts; the line
    # from the nearer tail (injn) is drawn on past its trunk to the length of
    # the other
    starts = {net: ends[net][0][0] for net in ("injn", "injp")}
    length = xr - min(starts.values())
    for net, x in starts.items():
        y, w = lines[net]
        c.box(M4, xr - length, y - w / 2, xr, y + w / 2)
        c.label(M4, net, xr - 1.0, y)
    # horizontal hops across the middle: 0 to 1 low, 2 to 3 its turned copy
    for net, y in [("p0", hs - 7.0), ("p4", hs - 3.0), ("p2", yt - hs + 7.0), ("p6", yt - hs + 3.0)]:
        (xa, _, _), (xb, _, _) = ends[net]
        c.box(M4, min(xa, xb) - 0.2, y - 0.25, max(xa, xb) + 0.2, y + 0.25)
        c.via3(xa, y)
        c.via3(xb, y)
        c.label(M4, net, (xa + xb) / 2, y)
    # vertical hops: trunks into the middle band and a metal2 jog there; the
    # left ones are the right ones turned, at the turned heights
    jogs = {"p1": ymid - 0.9, "p5": ymid + 0.9, "p3": ymid + 0.9, "p7": ymid - 0.9}
    spans = {net: abs(ends[net][0][0] - ends[net][1][0]) for net in jogs}
    longest = max(spans.values())
    for net, y in jogs.items():
        (xa, ya, _), (xb, yb, _) = ends[net]
        for x, yin in ((xa, ya), (xb, yb)):
            c.box(M3, x - TRUNK_W / 2, min(yin, y - 0.2), x + TRUNK_W / 2, max(yin, y + 0.2))
            c.via2(x, y)
        lo, hi = min(xa, xb), max(xa, xb)
        # the jog stretched to the longest, outwards from the middle line
        if hi <= xr / 2:
            lo = hi - longest
        else:
            hi = lo + longest
        c.box(M2, lo - 0.2, y - TRACK_W / 2, hi + 0.2, y + TRACK_W / 2)
        c.label(M3, net, xa, y)
    (xa, ya, _), = ends["rstb"]
    c.label(M3, "rstb", xa, ya - 2.0)
    c.top = yt
    return c


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------
PLOT = [(NWELL, "#d8d8a0"), (DIFF, "#3fa34d"), (TAP, "#8fd694"), (POLY, "#d1495b"),
        (LI, "#7b68ee"), (M1, "#4f86c6"), (M2, "#e89f3c"), (M3, "#8c5e9e"),
        (CAPM, "#555555"), (M4, "#2a9d8f")]


def plot(cells, path, layers=None):
    """A small picture of the drawn cells side by side, one colour a layer."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    fig, axes = plt.subplots(1, len(cells), figsize=(4.2 * len(cells), 4.6),
                             gridspec_kw={"width_ratios": [1] * len(cells)})
    axes = np.atleast_1d(axes)
    for ax, c in zip(axes, cells):
        flat = c.cell.copy(c.cell.name + "_flat").flatten()
        for layer, colour in PLOT:
            if layers and layer not in layers:
                continue
            polys = [p.points for p in flat.polygons if (p.layer, p.datatype) == layer]
            if polys:
                ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=0.55))
        (x0, y0), (x1, y1) = flat.bounding_box()
        ax.set_xlim(x0 - 1, x1 + 1)
        ax.set_ylim(y0 - 1, y1 + 1)
        ax.set_aspect("equal")
        ax.set_title(f"{c.cell.name}: {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=10)
        ax.tick_params(labelsize=7)
    fig.suptitle("Drawn oscillator block, layout/ilo.py", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--png", help="also write a picture of the cells here")
    ap.add_argument("cells", nargs="*", default=["ring", "ring_dac", "pulse_gen"])
    args = ap.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    makers = {"pulse_gen": draw_pulse_gen, "ring_dac": draw_ring_dac, "ring": draw_ring}
    drawn = []
    for name in args.cells:
        c = makers[name]()
        drawn.append(c)
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(c.cell, *c.cell.dependencies(True))
        lib.write_gds(str(out / f"{name}.gds"))
        (x0, y0), (x1, y1) = c.cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


    if args.png:
        plot(drawn, args.png)


if __name__ == "__main__":
    main()
