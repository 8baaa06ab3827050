import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

VIA = 0.19
PAD = 0.4  # via landing, large enough for the minimum metal area
STUB = 0.3
TRACK = 0.4
TRACK_PITCH = 0.9
STUB_SPACE = 0.7  # stub to stub centre, same layer


# klayout -zz -r catches SystemExit and still exits 0, so a failed build leaves
# through os._exit with the message on stderr.
def fail(message):
    print(message, file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            fail("SG13_dev PCell library not found: set KLAYOUT_PATH to the kit's klayout folder")
        self.variants = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            pcell_id = self.library.layout().pcell_id(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, pcell_id, parameters)
        return self.layout.cell(self.variants[key])

    def shapes(self, cell, name):
        boxes = [shape.dbox for shape in cell.shapes(self.layer(name)).each()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))


class Block:
    """One drawn cell: a row of devices above a routing channel and a
    mirrored row below it, every net on one Metal4 track of the channel."""

    def __init__(self, core, name, ports):
        self.core = core
        self.name = name
        self.ports = ports
        self.cell = core.layout.create_cell(name)
        self.rows = {"above": self.cell, "below": core.layout.create_cell(f"{name}_below")}
        self.terminals = []  # (net, x, y, row), y of the row below in its own cell
        self.local = set()  # nets wired by the caller, not through the channel
        self.top = []  # nets on the top tracks of the channel, one track each, in order
        self.bottom = []  # nets on the bottom tracks, one track each, in order
        self.cover_span = {}  # net: nets whose spans its track must cover

    # DRAWING

    def box(self, name, x0, y0, x1, y1, cell=None):
        target = cell or self.cell
        target.shapes(self.core.layer(name)).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, name, x, y, size, cell=None):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def stack(self, x, y, bottom, top, cell=None):
        first, last = METALS.index(bottom), METALS.index(top)
        for index in range(first, last + 1):
            self.square(METALS[index], x, y, PAD, cell)
        for index in range(first, last):
            self.square(VIAS[index], x, y, VIA, cell)

    def place(self, child, x, y, row):
        flip = row == "below"
        transform = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        self.rows[row].insert(db.DCellInstArray(child.cell_index(), transform))
        return transform

    # DEVICES

    def mos(self, name, kind, w, l, ng, nets, x, row, y=0.0, tie=False):
        """A MOS PCell with a gate strap on the far side and its source and
        drain buses on the channel side. nets are drain, gate, source. With
        tie, a substrate tap runs along the source bus, which must be AVSS, and
        with tie="both" a second one beyond the gate strap."""
        core = self.core
        device = core.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        wrap = core.layout.create_cell(f"{self.name}_{name}")
        wrap.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

        strips = [box for box in core.shapes(device, "Metal1") if box.height() > 0.2]
        fingers = core.shapes(device, "GatPoly")
        top = max(box.top for box in strips)

        # GATE STRAP
        self.box("GatPoly", fingers[0].left, top + 0.18, fingers[-1].right, top + 0.62, wrap)
        gate_x = (fingers[0].left + fingers[0].right) / 2
        gate_y = top + 0.40
        self.square("Cont", gate_x, gate_y, 0.16, wrap)
        self.stack(gate_x, gate_y, "Metal1", "Metal2", wrap)

        # SOURCE BUS
        sources = strips[0::2]
        source_x = strips[0].left - 0.6
        for strip in sources:
            self.box("Metal1", strip.left, -1.0, strip.right, 0, wrap)
        self.box("Metal1", source_x - 0.2, -1.3, sources[-1].right, -0.9, wrap)
        self.stack(source_x, -1.1, "Metal1", "Metal2", wrap)

        # DRAIN BUS
        drains = strips[1::2]
        drain_x = strips[-1].right + 0.6
        for strip in drains:
            centre = (strip.left + strip.right) / 2
            self.box("Metal1", strip.left, -0.62, strip.right, 0, wrap)
            self.box("Metal1", centre - 0.145, -0.62, centre + 0.145, -0.33, wrap)
            self.square("Via1", centre, -0.475, VIA, wrap)
        first = (drains[0].left + drains[0].right) / 2
        self.box("Metal2", first - 0.2, -0.675, drain_x + 0.2, -0.275, wrap)

        # SUBSTRATE TIE
        if tie:
            length = strips[-1].right - strips[0].left
            tap = core.pcell("ptap1", w=f"{length:.3f}u", l="0.6u")
            wrap.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(strips[0].left, -2.3))))
            self.box("Metal1", strips[0].left, -2.1, max(sources[-1].right, strips[0].left + 0.4), -1.1, wrap)
        if tie == "both":
            wrap.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(strips[0].left, top + 1.2))))
            self.box("Metal1", strips[0].left - 0.5, -1.3, strips[0].left - 0.2, top + 1.6, wrap)
            self.box("Metal1", strips[0].left - 0.5, top + 1.37, strips[0].left + 0.4, top + 1.63, wrap)

        origin = x + 0.5 - source_x
        transform = self.place(wrap, origin, y, row)
        for net, local_x, local_y in ((nets[0], drain_x, -0.475),
                                      (nets[1], gate_x, gate_y),
                                      (nets[2], source_x, -1.1)):
            point = transform * db.DPoint(local_x, local_y)
            self.terminals.append((net, point.x, point.y, row))
        bbox = transform * device.dbbox()
        return max(bbox.right, origin + drain_x + 0.5)

    def resistor(self, kind, w, l, b, nets, x, row, y=0.0):
        """A bent resistor PCell. An odd b puts both contacts on the channel
        side, an even b the second one on the far side."""
        core = self.core
        device = core.pcell(kind, w=f"{w}u", l=f"{l}u", b=str(b), ps="0.18u")
        pins = core.shapes(device, "Metal1")
        transform = self.place(device, x - device.dbbox().left, y, row)
        for net, pin in zip(nets, pins):
            point = transform * pin.center()
            self.square("Via1", point.x, point.y, VIA, self.rows[row])
            self.square("Metal2", point.x, point.y, PAD, self.rows[row])
            self.terminals.append((net, point.x, point.y, row))
        return (transform * device.dbbox()).right

    def tap(self, kind, x0, x1, y, row, net):
        """A tap strip along a row, reached from its left end."""
        core = self.core
        height = "1u" if kind == "ntap1" else "0.6u"
        device = core.pcell(kind, w=f"{x1 - x0:.3f}u", l=height)
        transform = self.place(device, x0, y, row)
        strip = core.shapes(device, "Metal1")[0]
        point = transform * db.DPoint(strip.left + 0.3, strip.center().y)
        self.stack(point.x, point.y, "Metal1", "Metal2", self.rows[row])
        self.terminals.append((net, point.x, point.y, row))
        return transform * device.dbbox()

    # CHANNEL

    def route(self, channel_top):
        """Assign one Metal4 track to each net, left edge first, place the row
        below under the channel and draw the stubs: Metal3 from the row above,
        Metal5 from the row below."""
        spans = {}
        for net, x, _, _ in self.terminals:
            if net in self.local:
                continue
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in self.ports:
            if net not in spans:
                fail(f"{self.name}: port {net} has no terminal")

        for row in ("above", "below"):
            positions = sorted(x for net, x, _, side in self.terminals
                               if side == row and net not in self.local)
            for left, right in zip(positions, positions[1:]):
                if right - left < STUB_SPACE:
                    fail(f"{self.name}: stubs at x = {left:.3f} and {right:.3f} um are too close")

        for net, others in self.cover_span.items():
            low = min([spans[net][0]] + [spans[other][0] for other in others])
            high = max([spans[net][1]] + [spans[other][1] for other in others])
            spans[net] = (low, high)

        # TRACK ASSIGNMENT
        # The top and bottom nets own their tracks. The rest share tracks left
        # edge first.
        assigned = {net: index for index, net in enumerate(self.top)}
        tracks = []  # right end of each shared track
        for net in sorted(spans, key=lambda name: spans[name][0]):
            if net in self.top or net in self.bottom:
                continue
            low, high = spans[net]
            for index, end in enumerate(tracks):
                if low > end + 1.0:
                    tracks[index] = high
                    assigned[net] = len(self.top) + index
                    break
            else:
                assigned[net] = len(self.top) + len(tracks)
                tracks.append(high)
        for index, net in enumerate(self.bottom):
            assigned[net] = len(self.top) + len(tracks) + index
        tracks = [None] * (max(assigned.values()) + 1)

        # ROW BELOW
        lowest = channel_top - 0.6 - (len(tracks) - 1) * TRACK_PITCH
        below_top = self.rows["below"].dbbox().top
        offset = lowest - 0.8 - below_top
        self.cell.insert(db.DCellInstArray(self.rows["below"].cell_index(),
                                           db.DTrans(db.DVector(0, offset))))

        # TRACKS AND STUBS
        for net, index in assigned.items():
            low, high = spans[net]
            track_y = channel_top - 0.6 - index * TRACK_PITCH
            self.box("Metal4", low - PAD / 2, track_y - TRACK / 2, high + PAD / 2, track_y + TRACK / 2)
            if net in self.ports:
                self.cell.shapes(self.core.layout.layer(50, 25)).insert(
                    db.DText(net, db.DTrans(db.DVector(low, track_y))))
            for name, x, y, row in self.terminals:
                if name != net:
                    continue
                if row == "above":
                    self.box("Metal3", x - STUB / 2, track_y, x + STUB / 2, y)
                    self.stack(x, y, "Metal2", "Metal3")
                    self.stack(x, track_y, "Metal3", "Metal4")
                else:
                    y += offset
                    self.box("Metal5", x - STUB / 2, y, x + STUB / 2, track_y)
                    self.stack(x, y, "Metal2", "Metal5")
                    self.stack(x, track_y, "Metal4", "Metal5")

    def cover(self, name, box, margin, row):
        self.box(name, box.left - margin, box.bottom - margin, box.right + margin, box.top + margin,
                 self.rows[row])


