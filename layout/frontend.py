import os

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "nwell": (31, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal3.pin": (30, 2),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# rules of the kit's deck that the drawing below leans on, in um
CUT = 0.19
CUT_END = 0.05
TRACK = 0.29
PITCH = 0.5
CONTACT = 0.16
POLY_AROUND_CONTACT = 0.07

MINIMUM = dict(w="0.15u", l="0.13u")
DOUBLE = dict(w="0.3u", l="0.13u")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def layer(name):
    return layout.layer(*LAYERS[name])


class Device:
    def __init__(self, block, kind, x, y, params, upright=False):
        # an upright device is turned a quarter to the left, which puts its first column at the bottom
        variant = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        if variant is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev")
        trans = db.DTrans(db.DTrans.R90 if upright else db.DTrans.R0, db.DVector(x, y))
        self.bbox = variant.dbbox().transformed(trans)
        self.instance = block.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        columns = {(b.left, b.bottom, b.right, b.top) for b in (s.dbbox() for s in variant.shapes(layer("metal1")).each())}
        self.columns = [db.DBox(*c).transformed(trans) for c in sorted(columns)]
        self.gates = sorted((s.dbbox().transformed(trans) for s in variant.shapes(layer("gatpoly")).each()),
                            key=lambda b: b.left)
        activ = db.DBox()
        for s in variant.shapes(layer("activ")).each():
            activ += s.dbbox()
        self.activ = activ.transformed(trans)

    def column(self, index, up=True):
        box = self.columns[index]
        if up:
            return box.center().x, box.top - 0.1
        return box.center().x, box.bottom + 0.1

    def tap(self):
        return self.columns[0].center().x, self.columns[0].center().y


class Block:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.tracks = {}

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def device(self, kind, x, y, upright=False, **params):
        return Device(self, kind, x, y, params, upright)

    def via(self, x, y, low, high, toward=1, long=()):
        # pads named in long reach 0.5 toward the wire that leaves the stack, so that a lone pad has its area
        pad = CUT + 2 * CUT_END
        for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
            reach = 0.5 - pad / 2 if metal in long else pad / 2
            self.box(metal, x - pad / 2, y - toward * pad / 2, x + pad / 2, y + toward * reach)
        for cut in VIAS[METALS.index(low):METALS.index(high)]:
            self.square(cut, x, y, CUT)

    def gate(self, device, below=True):
        # poly bar beyond the fingers, contacted at its middle; its M1 pad clears the S/D columns by 0.18
        return self.beside((device.gates[0].left + device.gates[-1].right) / 2, [device], below)

    def stub(self, point, track_y, metal="metal2"):
        x, y = point[:2]
        toward = 1 if track_y > y else -1
        self.via(x, y, "metal1", metal, toward, long=METALS[:METALS.index(metal)])
        self.box(metal, x - TRACK / 2, y, x + TRACK / 2, track_y)
        if metal == "metal2":
            self.via(x, track_y, "metal2", "metal3", -toward)
        else:
            self.via(x, track_y, "metal3", metal, -toward)

    def track(self, net, y, points, upper=(), reach=()):
        # stubs from one row reach the track on metal2, from the row across the channel on metal4
        for point in points:
            self.stub(point, y)
        for point in upper:
            self.stub(point, y, "metal4")
        xs = [p[0] for p in list(points) + list(upper)] + list(reach)
        left, right = min(xs) - CUT / 2 - CUT_END, max(xs) + CUT / 2 + CUT_END
        if right - left < 0.5:
            left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
        self.box("metal3", left, y - TRACK / 2, right, y + TRACK / 2)
        self.tracks.setdefault(net, []).append((y, left, right))

    def link(self, net, x):
        # vertical metal2 beside the rows, joining the net's tracks of several channels
        ys = []
        for y, left, right in self.tracks[net]:
            self.box("metal3", min(left, x - CUT / 2 - CUT_END), y - TRACK / 2, max(right, x + CUT / 2 + CUT_END), y + TRACK / 2)
            self.square("via2", x, y, CUT)
            ys.append(y)
        self.box("metal2", x - TRACK / 2, min(ys) - CUT / 2 - CUT_END, x + TRACK / 2, max(ys) + CUT / 2 + CUT_END)

    def beside(self, x, devices, below=True):
        # gate contacted in the gap at x, its poly bar running under the columns; a strap passes the row there
        side = -1 if below else 1
        bar = CONTACT + 2 * POLY_AROUND_CONTACT
        for device in devices:
            edge = device.activ.bottom if below else device.activ.top
            near = edge + side * 0.2
            for finger in device.gates:
                self.box("gatpoly", finger.left, finger.center().y, finger.right, near)
            left = min(device.gates[0].left, x - bar / 2)
            right = max(device.gates[-1].right, x + bar / 2)
            self.box("gatpoly", left, near, right, near + side * bar)
        y = near + side * bar / 2
        self.square("cont", x, y, CONTACT)
        return x, y, side

    def strap(self, low, high):
        # metal2 between two gate contacts in one gap, for a net with no track in the channel it crosses
        self.via(low[0], low[1], "metal1", "metal2", 1, long=["metal1"])
        self.via(high[0], high[1], "metal1", "metal2", -1, long=["metal1"])
        self.box("metal2", low[0] - TRACK / 2, low[1], low[0] + TRACK / 2, high[1])

    def jog(self, point, x, toward):
        # a column beside a strap of its own net joins it on metal2
        self.via(point[0], point[1], "metal1", "metal2", toward, long=["metal1"])
        self.box("metal2", point[0], point[1] - TRACK / 2, x, point[1] + TRACK / 2)

    def rise(self, point, y):
        # metal4 from a PMOS column up to a metal3 bus; the via stack sits low on the column with its pads
        # reaching down, clear of the gate contact above the activ
        x, low = point
        self.via(x, low, "metal1", "metal4", -1, long=["metal2", "metal3"])
        self.box("metal4", x - TRACK / 2, low, x + TRACK / 2, y)
        self.via(x, y, "metal3", "metal4")

    def pin(self, net, x=None, y=None):
        if x is None:
            y, x, _ = self.tracks[net][0]
            x += TRACK / 2
        self.box("metal3.pin", x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
        self.cell.shapes(layer("metal3.pin")).insert(db.DText(net, db.DTrans(x, y)))


def row(block, kind, sizes, x, y, gap=0.6):
    devices = []
    for size in sizes:
        devices.append(block.device(kind, x, y, **size))
        x = devices[-1].bbox.right + gap
    return devices


def capacitor(block, island, y, side, node, plate):
    # node on the top plate, brought out on TopMetal1 to a via stack at island beside the bottom plate;
    # the bottom plate on avss lies under the node's plate and shields it from the wires below.
    # The island's metal5 runs beside the plate's 0.6 um margin for more than 1 um when the node lies
    # far from the plate's middle, so it keeps the wide-line space (M5.e), not the minimum.
    x = island - 0.31 - 0.24 - 0.6 - side
    device = block.device("cmim", x, y, w=f"{side}u", l=f"{side}u")
    middle = y + side / 2
    # below 2.68 um the PCell's top plate is narrower than TopMetal1's 1.64 um, so the strip covers it whole
    top_plate = device.instance.cell.dbbox_per_layer(layer("topmetal1")).moved(x, y)
    block.box("topmetal1", top_plate.left, middle - 0.82, island + 0.63, middle + 0.82)
    block.square("topvia1", island, middle, 0.42)
    block.square("metal5", island, middle, 0.62)
    block.via(island, node, "metal3", "metal5", long=["metal4"])
    block.box("metal5", island - 0.31, middle, island + 0.31, node)
    block.via(island - 1.12, plate, "metal3", "metal5", long=["metal4"])
    return device, island


def stack(block, sizes, x, y, gap=0.5):
    # rows with aligned columns
    rows = []
    for size in sizes:
        rows.append(block.device("pmos", x, y, **size))
        y = rows[-1].activ.top + gap
    contact = x - 0.45
    strips = []
    for low, high in zip(rows, rows[1:]):
        bottom, top = low.activ.top + 0.1, high.activ.bottom - 0.1
        right = max(low.gates[-1].right, high.gates[-1].right)
        block.box("gatpoly", contact - CONTACT / 2 - POLY_AROUND_CONTACT, bottom, right, top)
        block.square("cont", contact, (bottom + top) / 2, CONTACT)
        block.via(contact, (bottom + top) / 2, "metal1", "metal2", long=["metal1"])
        strips.append((bottom + top) / 2)
    return rows, contact, strips


def column_strap(block, rows, index, low=None, high=None):
    # metal1 over one column
    columns = [row.columns[index] for row in rows if index < len(row.columns)]
    low = columns[0].bottom if low is None else low
    high = columns[-1].top if high is None else high
    block.box("metal1", columns[0].left, low, columns[0].right, high)
    return columns[0].center().x


def integrator():
    block = Block("tally_integrator")
    # middle channel: the node runs between avss and vreset, away from the drive nets
    middle = {net: 1.2 + k * PITCH for k, net in enumerate(["avss", "int", "vreset", "gate_b", "gate", "mid", "avdd"])}
    upper = max(middle.values()) + 0.9
    # the node's devices sit nearest the capacitor, the reset drive farthest from it
    xm6, xm7, xm2, xm3 = row(block, "nmos", [MINIMUM, MINIMUM, DOUBLE, MINIMUM], 6.0, 0.0)
    xm1, xm8, xm5, xm4 = row(block, "pmos", [MINIMUM, DOUBLE, DOUBLE, DOUBLE], 6.0, upper, gap=0.0)
    ptap = block.device("ptap1", xm3.bbox.right + 0.6, -0.24, w="0.78u", l="0.78u")
    ntap = block.device("ntap1", xm4.bbox.right + 0.3, upper, w="1u", l="1u")
    block.box("nwell", xm1.bbox.left, xm1.bbox.bottom, ntap.bbox.right, xm4.bbox.top)
    block.box("psd", xm1.activ.left - 0.18, xm1.activ.bottom - 0.18, xm4.activ.right + 0.18, xm4.activ.top + 0.18)
    island = 6.0 - 1.2
    block.track("avss", middle["avss"], [xm7.column(1), xm2.column(1), xm3.column(1), ptap.tap()], reach=[island - 1.12])
    block.track("int", middle["int"], [xm6.column(0)], [xm1.column(0, up=False)], reach=[island])
    block.track("vreset", middle["vreset"], [xm6.column(1)], [xm1.column(1, up=False)])
    block.track("gate_b", middle["gate_b"], [xm7.column(0)], [xm8.column(0, up=False)])
    block.track("gate", middle["gate"], [xm2.column(0), xm3.column(0)], [xm5.column(0, up=False)])
    block.track("mid", middle["mid"], [], [xm5.column(1, up=False), xm4.column(0, up=False)])
    block.track("avdd", middle["avdd"], [], [xm8.column(1, up=False), xm4.column(1, up=False), ntap.tap()])
    # gate channels, nmos below and pmos above
    bottom = {net: -1.2 - k * PITCH for k, net in enumerate(["gate_b", "gate", "rst", "hold"])}
    block.track("gate_b", bottom["gate_b"], [block.gate(xm6)])
    block.track("gate", bottom["gate"], [block.gate(xm7)])
    block.track("rst", bottom["rst"], [block.gate(xm2)])
    block.track("hold", bottom["hold"], [block.gate(xm3)])
    top = {net: xm4.activ.top + 1.2 + k * PITCH for k, net in enumerate(["gate", "rst", "hold", "hold_b"])}
    block.track("gate", top["gate"], [block.gate(xm1, below=False), block.gate(xm8, below=False)])
    block.track("rst", top["rst"], [block.gate(xm5, below=False)])
    block.track("hold", top["hold"], [block.gate(xm4, below=False)])
    # links beside the rows
    x = ntap.bbox.right + 0.8
    for net in ["gate_b", "gate", "rst", "hold"]:
        block.link(net, x)
        x += PITCH
    side = 2.68
    capacitor(block, island, middle["int"] - side / 2, side, middle["int"], middle["avss"])
    for net in ["int", "vreset", "rst", "hold", "avdd", "avss"]:
        block.pin(net)
    # hold_b reaches no device here; the port is kept for the level above
    block.box("metal3", xm4.bbox.left, top["hold_b"] - TRACK / 2, xm4.bbox.left + 0.8, top["hold_b"] + TRACK / 2)
    block.pin("hold_b", xm4.bbox.left + 0.3, top["hold_b"])
    return block


def chain(block, kind, sizes, x, y):
    # each device shares its first diffusion with the last one of the device before it
    devices = []
    for size in sizes:
        device = block.device(kind, x, y, **size)
        if devices:
            shift = device.columns[0].left - devices[-1].columns[-1].left
            device.instance.delete()
            device = block.device(kind, x - shift, y, **size)
        devices.append(device)
        x = device.bbox.right
    return devices


def upright_gate(block, device, side):
    # poly from an upright device's gate out to a contact beside its activ, on the left (-1) or right (+1)
    pad = CONTACT + 2 * POLY_AROUND_CONTACT
    gate = device.gates[0]
    x = device.activ.center().x + side * (device.activ.width() / 2 + 0.38)
    y = gate.center().y
    block.box("gatpoly", gate.center().x, gate.bottom, x, gate.top)
    block.square("gatpoly", x, y, pad)
    block.square("cont", x, y, CONTACT)
    landing(block, (x, y))
    return x, y


def input_stage():
    block = Block("tally_input")
    di = dict(w="0.15u", l="6u")
    cascode = dict(w="0.15u", l="4u")
    # each DI shares its drain diffusion with its cascode's source, so the DI drain has no wire at all. The
    # chain is mirror-symmetric about the joined diffusion, so that when one path counts, the other path's
    # drain and every wire that the node drives see the same capacitance as in calibration.
    dummy_left, = row(block, "nmos", [di], 0.0, 0.0)
    xm1, xm2, xm3, xm7, xm6, xm5 = chain(block, "nmos", [di, cascode, MINIMUM, MINIMUM, cascode, di],
                                         dummy_left.bbox.right + 0.6, 0.0)
    dummy_right, = row(block, "nmos", [di], xm5.bbox.right + 0.6, 0.0)
    dummies = [dummy_left, dummy_right]
    for column in (xm1.columns[1], xm5.columns[0]):
        spread(block, column.center().x, column.center().y)
    # the dump switches and the node device stand upright over the diffusions that they drain, each on a
    # short metal1 column. What joined and the drain behind it still lack after a reset pulse is drawn from
    # the node in the next packet, but not in the first packet after a hold, so their wiring is kept small.
    # The node device sits high enough for its gate contacts to clear the dump switches' vreset vias.
    half = xm3.activ.height() / 2
    low = xm3.activ.top + 0.25
    xm4, xm8 = (block.device("nmos", column.center().x + half, low, upright=True, **MINIMUM)
                for column in (xm3.columns[0], xm7.columns[1]))
    xm9 = block.device("nmos", xm3.columns[1].center().x + half, low + 0.855, upright=True, **MINIMUM)
    for diffusion, device in ((xm3.columns[0], xm4), (xm3.columns[1], xm9), (xm7.columns[1], xm8)):
        x = diffusion.center().x
        block.box("metal1", x - CONTACT / 2, diffusion.top - 0.1, x + CONTACT / 2, device.columns[0].bottom + 0.1)
    taps = [block.device("ptap1", x, -0.24, w="0.78u", l="0.78u")
            for x in (dummy_left.bbox.left - 1.4, dummy_right.bbox.right + 0.6)]
    # vreset over the dump switches, on metal3 across the joined column
    tops = [device.columns[1].center() for device in (xm4, xm8)]
    for point in tops:
        block.via(point.x, point.y, "metal1", "metal3", toward=-1, long=["metal2"])
        spread(block, point.x, point.y)
    block.box("metal3", tops[0].x - 0.6, tops[0].y - TRACK / 2, tops[1].x + 0.6, tops[1].y + TRACK / 2)
    block.tracks["vreset"] = [(tops[0].y, tops[0].x - 0.6, tops[1].x + 0.6)]
    # channel above; the node device's gate is contacted on both sides, so that both drains see one wiring
    heights = {net: xm9.activ.top + 0.6 + k * PITCH for k, net in enumerate(["int", "avdd", "controls"])}
    node = xm9.columns[1].center()
    block.track("int", heights["int"], [(node.x, node.y)])
    block.track("avdd", heights["avdd"], [upright_gate(block, xm9, side) for side in (-1, 1)])
    block.track("run_b", heights["controls"], [upright_gate(block, xm4, -1)])
    block.track("cal_b", heights["controls"], [upright_gate(block, xm8, 1)])
    block.track("det", heights["int"], [xm1.column(0)])
    block.track("iref", heights["int"], [xm5.column(1)])
    # gate channel below, with avss
    bottom = {net: -1.2 - k * PITCH for k, net in enumerate(["vbc", "vb", "run", "cal", "avss"])}
    block.track("vbc", bottom["vbc"], [block.gate(xm2), block.gate(xm6)])
    block.track("vb", bottom["vb"], [block.gate(xm1), block.gate(xm5)])
    block.track("run", bottom["run"], [block.gate(xm3)])
    block.track("cal", bottom["cal"], [block.gate(xm7)])
    block.track("avss", bottom["avss"], [block.gate(d) for d in dummies] + [t.tap() for t in taps]
                + [d.column(i, up=False) for d in dummies for i in (0, 1)])
    for net in ["det", "iref", "int", "vreset", "vb", "vbc", "run", "run_b", "cal", "cal_b", "avdd", "avss"]:
        block.pin(net)
    return block


def path(block, metal, points, width=None):
    # wire through the points
    half = (width or (0.16 if metal == "metal1" else 0.2)) / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        block.box(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def landing(block, point):
    # metal1 over a gate contact
    x, y = point[:2]
    block.box("metal1", x - CONTACT / 2, y - CONTACT / 2 - 0.05, x + CONTACT / 2, y + CONTACT / 2 + 0.05)


def spread(block, x, y):
    # a via pad on a short column is under the metal1 area rule
    block.box("metal1", x - CUT / 2 - CUT_END, y - 0.17, x + CUT / 2 + CUT_END, y + 0.17)


def strip(block, devices, x, below=True, gap=0.2):
    # narrow poly over the fingers, widened only at the contact: poly over field loads a node more than metal
    side = -1 if below else 1
    pad = CONTACT + 2 * POLY_AROUND_CONTACT
    for device in devices:
        near = (device.activ.bottom if below else device.activ.top) + side * gap
        for finger in device.gates:
            block.box("gatpoly", finger.left, finger.center().y, finger.right, near + side * CONTACT)
        block.box("gatpoly", min(device.gates[0].left, x), near, max(device.gates[-1].right, x), near + side * CONTACT)
    y = near + side * pad / 2
    block.square("gatpoly", x, y, pad)
    block.square("cont", x, y, CONTACT)
    landing(block, (x, y))
    return x, y, side


def inverter(block, lower, upper, y):
    # one gate line from nmos to pmos, contacted on its left
    finger = upper.gates[0]
    block.box("gatpoly", finger.left, lower.gates[0].top, finger.right, finger.bottom)
    x = finger.right - CONTACT / 2 - POLY_AROUND_CONTACT
    block.box("gatpoly", x - CONTACT / 2 - POLY_AROUND_CONTACT, y - CONTACT / 2 - POLY_AROUND_CONTACT,
              finger.right, y + CONTACT / 2 + POLY_AROUND_CONTACT)
    block.square("cont", x, y, CONTACT)
    landing(block, (x, y))
    return x, y


def comparator():
    block = Block("tally_comparator")
    half = dict(w="0.5u", l="0.3u")
    load = dict(w="0.6u", l="0.45u", ng=2)
    cross = dict(w="0.3u", l="0.45u")
    cut = dict(w="1u", l="0.13u")
    # the pair sits higher than the other pmos, to leave room for dp and first under it
    pair_y, upper = 2.2, 1.5
    # loads on shared avss diffusions
    xln, xxp, xlp = chain(block, "nmos", [load, cross, load], 1.6, 0.0)
    xxn, xmf = chain(block, "nmos", [cross, load], xlp.activ.right + 0.6, 0.0)
    # input pair in a common-centroid line A B B A between end dummies, all in one orientation:
    # the pair's offset sets the trip point, and the centroid cancels a linear gradient across the line;
    # the line is centred over the loads, so that each drain drops straight to its side
    drains = [xln.column(1)[0], xxp.column(1)[0], xlp.column(2)[0], xxn.column(0)[0]]
    probe = block.device("pmos", 0.0, pair_y, **half)
    pitch = probe.bbox.right - probe.activ.left
    width = 5 * pitch + probe.activ.width()
    probe.instance.delete()
    start = sum(drains) / len(drains) - width / 2
    ntap_tail = block.device("ntap1", start - 1.61, pair_y, w="1u", l="1u")
    pair = row(block, "pmos", [half] * 6, start, pair_y, gap=0.0)
    left, xmp_a, xmn_a, xmn_b, xmp_b, right = pair
    well_edge = right.bbox.right
    # tail cuts beside the pair's well
    xmcut2, xmcut = chain(block, "pmos", [cut, cut], well_edge + 0.62 + 0.31, upper)
    # fold path in one column
    xlf_x = max(xmcut.activ.right + 0.35 + 0.87 + 0.35, xmf.activ.right + 0.6 + 0.81 + 0.3 + 0.66 - 0.15)
    xlf, xmup = chain(block, "pmos", [dict(w="0.6u", l="0.5u"), dict(w="1.8u", l="0.5u", ng=3)], xlf_x, upper)
    xpfold = block.device("pmos", xlf.activ.left - 0.35 - 0.87, upper, **MINIMUM)
    fold_x = xlf.column(0)[0]
    xcf2 = block.device("nmos", fold_x - 0.66, 0.0, **DOUBLE)
    xcf = block.device("nmos", xcf2.activ.left - 0.3 - 0.81, 0.0, w="0.5u", l="0.13u")
    # gain stage and first inverter
    xmdown, xzstage = chain(block, "nmos", [dict(w="1.8u", l="0.45u", ng=6), MINIMUM], xcf2.activ.right + 0.35, 0.0)
    xadown = block.device("nmos", xzstage.activ.right + 0.35, 0.0, w="0.27u", l="0.45u")
    # inverter pmos on one diffusion
    xaup, xzsharp, xocut, xoup = chain(block, "pmos", [DOUBLE, MINIMUM, DOUBLE, MINIMUM],
                                       xadown.gates[0].center().x - 0.405, upper)
    xodown = block.device("nmos", xoup.activ.left, 0.0, **MINIMUM)
    xacut = block.device("nmos", xodown.activ.right + 0.6, 0.0, w="0.6u", l="0.13u")
    ptaps = [block.device("ptap1", xln.activ.left - 1.38, -0.24, w="0.78u", l="0.78u"),
             block.device("ptap1", xacut.activ.right + 0.9, -0.24, w="0.78u", l="0.78u")]
    ntap = block.device("ntap1", (xmup.activ.right + xaup.activ.left) / 2 - 0.5, upper, w="1u", l="1u")
    # stack: xsup takes the last three fingers of the lower three rows, right above xaup, and xmtail the rest
    top_gates = max(d.activ.top for d in [xmcut, xmup, xlf]) + 0.35
    tracks = {"sleep_b": top_gates + 0.8, "sleep": top_gates + 1.3, "inp": pair_y + 1.5, "inn": pair_y + 2.0}
    starve_bus = tracks["sleep"] + 1.0
    rows, contact, strips = stack(block, [dict(w="11u", l="2u", ng=11)] * 4, 0.6, starve_bus + 0.5)
    feed_bus = rows[-1].activ.top + 0.5
    supply_bus = feed_bus + 0.5
    count = len(rows[0].columns)
    sources = [column_strap(block, rows, k, high=supply_bus) for k in range(0, count, 2)]
    supplied = (count - 3, count - 1)
    feeds = [column_strap(block, rows[3:] if k in supplied else rows, k, high=feed_bus) for k in range(1, count, 2)]
    starves = [column_strap(block, rows[:3], k, low=starve_bus) for k in supplied]
    for x in sources:
        block.via(x, supply_bus, "metal1", "metal3", long=["metal2"])
    for x in feeds:
        block.via(x, feed_bus, "metal1", "metal3", long=["metal2"])
    for x in starves:
        block.via(x, starve_bus, "metal1", "metal3", toward=-1, long=["metal2"])
    path(block, "metal3", [(sources[0], supply_bus), (sources[-1], supply_bus)], TRACK)
    path(block, "metal3", [(feeds[0], feed_bus), (feeds[-1], feed_bus)], TRACK)
    path(block, "metal3", [(min(starves[0], xaup.column(0)[0]), starve_bus), (starves[-1], starve_bus)], TRACK)
    # the generated buried layer lies 1 um inside the well; the tap's own sits wholly within its width
    ntap_stack = block.device("ntap1", rows[-1].bbox.left + 1.25, rows[-1].activ.top + 0.6, w="1u", l="1u")
    block.via(ntap_stack.tap()[0], supply_bus, "metal1", "metal3", long=["metal2"])
    # wells
    block.box("nwell", ntap_tail.bbox.left, pair_y - 0.31, well_edge, ntap_tail.bbox.top)
    block.box("nwell", xmcut2.bbox.left, upper - 0.31, sources[-1] + 1.0, rows[0].bbox.bottom + 0.01)
    block.box("nwell", rows[0].bbox.left, rows[0].bbox.bottom, rows[0].bbox.right, ntap_stack.bbox.top)
    # supply rails over the rows
    low_rail = 0.15
    avss = [ptaps[0].tap(), ptaps[1].tap(), xln.column(0), xln.column(2), xlp.column(1), xxn.column(1), xmf.column(2)]
    avss += [xmdown.column(k) for k in (0, 2, 4, 6)] + [xodown.column(0), xacut.column(1)]
    for point in avss:
        block.via(point[0], low_rail, "metal1", "metal2")
        spread(block, point[0], low_rail)
    path(block, "metal2", [(ptaps[0].tap()[0], low_rail), (ptaps[1].tap()[0], low_rail)], 0.29)
    high_rail = upper + 0.15
    avdd = [xpfold.column(0), xlf.column(1), xmup.column(2), ntap.tap(), xzsharp.column(1)]
    for point in avdd:
        block.via(point[0], high_rail, "metal1", "metal3", long=["metal2"])
        spread(block, point[0], high_rail)
    # outp is only the shared diffusion; its column keeps the area rule
    spread(block, xocut.column(1)[0], high_rail)
    riser = sources[-1]
    path(block, "metal3", [(xpfold.column(0)[0], high_rail), (max(riser, xzsharp.column(1)[0]), high_rail)], 0.29)
    block.via(riser, high_rail, "metal3", "metal4")
    block.via(riser, supply_bus, "metal3", "metal4")
    path(block, "metal4", [(riser, high_rail), (riser, supply_bus)])
    # tail to the cuts and cascode
    tail_rail = pair_y + 0.25
    for dummy in (left, right):
        x, y, _ = block.gate(dummy, below=False)
        block.box("metal1", dummy.columns[0].left, dummy.activ.bottom, dummy.columns[-1].right, y + CONTACT / 2 + 0.05)
    tails = [ntap_tail.tap()[0]] + [d.column(0)[0] for d in pair]
    for x in tails:
        block.via(x, tail_rail, "metal1", "metal3", toward=-1, long=["metal2"])
    cut_x = xmcut2.column(0)[0]
    block.via(cut_x, upper + 0.25, "metal1", "metal3", toward=-1, long=["metal2"])
    cascode = block.gate(xcf, below=False)
    landing(block, cascode)
    block.via(cascode[0], cascode[1], "metal1", "metal3", long=["metal1", "metal2"])
    path(block, "metal3", [(tails[0], tail_rail), (cut_x, tail_rail), (cut_x, cascode[1]), cascode[:2]], TRACK)
    # inp runs below inn, so that its only neighbours are the tail rail and the quiet inn
    for net, devices in (("inp", (xmp_a, xmp_b)), ("inn", (xmn_a, xmn_b))):
        ends = []
        for device in devices:
            x, y, _ = block.gate(device, below=False)
            landing(block, (x, y))
            block.via(x, y, "metal1", "metal2", long=["metal1"])
            path(block, "metal2", [(x, y), (x, tracks[net])])
            block.via(x, tracks[net], "metal2", "metal3", toward=-1)
            ends.append(x)
        path(block, "metal3", [(ends[0], tracks[net]), (ends[1], tracks[net])], TRACK)
        block.pin(net, ends[0], tracks[net])
    # first and dp between the rows
    first_y, dp_y = pair_y - 0.45, 0.95
    first_points = [xmn_a.column(1)[0], xmn_b.column(1)[0], xln.column(1)[0], xxn.column(0)[0]]
    for device in (xmn_a, xmn_b):
        x = device.column(1)[0]
        path(block, "metal1", [(x, device.activ.bottom), (x, first_y)])
    for device, index in ((xln, 1), (xxn, 0)):
        x = device.column(index)[0]
        path(block, "metal1", [(x, device.activ.top), (x, first_y)])
    path(block, "metal1", [(min(first_points), first_y), (max(first_points), first_y)])
    dp_points = []
    for device in (xmp_a, xmp_b):
        x, y = device.column(1, up=False)
        block.via(x, y, "metal1", "metal2", toward=-1)
        path(block, "metal2", [(x, y), (x, dp_y)])
        dp_points.append(x)
    for device, index in ((xxp, 1), (xlp, 2)):
        x = device.column(index)[0]
        path(block, "metal1", [(x, device.activ.top), (x, dp_y)])
        block.via(x, dp_y, "metal1", "metal2")
        dp_points.append(x)
    path(block, "metal2", [(min(dp_points), dp_y), (max(dp_points), dp_y)])
    # load gates, contacted under the diodes
    for x, devices in ((xln.column(1)[0], [xln, xxp]), (xlp.column(2)[0], [xlp, xxn, xmf])):
        contact_point = strip(block, devices, x)
        path(block, "metal1", [(x, 0.1), contact_point[:2]])
    # first under the row
    first_low = -0.95
    gain_contact = strip(block, [xmdown], xmdown.gates[0].center().x)
    near_first = xxn.column(0)[0]
    path(block, "metal1", [(near_first, 0.1), (near_first, first_low)])
    path(block, "metal1", [gain_contact[:2], (gain_contact[0], first_low)])
    for x in (near_first, gain_contact[0]):
        block.via(x, first_low, "metal1", "metal2")
    path(block, "metal2", [(near_first, first_low), (gain_contact[0], first_low)])
    # foldcut, foldmid and fold
    bridge = -0.75
    path(block, "metal1", [(xmf.column(1)[0], 0.1), (xmf.column(1)[0], bridge), (xcf.column(0)[0], bridge),
                           (xcf.column(0)[0], 0.1)])
    path(block, "metal1", [(xcf.column(1)[0], 0.1), (xcf2.column(0)[0], 0.1)])
    path(block, "metal1", [(fold_x, xcf2.activ.top - 0.1), (fold_x, xlf.activ.bottom + 0.1)])
    path(block, "metal1", [(xpfold.column(1)[0], upper + 0.15), (fold_x, upper + 0.15)])
    fold_contact = strip(block, [xlf, xmup], fold_x, below=False, gap=0.35)
    path(block, "metal1", [(fold_x, xlf.activ.top - 0.1), fold_contact[:2]])
    # stage bar above the nmos row
    stage_y = 0.8
    stage_gate = inverter(block, xadown, xaup, stage_y)
    stage_points = [xmdown.column(k) for k in (1, 3, 5)] + [xzstage.column(1)]
    for x, _ in stage_points:
        path(block, "metal1", [(x, 0.2), (x, stage_y)])
    for k in (1, 3):
        x = xmup.column(k)[0]
        path(block, "metal1", [(x, upper + 0.1), (x, stage_y)])
    path(block, "metal1", [(stage_points[0][0], stage_y), stage_gate])
    # sharp to the output inverter
    sharp_gate = inverter(block, xodown, xoup, stage_y)
    low_x, high_x = xadown.column(1)[0], xaup.column(1)[0]
    turn = upper - 0.3
    path(block, "metal1", [(low_x, 0.15), (low_x, turn), (high_x, turn), (high_x, upper + 0.15)])
    path(block, "metal1", [(low_x, stage_y), sharp_gate])
    # output, clear of its gate line
    out_x = xoup.column(1)[0]
    out_far = out_x + 0.36
    path(block, "metal1", [(out_x, 0.15), (out_far, 0.15), (out_far, upper + 0.15), (out_x, upper + 0.15)])
    out_y = stage_y + 0.3
    block.via(out_far, out_y, "metal1", "metal3", long=["metal2"])
    path(block, "metal3", [(out_far, out_y), (out_far + 0.8, out_y)], TRACK)
    block.pin("out", out_far + 0.5, out_y)
    # amid under the row
    amid_x = xadown.column(0)[0]
    path(block, "metal1", [(amid_x, 0.15), (amid_x, bridge), (xacut.column(0)[0], bridge), (xacut.column(0)[0], 0.1)])
    # starve and feed
    starve_x = xaup.column(0)[0]
    block.via(starve_x, high_rail, "metal1", "metal2", toward=1)
    spread(block, starve_x, high_rail)
    path(block, "metal2", [(starve_x, high_rail), (starve_x, starve_bus)])
    block.via(starve_x, starve_bus, "metal2", "metal3", toward=-1)
    feed_x, feed_y = xmcut.column(1)[0], upper + 0.6
    block.via(feed_x, feed_y, "metal1", "metal4", long=["metal2", "metal3"])
    path(block, "metal4", [(feed_x, feed_y), (feed_x, feed_bus)])
    block.via(feed_x, feed_bus, "metal3", "metal4")
    # control gates, linked at the right end
    sleep_low, sleep_b_low = -2.1, -1.6
    controls = {"sleep": [block.beside(xmcut.column(0)[0], [xmcut2, xmcut], below=False),
                          block.gate(xocut, below=False)],
                "sleep_b": [block.gate(xpfold, below=False), block.gate(xzsharp, below=False)]}
    lows = {"sleep": [block.gate(xzstage)],
            "sleep_b": [block.gate(xcf2), block.beside(xacut.activ.right + 0.3, [xacut])]}
    link = ptaps[1].bbox.right + 0.8
    for net in ("sleep_b", "sleep"):
        high, low = tracks[net], {"sleep": sleep_low, "sleep_b": sleep_b_low}[net]
        for point in controls[net]:
            # the via sits above the contact, clear of the supply vias on the columns beside it
            landing(block, point)
            above = point[1] + 0.45
            path(block, "metal1", [point[:2], (point[0], above)])
            block.via(point[0], above, "metal1", "metal2")
            path(block, "metal2", [(point[0], above), (point[0], high)])
            block.via(point[0], high, "metal2", "metal3", toward=-1)
        for point in lows[net]:
            landing(block, point)
            path(block, "metal1", [point[:2], (point[0], low)])
            block.via(point[0], low, "metal1", "metal3", toward=-1, long=["metal2"])
        path(block, "metal3", [(min(p[0] for p in controls[net]), high), (link, high)], TRACK)
        path(block, "metal3", [(min(p[0] for p in lows[net]), low), (link, low)], TRACK)
        for y in (high, low):
            block.via(link, y, "metal2", "metal3")
        path(block, "metal2", [(link, low), (link, high)])
        block.pin(net, link - 0.6, high)
        link += PITCH
    # vbp beside the stack
    path(block, "metal2", [(contact, strips[0]), (contact, strips[-1])])
    block.via(contact, strips[0], "metal2", "metal3")
    path(block, "metal3", [(contact, strips[0]), (contact - 0.8, strips[0])], TRACK)
    block.pin("vbp", contact - 0.5, strips[0])
    # supplies
    block.via(ptaps[0].tap()[0], low_rail, "metal2", "metal3")
    path(block, "metal3", [(ptaps[0].tap()[0], low_rail), (ptaps[0].tap()[0] - 0.6, low_rail)], TRACK)
    block.pin("avss", ptaps[0].tap()[0] - 0.3, low_rail)
    block.pin("avdd", riser, high_rail)
    # vbn reaches no device here; the port is kept for the level above
    block.box("metal3", ptaps[0].bbox.left, sleep_low - TRACK / 2, ptaps[0].bbox.left + 0.8, sleep_low + TRACK / 2)
    block.pin("vbn", ptaps[0].bbox.left + 0.3, sleep_low)
    return block


def oneshot():
    block = Block("tally_oneshot")
    starved = dict(w="1u", l="2u")
    space, passage, wide = 0.35, 0.7, 1.1
    blanking = 2.8

    def right_of(kind, device, gap, size, y=0.0):
        return block.device(kind, device.activ.right + gap, y, **size)

    # middle channel: delay and armed run low with no track beside them; nets that share a height lie apart
    heights = {0.6: ["delay", "armed", "stack", "rst"], 1.1: ["sense"], 1.6: ["avss"], 2.1: ["avdd"],
               2.6: ["charge", "fire_b", "rise"], 3.1: ["delay_b"]}
    middle = {net: y for y, nets in heights.items() for net in nets}
    upper = max(middle.values()) + 0.65
    # the delay node and the blanking capacitor take the left part and the pins of cmp and rst the right end,
    # so that at the level above the sink and the capacitor lie away from the integration node
    xds = block.device("nmos", 0.0, 0.0, w="7.5u", l="3.3u", ng=6)
    xdz = right_of("nmos", xds, space, MINIMUM)
    xin = right_of("nmos", xdz, passage, MINIMUM)
    xbn = right_of("nmos", xin, space, DOUBLE)
    xbz = right_of("nmos", xbn, space, MINIMUM)
    ptap = block.device("ptap1", xbz.activ.right + passage, -0.24, w="0.78u", l="0.78u")
    # the sink's far end lies more than 20 um from the middle tap (LU.b), so it has a tap of its own
    end_tap = block.device("ptap1", xds.activ.left - 1.38, -0.24, w="0.78u", l="0.78u")
    xs1s = right_of("nmos", ptap, space, starved)
    # the armed strap passes the sense columns wider apart
    xs1n = right_of("nmos", xs1s, wide, MINIMUM)
    xs2n = right_of("nmos", xs1n, passage, MINIMUM)
    xtn2 = right_of("nmos", xs2n, passage, MINIMUM)
    xtn1 = right_of("nmos", xtn2, passage, MINIMUM)
    xrn2 = right_of("nmos", xtn1, passage, MINIMUM)
    xrn1 = right_of("nmos", xrn2, space, MINIMUM)
    # each pmos on a strap sits over its nmos
    xdp = block.device("pmos", xdz.activ.left, upper, **MINIMUM)
    ntap = block.device("ntap1", xdp.bbox.left - 0.3 - 1.0, upper, w="1u", l="1u")
    xip = block.device("pmos", xin.activ.left, upper, **MINIMUM)
    xbcut = block.device("pmos", xbz.activ.left, upper, **MINIMUM)
    xbs = block.device("pmos", xs1s.activ.left, upper, **starved)
    xs1p = block.device("pmos", xs1n.activ.left, upper, **MINIMUM)
    xs2p = block.device("pmos", xs2n.activ.left, upper, **MINIMUM)
    xtp2 = block.device("pmos", xtn2.activ.left, upper, **MINIMUM)
    xtp1 = block.device("pmos", xtn1.activ.left, upper, **MINIMUM)
    xrp1 = block.device("pmos", xrn2.activ.left, upper, **DOUBLE)
    xrp2 = block.device("pmos", xrn1.activ.left, upper, **DOUBLE)
    # straps between the rows, in the gap beside their devices
    def between(left, right):
        return (left.activ.right + right.activ.left) / 2

    straps = {}
    for net, x, nmos, pmos in [("delay", between(xdz, xin), [xin, xbn], xip),
                               ("sleep_cut", between(xbz, ptap), [xbz], xbcut),
                               ("armed", between(xs1s, xs1n), [xs1n], xs1p),
                               ("armed_b", between(xs1n, xs2n), [xs2n], xs2p),
                               ("ready", between(xs2n, xtn2), [xtn2], xtp2),
                               ("cmp", between(xtn2, xtn1), [xtn1], xtp1),
                               ("sleep", between(xtn1, xrn2), [xrn2], xrp1),
                               ("delay_b", xrn1.activ.right + passage / 2, [xrn1], xrp2)]:
        straps[net] = block.beside(x, nmos), block.beside(x, [pmos], below=False)
    right = straps["delay_b"][0][0] + TRACK / 2 + 0.21
    block.box("nwell", ntap.bbox.left, xdp.bbox.bottom, right, xbs.bbox.top)
    # one psd over the row, as deep as the wider pmos draw their own, so that no notch is left between them
    block.box("psd", xdp.activ.left - 0.18, xdp.activ.bottom - 0.3, xrp2.activ.right + 0.18, xbs.activ.top + 0.3)
    for net in ["sleep_cut", "armed_b", "ready", "cmp", "sleep"]:
        block.strap(*straps[net])
    # columns beside a strap of their own net join it on metal2
    block.jog(xdp.column(1, up=False), straps["delay"][0][0], -1)
    block.jog(xbs.column(1, up=False), straps["armed"][0][0], -1)
    for net, nmos, pmos in [("armed_b", xs1n, xs1p), ("ready", xs2n, xs2p)]:
        block.jog(nmos.column(1), straps[net][0][0], 1)
        block.jog(pmos.column(1, up=False), straps[net][0][0], -1)
    # the capacitor's island lands on armed over the blanking devices, its ground via clear of the pmos supply stubs
    island = xbz.activ.left + 0.25
    sink = range(len(xds.columns))
    block.track("delay", middle["delay"], [*(xds.column(k) for k in sink[1::2]), xdz.column(1), *straps["delay"]])
    block.track("armed", middle["armed"], [xbn.column(1), xbz.column(0), *straps["armed"]], reach=[island])
    block.track("stack", middle["stack"], [xtn2.column(1), xtn1.column(0)])
    block.track("rst", middle["rst"], [xrn2.column(1), xrn1.column(0)], [xrp2.column(1, up=False)], reach=[right])
    block.track("sense", middle["sense"], [xs1s.column(1, up=False), xs1n.column(0)])
    block.track("avss", middle["avss"], [*(xds.column(k) for k in sink[::2]), xdz.column(0), xin.column(0), xbn.column(0),
                                        xbz.column(1), ptap.tap(), end_tap.tap(), xs1s.column(0), xs2n.column(0), xtn2.column(0),
                                        xrn2.column(0), xrn1.column(1)], reach=[island - 1.12])
    block.track("avdd", middle["avdd"], [], [ntap.tap(), xdp.column(0, up=False), xip.column(1, up=False),
                                            xbcut.column(0, up=False), xs1p.column(0, up=False), xs2p.column(0, up=False),
                                            xtp2.column(0, up=False), xtp1.column(1, up=False), xrp1.column(0, up=False)])
    block.track("charge", middle["charge"], [], [xbcut.column(1, up=False), xbs.column(0, up=False)])
    block.track("fire_b", middle["fire_b"], [xtn1.column(1)], [xtp2.column(1, up=False), xtp1.column(0, up=False)])
    block.track("rise", middle["rise"], [], [xrp1.column(1, up=False), xrp2.column(0, up=False)])
    block.track("delay_b", middle["delay_b"], [xin.column(1), *straps["delay_b"]], [xip.column(0, up=False)])
    # gate channels; fire_b returns to its pull-up above the pmos
    bottom = {"vbn": -0.6, "cmp": -0.6, "sleep": -1.1}
    block.track("vbn", bottom["vbn"], [block.gate(xds), block.gate(xs1s)])
    block.track("cmp", bottom["cmp"], [straps["cmp"][0]], reach=[right])
    block.track("sleep", bottom["sleep"], [block.gate(xdz), straps["sleep_cut"][0], straps["sleep"][0]])
    top = {"vbp": upper + 0.8, "fire_b": upper + 1.3}
    block.track("vbp", top["vbp"], [block.gate(xbs, below=False)])
    block.track("fire_b", top["fire_b"], [block.gate(xdp, below=False), xtp2.column(1, up=False)])
    capacitor(block, island, 0.3, blanking, middle["armed"], middle["avss"])
    for net in ["avss", "avdd", "vbn", "sleep", "vbp"]:
        block.pin(net)
    for net in ["cmp", "rst"]:
        y, _, end = block.tracks[net][0]
        block.pin(net, end - TRACK / 2, y)
    # sleep_b reaches no device here; the port is kept for the level above
    block.box("metal3", 0.0, bottom["sleep"] - TRACK / 2, 0.8, bottom["sleep"] + TRACK / 2)
    block.pin("sleep_b", 0.3, bottom["sleep"])
    return block


BLOCKS = {
    "tally_input": input_stage,
    "tally_integrator": integrator,
    "tally_comparator": comparator,
    "tally_oneshot": oneshot,
}


def main():
    out = os.environ.get("OUT", "build/gds")
    names = os.environ.get("CELLS", " ".join(BLOCKS)).split()
    os.makedirs(out, exist_ok=True)
    for name in names:
        block = BLOCKS[name]()
        block.cell.write(os.path.join(out, name + ".gds"))


main()
