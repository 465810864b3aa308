#!/usr/bin/env python3
import os
import sys

import gdstk

# FLOORPLAN
# Each row of devices faces a channel: a row below it faces up, a row above it (mirrored) faces down.
# Every terminal rises (or falls) on Metal2 to its net's Metal3 track in that channel, and a net that
# spans channels, or is a port, has a Metal2 spine on the left that joins its tracks and carries its label.
# From the bottom: the strings, F and R interleaved, facing channel 1 with the trim cells beside their
# taps (PMOS in n-well islands, the NMOS steering pairs between them); the NMOS row (mirror, clamped
# stage, inverters, with n-well islands for their PMOS and xp10);
# the core channel; the PMOS row (input pair, switches, load sources) and the tail source facing channel 3.
# The comparator's nets stay in the core channel, and the starved node n3 and the inverter chain stay on
# one side of it.

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402  KLayout's module
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's PCell library SG13_dev

ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, PSD, TGO, M2_LABEL = (31, 0), (14, 0), (44, 0), (10, 25)
OUT = "build/gds/cmp_core.gds"
PITCH = 0.6  # tracks and spines
V = 0.095  # half a via
PORTS = "vdda dvdd vss vfb vref inp inn out pd pdb vbp vbu vbc t0 t1 t2 t3 t0b t1b t2b t3b selr self".split()
# The unit line vbu takes the first spine, beside vdda, and the track next to the shared nets in the trim channel.
# Beside the cascode pin vbc, which goes to vdda in idle, the two cores' 13 fF kicked it by about 1 mV at each wake.
QUIET = "vbu"

lib = gdstk.Library("rovtrack", unit=1e-6, precision=1e-9)
top = lib.new_cell("cmp_core")


def rect(layer, x0, y0, x1, y1, cell=top):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def via(layer, x, y, cell=top):
    rect(layer, x - V, y - V, x + V, y + V, cell)


# DEVICES

class Kit:
    """One PCell of the kit, copied into a gdstk cell, with the rectangles that locate its terminals."""
    made = {}

    def __init__(self, kind, **params):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        pcell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.cell = lib.new_cell(f"{kind}_{len(Kit.made)}")
        self.boxes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 0:  # pins and the like stay out
                continue
            shapes = pcell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    self.cell.add(gdstk.Label(shape.text_string, (shape.text_dpos.x, shape.text_dpos.y), layer=info.layer, texttype=0))
                else:
                    polygon = shape.dpolygon.transformed(shapes.dtrans())
                    self.cell.add(gdstk.Polygon([(p.x, p.y) for p in polygon.each_point_hull()], layer=info.layer, datatype=0))
                    box = polygon.bbox()
                    self.boxes.setdefault((info.layer, 0), []).append((box.left, box.bottom, box.right, box.top))
                shapes.next()
        for boxes in self.boxes.values():
            boxes.sort()

    @classmethod
    def get(cls, kind, **params):
        key = (kind, *sorted(params.items()))
        if key not in cls.made:
            cls.made[key] = cls(kind, **params)
        return cls.made[key]