# GM CELL

def gm_cell(core):
    block = Block(core, "gm_cell", ["AVDD", "AVSS", "INP", "INN", "CK", "CKB", "HOLD", "HOLDB",
                                    "VBP", "VBN", "OUT"])
    hv_pmos, hv_nmos = "pmosHV", "nmosHV"

    # PMOS ROW
    # drain, gate, source. The input chopper's PMOS halves flank the pair, each
    # with its gate outside the span of its own gate node.
    bias = [
        ("XMBP1", 1, 4, 1, ("BP1", "VBP", "AVDD")),
        ("XMBP2", 1, 4, 1, ("TAIL", "VBP", "BP1")),
        ("XMDP", 0.5, 8, 1, ("VCP", "VCP", "TAIL")),
        ("XMT", 5, 4, 5, ("TAIL", "VBP", "AVDD")),  # five units of XMT as five fingers
    ]
    inputs = [
        ("XMC6", 0.5, 0.4, 1, ("G2", "CKBN", "INP")),
        ("XMC8", 0.5, 0.4, 1, ("G1", "CKBN", "INN")),
        ("XM1A", 20, 1, 2, ("D1", "G1", "TAIL")),  # XM1 and XM2 in halves, ABBA
        ("XM2A", 20, 1, 2, ("D2", "G2", "TAIL")),
        ("XM2B", 20, 1, 2, ("D2", "G2", "TAIL")),
        ("XM1B", 20, 1, 2, ("D1", "G1", "TAIL")),
        ("XMC2", 0.5, 0.4, 1, ("INP", "CKN", "G1")),
        ("XMC4", 0.5, 0.4, 1, ("INN", "CKN", "G2")),
    ]
    rest = [
        ("XMK1", 1, 0.4, 1, ("S3", "CKB", "D1")),
        ("XMK2", 1, 0.4, 1, ("S4", "CKB", "D2")),
        ("XMK3", 1, 0.4, 1, ("S4", "CK", "D1")),
        ("XMK4", 1, 0.4, 1, ("S3", "CK", "D2")),
        ("XM3", 10, 1, 2, ("YD", "VCP", "S3")),
        ("XM4", 10, 1, 2, ("OI", "VCP", "S4")),
        ("XMBP3", 1, 4, 1, ("BP3", "VBP", "AVDD")),
        ("XMBP4", 1, 4, 1, ("VCN", "VBP", "BP3")),
        ("XMI2", 0.3, 0.4, 1, ("CKN", "CK", "AVDD")),
        ("XMI4", 0.3, 0.4, 1, ("CKBN", "CKB", "AVDD")),
        ("XMO2", 0.5, 0.4, 1, ("OUT", "HOLD", "OI")),
    ]
    x = 3.0
    first = x
    starts = {}
    for name, w, l, ng, nets in bias + inputs + rest:
        starts[name] = x
        x = block.mos(name, hv_pmos, w, l, ng, nets, x, "above", y=2.0) + 0.4
    row_above = block.cell.dbbox()
    block.cover("NWell", row_above, 0.8, "above")
    block.cover("ThickGateOx", row_above, 0.6, "above")
    block.box("pSD", first + 0.5, row_above.bottom - 0.1, x - 0.6, row_above.top - 0.3)
    block.tap("ntap1", first - 2.0, x, row_above.top + 0.2, "above", "AVDD")
    well = block.cell.dbbox()
    block.box("NWell", well.left - 0.6, row_above.bottom - 0.8, well.right + 0.6, well.top + 0.6)
    block.box("ThickGateOx", well.left - 0.6, row_above.bottom - 0.6, well.right + 0.6, well.top + 0.6)

    # NMOS ROW
    # The input chopper's NMOS halves sit under the pair, so that their gate
    # node stubs cross the channel inside the span of the PMOS halves. Each gate
    # node stub runs beside one CK and one CKB gate stub.
    nmos = [
        ("XMBN2", 1, 4, 1, ("BN1", "VBN", "AVSS")),
        ("XMBN1", 1, 4, 1, ("VCP", "VBN", "BN1")),
        ("XMDN", 0.5, 20, 1, ("VCN", "VCN", "AVSS")),
        ("XMC1", 0.5, 0.45, 1, ("G1", "CK", "INP")),
        ("XMC7", 0.5, 0.45, 1, ("G1", "CKB", "INN")),
        ("XMC3", 0.5, 0.45, 1, ("G2", "CK", "INN")),
        ("XMC5", 0.5, 0.45, 1, ("G2", "CKB", "INP")),
        ("XM5", 4, 2, 1, ("YD", "VCN", "X5")),
        ("XM7A", 2, 4, 1, ("Y7", "YD", "AVSS")),  # XM7 and XM8 in halves, ABBA
        ("XM8A", 2, 4, 1, ("Y8", "YD", "AVSS")),
        ("XM8B", 2, 4, 1, ("Y8", "YD", "AVSS")),
        ("XM7B", 2, 4, 1, ("Y7", "YD", "AVSS")),
        ("XM6", 4, 2, 1, ("OI", "VCN", "X6")),
        ("XMM1", 1, 0.45, 1, ("X5", "CKBN", "Y7")),
        ("XMM2", 1, 0.45, 1, ("X6", "CKBN", "Y8")),
        ("XMM3", 1, 0.45, 1, ("X5", "CKN", "Y8")),
        ("XMM4", 1, 0.45, 1, ("X6", "CKN", "Y7")),
        ("XMI1", 0.3, 0.45, 1, ("CKN", "CK", "AVSS")),
        ("XMI3", 0.3, 0.45, 1, ("CKBN", "CKB", "AVSS")),
        ("XMO1", 0.5, 0.45, 1, ("OUT", "HOLDB", "OI")),
    ]
    x = first
    for name, w, l, ng, nets in nmos:
        if name == "XMC1":
            x = max(x, starts["XM1A"])
        x = block.mos(name, hv_nmos, w, l, ng, nets, x, "below", y=-2.0) + 0.4
    row_below = block.rows["below"].dbbox()
    block.cover("ThickGateOx", row_below, 0.6, "below")
    block.tap("ptap1", first - 2.0, x, row_below.bottom - 1.6, "below", "AVSS")

    # GATE NODE SHIELD
    # G1 and G2 take the top tracks with AVDD under them, and the chopper
    # clocks run at the bottom. Every clock track is stretched over the gate
    # nodes' span, so each gate stub from the row below crosses all four.
    block.top = ["G1", "G2", "AVDD"]
    block.bottom = ["CKB", "CK"]
    block.cover_span = {net: ["G1", "G2"] for net in ("AVDD", "CK", "CKB", "CKN", "CKBN")}

    block.route(0.0)
    return block


# BRIDGE

REFERENCE_SEGMENT = dict(w=1, l=143.795, b=19)  # a quarter of a 3 MOhm rppd
TRANSDUCER = dict(w=2, l=68.415, b=19)  # 1412 um of rhigh, bends included
PRECHARGE = dict(w=0.5, l=64.18, b=2)  # 194 um of rppd, 100 kOhm
PRECHARGE_V = dict(w=0.5, l=64.18, b=5)  # 390 um of rppd, 200 kOhm


def capacitor(block, x, base):
    """cap_cmim in the row above, its TopMetal1 plate (CT) brought down on a
    Metal5 pad to the Metal4 CT line and its Metal5 plate (AVSS) to Metal2.
    Returns the right edge and the CT landing."""
    core = block.core
    device = core.pcell("cmim", w="18.26u", l="18.26u")
    mim = core.shapes(device, "MIM")[0]
    origin = db.DVector(x + 0.6 - mim.left, base + 2.6 - mim.bottom)
    block.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(origin)))
    mim = mim.moved(origin)
    pad_y = base + 0.35
    top_y = base + 1.1

    # TOP PLATE
    # The strap is kept to the minimum TopMetal1 width and the pad to the
    # TopVia1 enclosure, because every femtofarad on CT adds 0.2% to C_eff.
    # The pad sits at the height of the CT line, so the line needs no riser
    # and the strap outside the bottom plate stays short.
    top_x = mim.left + 1.2
    block.box("TopMetal1", top_x - 0.82, top_y - 0.82, top_x + 0.82, mim.bottom + 1.2)
    block.box("Metal5", top_x - 0.35, top_y - 0.35, top_x + 0.35, top_y + 0.35)
    block.square("TopVia1", top_x, top_y, 0.42)
    block.stack(top_x, top_y, "Metal4", "Metal5")

    # BOTTOM PLATE
    tab_x = mim.right - 1.5
    block.box("Metal5", tab_x - 0.5, pad_y - 0.2, tab_x + 0.5, mim.bottom)
    block.stack(tab_x, pad_y, "Metal2", "Metal5")
    block.terminals.append(("AVSS", tab_x, pad_y, "above"))
    return mim.right + 0.6, db.DPoint(top_x, top_y)