class Mos:
    """A transistor as a PCell with a poly bar over its gates, contacted on Metal1, and Via1 on every stripe.
    The gate's via lies 0.5 um outside the stripes, by the source (by the drain if it is a diode), so that a
    quiet stripe's stub runs between the gate's and the drain's.

    Terminals are (net, x, y) in the device's own frame, active from y 0 to a finger's width h; the gate bar lies above."""
    GAP = 1.2  # active to active
    cells = {}

    def __init__(self, drain, gate, source, w, l, ng=1, kind="pmosHV"):
        kit = Kit.get(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        stripes, fingers = kit.boxes[M1], kit.boxes[POLY]
        self.width = max(box[2] for box in kit.boxes[ACTIV])
        h = max(box[3] for box in kit.boxes[ACTIV])  # a finger's width
        self.height = h + 0.48
        right = gate == drain and ng % 2  # the last stripe is a drain when ng is odd
        gate_x = self.width - 0.15 + 0.5 if right else 0.15 - 0.5
        sd_y = max(h - 0.15, 0.15)
        key = (kind, w, l, ng, right)
        if key not in Mos.cells:
            cell = Mos.cells[key] = lib.new_cell(f"{kind}_{len(Mos.cells)}_wired")
            cell.add(gdstk.Reference(kit.cell))
            rect(POLY, fingers[0][0], h + 0.18, fingers[-1][2], h + 0.48, cell)  # 0.18 over the active, as the fingers end
            for x0, _, x1, _ in fingers:
                rect(CONT, (x0 + x1) / 2 - 0.08, h + 0.25, (x0 + x1) / 2 + 0.08, h + 0.41, cell)
            rect(M1, min(fingers[0][0], gate_x - 0.145), h + 0.2, max(fingers[-1][2], gate_x + 0.145), h + 0.46, cell)
            via(VIA1, gate_x, h + 0.33, cell)
            for x0, _, x1, _ in stripes:
                rect(M1, (x0 + x1) / 2 - 0.105, sd_y - 0.3, (x0 + x1) / 2 + 0.105, sd_y + 0.145, cell)  # M1.d on narrow fingers
                via(VIA1, (x0 + x1) / 2, sd_y, cell)
        self.cell = Mos.cells[key]
        self.terminals = [(gate, gate_x, h + 0.33)]
        self.terminals += [((source, drain)[n % 2], (x0 + x1) / 2, sd_y) for n, (x0, _, x1, _) in enumerate(stripes)]


def pmos(d, g, s, w, l, ng=1):
    return Mos(d, g, s, w, l, ng, "pmosHV")


def nmos(d, g, s, w, l, ng=1):
    return Mos(d, g, s, w, l, ng, "nmosHV")


class Rppd:
    """A string segment, 1 um by 38.7 um, with Via1 on both heads; the bottom head rises on Metal2 over the body,
    beside the top head's, so that every segment, dummies too, has one wire over it."""
    GAP = 3.0
    cell = None

    def __init__(self, bottom, top):
        if not Rppd.cell:
            Rppd.cell = lib.new_cell("rppd_wired")
            Rppd.cell.add(gdstk.Reference(Kit.get("rppd", w="1u", l="38.7u").cell))
            via(VIA1, 0.26, 38.98, Rppd.cell)
            via(VIA1, 0.74, -0.28, Rppd.cell)
        self.width, self.height = 1.0, 39.13
        self.terminals = [(top, 0.26, 38.98), (bottom, 0.74, -0.28)]


# ROWS, RINGS, CHANNELS AND SPINES

class Row:
    """Groups of devices, each group side by side from its own x. place() puts their active edges on the line y:
    a row that faces up has its gates and vias above its actives, one that faces down is mirrored."""

    def __init__(self, *groups):
        self.devices, self.x = [], []
        for x, devices in groups:
            for device in devices:
                self.devices.append(device)
                self.x.append(x)
                x += device.width + device.GAP
        self.right = max(x + device.width for x, device in zip(self.x, self.devices))
        self.height = max(device.height for device in self.devices)
        self.nets = {net for device in self.devices for net, *_ in device.terminals}
        self.spans = {}
        for x, device in zip(self.x, self.devices):
            for net, u, _ in device.terminals:
                left, right = self.spans.get(net, (x + u, x + u))
                self.spans[net] = (min(left, x + u), max(right, x + u))

    def at(self, device):
        return self.x[self.devices.index(device)]

    def place(self, y, facing):
        self.y, self.bottom, self.top = y, y - self.height * (facing < 0), y + self.height * (facing > 0)
        self.terminals = []
        for x, device in zip(self.x, self.devices):
            top.add(gdstk.Reference(device.cell, (x, y), x_reflection=facing < 0))
            self.terminals += [(net, x + u, y + facing * v) for net, u, v in device.terminals]


def width(devices):
    return sum(device.width + device.GAP for device in devices)


def ring(x0, y0, x1, y1, p_type):
    """A tie ring of Activ 0.4 wide inside the box, contacted every 0.5 um under Metal1. A p ring ties the substrate
    (pSD over it); an n ring lies in an n-well drawn 1 um past it. Returns the box."""
    sides = [(x0, y0, x1, y0 + 0.4, True), (x0, y1 - 0.4, x1, y1, True), (x0, y0, x0 + 0.4, y1, False), (x1 - 0.4, y0, x1, y1, False)]
    for a, b, c, d, flat in sides:
        rect(ACTIV, a, b, c, d)
        rect(M1, a, b, c, d)
        start, end = (a + 0.4, c - 0.4) if flat else (b + 0.4, d - 0.4)
        count = int((end - start - 0.4) / 0.5) + 1
        first = start + (end - start - 0.5 * (count - 1) - 0.16) / 2
        for n in range(count):
            u, v = (first + 0.5 * n, b + 0.12) if flat else (a + 0.12, first + 0.5 * n)
            rect(CONT, u, v, u + 0.16, v + 0.16)
        if p_type:
            rect(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    if not p_type:
        rect(NWELL, x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)
    return x0, y0, x1, y1


def tie(row, net, x, y):
    """A via on a ring's Metal1 at (x, y), wired like a terminal of the row whose channel it faces."""
    via(VIA1, x, y)
    row.terminals.append((net, x, y))


channels = []


class Channel:
    """Metal3 tracks from y0 up for the nets of the row below (facing up) and of the row above (facing down).
    The nets of the row below come first, those of both next, those of the row above last, so that stubs cross
    only where a net is in both rows; the checker in wire() finds any that meet. A net of one row lies the nearer
    that row the narrower it is (a port is wide: it runs to its spine), and a net of both lies the nearer the row
    above the larger its share of terminals there. Nets of both rows carry the signal from row to row, so a free
    track lies between each two of them."""

    def __init__(self, below, above, y0):
        self.below, self.above = below, above
        ups = below.nets if below else set()
        downs = above.nets if above else set()
        shared = sorted(ups & downs, key=lambda net: (self.pull(net), net))
        below_only = sorted(ups - downs, key=lambda net: (self.breadth(net, below), net))
        above_only = sorted(downs - ups, key=lambda net: (self.breadth(net, above), net == QUIET, net))[::-1]
        order = below_only + [None if n % 2 else shared[n // 2] for n in range(2 * len(shared) - 1)] + above_only
        self.tracks = {net: y0 + PITCH * (n + 1) for n, net in enumerate(order) if net}
        self.top = y0 + PITCH * (len(order) + 1)

    @staticmethod
    def breadth(net, row):
        return 1e6 if net in PORTS else row.spans[net][1] - row.spans[net][0]

    def pull(self, net):
        """The share of net's terminals that lie in the row above."""
        def count(row):
            return sum(1 for device in row.devices for name, *_ in device.terminals if name == net) if row else 0
        return count(self.above) / (count(self.above) + count(self.below))

    def wire(self):
        """Metal2 stubs from every terminal of both rows to its track, with a check that no two of them meet.
        A stub that lands closer than a via pitch to another of its net shares that one's via, bridged on Metal2."""
        stubs, vias, self.spans = [], {}, {}
        for net, x, y in (self.below.terminals if self.below else []) + (self.above.terminals if self.above else []):
            t = self.tracks[net]
            stubs.append((net, x, min(y, t) - 0.145, max(y, t) + 0.145))
            rect(M2, x - 0.1, stubs[-1][2], x + 0.1, stubs[-1][3])
            near = [u for u in vias.get(net, []) if abs(u - x) < 0.41]
            if near:
                rect(M2, min(near + [x]) - 0.1, t - 0.145, max(near + [x]) + 0.1, t + 0.145)
            else:
                via(VIA2, x, t)
                vias.setdefault(net, []).append(x)
            left, right = self.spans.get(net, (x, x))
            self.spans[net] = (min(x, left), max(x, right))
        for net, x, y0, y1 in stubs:
            for other, u, v0, v1 in stubs:
                if net < other and abs(x - u) < 0.41 and y0 < v1 + 0.21 and v0 < y1 + 0.21:
                    raise SystemExit(f"stubs of {net} and {other} meet near ({x:.2f}, {max(y0, v0):.2f})")
        channels.append(self)


def spines(x0):
    """A Metal2 spine, left of x0, for each port and each net in more than one channel, joined to each of its
    tracks; then the tracks. Ports are labelled at the top of their spines."""
    seen = {}
    for channel in channels:
        for net, y in channel.tracks.items():
            seen.setdefault(net, []).append(y)
    joined = [net for net in dict.fromkeys([QUIET] + PORTS + sorted(seen)) if net in PORTS or len(seen[net]) > 1]
    x_of = {net: x0 - PITCH * n for n, net in enumerate(joined)}
    for net, x in x_of.items():
        y0, y1 = min(seen[net]), max(max(seen[net]), min(seen[net]) + 1.0)
        rect(M2, x - 0.1, y0 - 0.145, x + 0.1, y1 + 0.145)
        if net in PORTS:
            top.add(gdstk.Label(net, (x, y1), layer=M2_LABEL[0], texttype=M2_LABEL[1]))
    for channel in channels:
        for net, y in channel.tracks.items():
            left, right = channel.spans[net]
            if net in x_of:
                left = x_of[net]
                via(VIA2, left, y)
            rect(M3, left - 0.145, y - 0.1, right + 0.145, y + 0.1)


# THE CIRCUIT

def strings_row(x0):
    """D F1 R1 F2 R2 ... F10 R10 D. Segment k joins node k-1 and node k of its string, node k-1 at the top for odd k,
    so that the string snakes. The dummies have both ends on vss."""
    def nodes(prefix, pin, end):
        return [pin, f"{prefix}10", f"{prefix}20", f"x{prefix}_n30", f"{prefix}40", f"x{prefix}_n50", f"x{prefix}_n60",
                f"x{prefix}_n70", f"{prefix}80", f"x{prefix}_n90", end]
    f, r = nodes("f", "vfb", "inp"), nodes("r", "vref", "inn")
    segments = [Rppd("vss", "vss")]
    for k in range(1, 11):
        for n in (f, r):
            segments.append(Rppd(n[k], n[k - 1]) if k % 2 else Rppd(n[k - 1], n[k]))
    return Row((x0, segments + [Rppd("vss", "vss")]))


def trim_cell(k):
    """Source, cascode, hold and bit switch (PMOS), then the NMOS steering pair to the taps of strings R and F."""
    s, c, d, tap = f"xtrim_s{k}", f"xtrim_c{k}", f"xtrim_d{k}", ("10", "20", "40", "80")[k]
    sources = [pmos(s, "vbu", "vdda", 0.5, 10), pmos(c, "vbc", s, 0.5, 2), pmos(c, f"t{k}", "vdda", 0.3, 0.45),
               pmos(d, f"t{k}b", c, 0.5, 0.45)]
    return sources, [nmos(d, "selr", f"r{tap}", 0.5, 0.45), nmos(d, "self", f"f{tap}", 0.5, 0.45)]


def trim_row(strings):
    """Each cell's PMOS in an n-well island and its steering pair beside its taps, on the substrate between islands
    (cell 0 ends at its taps, the others start there). Islands keep the comparator's NMOS row spacing: devices 1.5 um
    inside the ring, 2.2 um from an NMOS to the ring. Returns the row and the islands' ring x spans."""
    groups, islands, x = [], [], 0.0
    for k, tap in enumerate(("10", "20", "40", "80")):
        middle = sum(strings.spans[f"f{tap}"] + strings.spans[f"r{tap}"]) / 4
        sources, steering = trim_cell(k)
        if k == 0:
            sources = [pmos_dummy(0.5, 0.45)] + sources
            x_n = middle - width(steering) + Mos.GAP
            x_p = x_n - 2.2 - 1.5 - width(sources) + Mos.GAP
            groups += [(x_p, sources), (x_n, steering)]
            x = x_n + width(steering)
        else:
            sources = sources[::-1] + ([pmos_dummy(0.5, 0.45)] if k == 3 else [])
            x_n = max(x, middle - 1.0)
            x_p = x_n + width(steering) - Mos.GAP + 2.2 + 1.5
            groups += [(x_n, steering[::-1]), (x_p, sources)]
            x = x_p + width(sources) - Mos.GAP + 1.5 + 2.2
        islands.append((x_p - 1.5, x_p + width(sources) - Mos.GAP + 1.5))
    return Row(*groups), islands


def pmos_dummy(w, l):
    return pmos("vdda", "vdda", "vdda", w, l)


def nmos_dummy(w, l):
    return nmos("vss", "vss", "vss", w, l)


def main():
    # the trim cells over the strings
    strings = strings_row(22.0)
    trim, islands = trim_row(strings)

    # THE COMPARATOR: its PMOS row above one channel and its NMOS row below, each net's terminals close in x
    na, n1, n2, n3, n4, n5, tail, st, sl, ss, foot = ("xcmp_" + net for net in "na n1 n2 n3 n4 n5 tail st sl ss foot".split())
    # input pair in common centroid A B B A A B B A (A is xp1 on inn, B xp2 on inp), a finger of 8 um each
    pair = [pmos_dummy(8, 0.63)] + [pmos(*((na, "inn", tail) if c == "A" else (n1, "inp", tail)), 8, 0.63) for c in "ABBAABBA"]
    pair += [pmos_dummy(8, 0.63)]
    switches = [pmos(tail, "pd", st, 2, 0.45), pmos(sl, "pd", "vdda", 4, 0.45)]
    loads = [pmos_dummy(1, 4), pmos(n2, "vbp", sl, 25, 4, 25), pmos(ss, "vbp", "vdda", 2, 4, 2), pmos_dummy(1, 4)]
    prow = Row((0.0, pair), (width(pair) + 1.0, switches + loads))
    # NMOS mirror interdigitated A B B A (A is xn1, B xn2, two fingers of 3 um each) between dummies, the clamped
    # stage, the foot switch, the starved and full-swing inverters, and beside them in n-well islands of the NMOS
    # row their PMOS on vdda, and xp10 on dvdd, so that n3 (the starved node), n4 and n5 stay short and on one side
    mirror = [nmos_dummy(3, 5)] + [nmos(na if c == "A" else n1, na, "vss", 3, 5) for c in "ABBA"] + [nmos_dummy(3, 5)]
    stage = [nmos(n2, n1, "vss", 6, 1, 12), nmos(n2, n2, n1, 0.5, 1), nmos(n1, n1, n2, 0.5, 1)]
    chain_n = [nmos(foot, "pdb", "vss", 0.5, 0.45), nmos(n3, n2, foot, 0.5, 1), nmos(n4, n3, "vss", 1, 0.45),
               nmos(n5, n4, "vss", 0.5, 0.45), nmos("out", n5, "vss", 0.5, 0.45)]
    chain_p = [pmos(n3, "pd", ss, 1, 0.45), pmos(n3, "pdb", "vdda", 0.5, 0.45), pmos(n4, n3, "vdda", 0.5, 1),
               pmos(n5, n4, "vdda", 1, 0.45)]
    xp10 = pmos("out", n5, "dvdd", 2, 0.45)
    chain_x = 1.0 + width(mirror) + width(stage) + 1.0  # apart from the clamps, whose last stub is n1
    wells_x = [chain_x + width(chain_n) + 1.0]  # island rings: n-well 1 um past the ring, 1.5 um inside it to devices
    wells_x.append(wells_x[0] + 1.5 + width(chain_p) - Mos.GAP + 1.5 + 3.8)  # 1.8 um of p-well between the n-wells
    nrow = Row((1.0, mirror + stage), (chain_x, chain_n), (wells_x[0] + 1.5, chain_p), (wells_x[1] + 1.5, [xp10]))
    # the tail source, back to back with the PMOS row
    xpt = Row((width(pair) + 1.0, [pmos_dummy(1, 4), pmos(st, "vbp", "vdda", 25, 4, 25), pmos_dummy(1, 4)]))

    # STACK, from the bottom; each ring lies 1.2 um or more from its devices, and its ties face a channel
    strings.place(0.5, 1)
    ch1 = Channel(strings, trim, strings.top + 0.5)
    trim.place(ch1.top + 2.4 + trim.height, -1)  # island wells 0.7 um clear of the substrate ring
    sub_a = ring(-2.0, ch1.top - 0.4, trim.right + 3.6, trim.top + 3.0, True)
    tie(trim, "vss", -1.0, sub_a[1] + 0.2)
    for left, right in islands:
        island = ring(left, trim.bottom - 0.7, right, trim.top + 0.9, False)
        tie(trim, "vdda", left + 0.7, island[1] + 0.2)
    ch1.wire()

    nrow.place(sub_a[3] + 1.0 + 0.8 + 3.0, 1)
    core = Channel(nrow, prow, nrow.top + 2.6)
    prow.place(core.top + 1.2 + prow.height, -1)
    right = max(prow.right, xpt.right) + 2.0
    sub = ring(-2.0, nrow.bottom - 3.0, right, nrow.top + 2.9, True)  # its top side under the core's first track
    tie(nrow, "vss", -1.0, sub[3] - 0.2)
    for x, last, net in ((wells_x[0], chain_p[-1], "vdda"), (wells_x[1], xp10, "dvdd")):
        island = ring(x, nrow.bottom - 0.9, nrow.at(last) + last.width + 1.5, nrow.top + 0.7, False)
        tie(nrow, net, x + 0.7, island[3] - 0.2)
    xpt.place(prow.top + 1.5, 1)
    ch3 = Channel(xpt, None, xpt.top + 2.0)
    well_b = ring(-2.0, core.top - 0.4, right, xpt.top + 1.6, False)
    tie(prow, "vdda", -1.0, well_b[1] + 0.2)
    tie(xpt, "vdda", -1.0, well_b[3] - 0.2)
    core.wire()
    ch3.wire()

    rect(TGO, -3.5, sub_a[1] - 1.5, right + 1.5, well_b[3] + 1.5)
    spines(-4.5)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib.write_gds(OUT)


if __name__ == "__main__":
    main()