def bridge(core):
    block = Block(core, "bridge", ["AVDD", "AVSS", "EN", "HOLD", "HOLDB", "PH1", "PH1B", "PH2", "PH2B",
                                   "VA", "VB"])
    block.local.add("CT")
    hv_pmos, hv_nmos = "pmosHV", "nmosHV"
    base = 2.8

    # PMOS ROW
    # drain, gate, source; XTG1P and XTG2P face each other on CT
    pmos = [
        ("XMENP", 0.3, 0.4, 1, ("ENB", "EN", "AVDD")),
        ("XMSWB", 2, 0.4, 1, ("TOPB", "ENB", "AVDD")),
        ("XMSWR", 40, 0.4, 4, ("TOPR", "ENB", "AVDD")),
        ("XMPREN", 60, 0.4, 6, ("PEN", "ENB", "AVDD")),
        ("XMPRE", 60, 0.4, 6, ("TOPP", "HOLDB", "PEN")),
        ("XMPREVN", 60, 0.4, 6, ("PENV", "ENB", "AVDD")),
        ("XMPREV", 60, 0.4, 6, ("TOPPV", "HOLDB", "PENV")),
        ("XTGAP", 0.3, 0.4, 1, ("VA", "HOLDB", "PRE")),
        ("XTGBP", 0.3, 0.4, 1, ("VB", "HOLDB", "PREV")),
        ("XTG1P", 0.3, 0.4, 1, ("CT", "PH1B", "AVSS")),
        ("XTG2P", 0.3, 0.4, 1, ("VA", "PH2B", "CT")),
    ]
    x = 3.0
    first = x
    for name, w, l, ng, nets in pmos:
        x = block.mos(name, hv_pmos, w, l, ng, nets, x, "above", y=base) + 0.4
    group = block.cell.dbbox()
    block.box("pSD", first + 0.5, group.bottom - 0.1, x - 0.6, group.top - 0.3)
    block.tap("ntap1", first - 2.0, x, group.top + 0.2, "above", "AVDD")
    well = block.cell.dbbox()
    block.box("NWell", well.left - 0.6, group.bottom - 0.8, well.right + 0.6, well.top + 0.6)

    # SC NMOS GATES AND C
    # next to their PMOS halves, so that CT stays a short line under the pads
    # and never enters the channel
    x = well.right + 1.2
    x = block.mos("XTG1N", hv_nmos, 0.3, 0.45, 1, ("CT", "PH1", "AVSS"), x, "above", y=base, tie=True) + 0.4
    x = block.mos("XTG2N", hv_nmos, 0.3, 0.45, 1, ("VA", "PH2", "CT"), x, "above", y=base) + 0.4
    block.box("ThickGateOx", well.left - 0.6, group.bottom - 0.6, x, well.top + 0.6)
    x, landing = capacitor(block, x + 0.6, base - 2.8)

    # CT LINE
    ct = [(tx, ty) for net, tx, ty, _ in block.terminals if net == "CT"]
    line_y = landing.y
    for tx, ty in ct:
        block.stack(tx, ty, "Metal2", "Metal4")
        block.box("Metal4", tx - 0.2, line_y - 0.15, tx + 0.2, ty)
    block.box("Metal4", min(tx for tx, _ in ct) - 0.2, line_y - 0.15, landing.x, line_y + 0.15)

    # REFERENCE DIVIDER
    # Four segments each of XRREFT (A) and XRREFB (B) in ABBAABBA between two
    # dummies, so that both share one centroid
    segments = [
        ("AVSS", "AVSS"),  # dummy
        ("TOPB", "RT1"), ("VB", "RB1"), ("RB1", "RB2"), ("RT1", "RT2"),
        ("RT2", "RT3"), ("RB2", "RB3"), ("RB3", "AVSS"), ("RT3", "VB"),
        ("AVSS", "AVSS"),  # dummy
    ]
    x += 3.0
    array_left = x
    for nets in segments:
        x = block.resistor("rppd", nets=nets, x=x, row="above", y=base, **REFERENCE_SEGMENT)
        x += 1.2
    array = block.cell.dbbox()
    block.tap("ptap1", array_left - 1.0, x, array.top + 1.0, "above", "AVSS")

    # NMOS ROW
    nmos = [
        ("XMENN", 0.3, 0.45, 1, ("ENB", "EN", "AVSS")),
        ("XTGAN", 0.3, 0.45, 1, ("VA", "HOLD", "PRE")),
        ("XTGBN", 0.3, 0.45, 1, ("VB", "HOLD", "PREV")),
    ]
    x = first
    left = x
    for name, w, l, ng, nets in nmos:
        x = block.mos(name, hv_nmos, w, l, ng, nets, x, "below", y=-2.0) + 0.4
    switches = block.rows["below"].dbbox()
    block.cover("ThickGateOx", switches, 0.6, "below")
    block.tap("ptap1", left - 1.0, x, switches.bottom - 1.6, "below", "AVSS")

    # SHUNT AND REFERENCE CAPACITORS
    # Cf in four parts and CB in one, two columns, with 26u and 29u fingers
    # between two ties, so that every diffusion lies within 20 um of a tie
    # (LU.b). Each extracted finger is a device of its own, so the fingers are
    # as wide as that allows. Each part is shifted to give its stubs their own
    # tracks.
    x += 3.0
    capacitors_left = x
    parts = [("XCF1", 104, "VA", 0, 0), ("XCF2", 104, "VA", 1, 0), ("XCF3", 104, "VA", 0, 1),
             ("XCF4", 104, "VA", 1, 1), ("XCB", 116, "VB", 0, 2)]
    right = x
    for name, w, gate, column, level in parts:
        right = max(right, block.mos(name, hv_nmos, w, 20, 4, ("AVSS", gate, "AVSS"),
                                     x + 84.0 * column + 2.4 * level, "below",
                                     y=-2.0 - 31.0 * level, tie="both"))
    stack = block.rows["below"].dbbox()
    block.box("ThickGateOx", capacitors_left + 0.2, stack.bottom - 0.6, right + 0.2, -1.4,
              block.rows["below"])
    x = right + 0.4

    # RESISTORS
    x += 3.0
    x = block.resistor("rhigh", nets=("TOPR", "VA"), x=x, row="below", y=-2.0, **TRANSDUCER)
    x += 3.0
    x = block.resistor("rppd", nets=("TOPP", "PRE"), x=x, row="below", y=-2.0, **PRECHARGE)
    x += 1.5
    x = block.resistor("rppd", nets=("PRE", "AVSS"), x=x, row="below", y=-2.0, **PRECHARGE)
    x += 1.5
    x = block.resistor("rppd", nets=("TOPPV", "PREV"), x=x, row="below", y=-2.0, **PRECHARGE_V)
    x += 1.5
    x = block.resistor("rppd", nets=("PREV", "AVSS"), x=x, row="below", y=-2.0, **PRECHARGE_V)
    rows = block.rows["below"].dbbox()
    block.tap("ptap1", capacitors_left - 1.0, x + 1.0, rows.bottom - 1.6, "below", "AVSS")

    block.route(0.0)
    return block


# PLATE PROBE
# A lone cap_cmim of the same PCell and size as C, with nothing else drawn. Its
# extraction gives the terms that Magic adds to the bare top plate, which the
# bridge's own C carries as well (tools/plate_correction.py).

def cmim_probe(core):
    cell = core.layout.create_cell("cmim_probe")
    device = core.pcell("cmim", w="18.26u", l="18.26u")
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    top = core.shapes(device, "TopMetal1")[0]
    bottom = core.shapes(device, "Metal5")[0]
    cell.shapes(core.layout.layer(126, 25)).insert(db.DText("PLUS", db.DTrans(top.center().to_v())))

    # bottom plate label beside the top plate
    corner = db.DVector(bottom.left + 0.3, bottom.bottom + 0.3)
    cell.shapes(core.layout.layer(67, 25)).insert(db.DText("MINUS", db.DTrans(corner)))
    return cell


def main():
    core = Core()
    os.makedirs(GDS, exist_ok=True)
    blocks = [bridge(core), gm_cell(core)]
    probe = cmim_probe(core)
    top = core.layout.create_cell("core")
    x = 0.0
    for block in blocks:
        bbox = block.cell.dbbox()
        top.insert(db.DCellInstArray(block.cell.cell_index(),
                                     db.DTrans(db.DVector(x - bbox.left, -bbox.bottom))))
        x += bbox.width() + 20.0
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    for block in blocks:
        options.clear_cells()
        options.add_cell(block.cell.cell_index())
        core.layout.write(os.path.join(GDS, f"{block.name}.gds"), options)
    options.clear_cells()
    options.add_cell(top.cell_index())
    core.layout.write(os.path.join(GDS, "core.gds"), options)
    options.clear_cells()
    options.add_cell(probe.cell_index())
    core.layout.write(os.path.join(GDS, "cmim_probe.gds"), options)


main()
