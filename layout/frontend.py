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
CONTACT_TO_ACTIV = 0.14

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def layer(name):
    return layout.layer(*LAYERS[name])


class Device:
    def __init__(self, block, kind, x, y, params):
        variant = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        if variant is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev")
        self.bbox = variant.dbbox().moved(x, y)
        self.instance = block.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))
        columns = {(b.left, b.bottom, b.right, b.top) for b in (s.dbbox() for s in variant.shapes(layer("metal1")).each())}
        self.columns = [db.DBox(*c).moved(x, y) for c in sorted(columns)]
        self.gates = sorted((s.dbbox().moved(x, y) for s in variant.shapes(layer("gatpoly")).each()),
                            key=lambda b: b.left)
        activ = db.DBox()
        for s in variant.shapes(layer("activ")).each():
            activ += s.dbbox()
        self.activ = activ.moved(x, y)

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

    def device(self, kind, x, y, **params):
        return Device(self, kind, x, y, params)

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
        side = -1 if below else 1
        edge = device.activ.bottom if below else device.activ.top
        near = edge + side * 0.2
        bar = CONTACT + 2 * POLY_AROUND_CONTACT
        far = near + side * bar
        left = device.gates[0].left
        right = device.gates[-1].right
        for finger in device.gates:
            self.box("gatpoly", finger.left, finger.center().y, finger.right, near)
        middle = (left + right) / 2
        self.box("gatpoly", min(left, middle - bar / 2), near, max(right, middle + bar / 2), far)
        y = near + side * bar / 2
        self.square("cont", middle, y, CONTACT)
        return middle, y, side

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

    def pin(self, net, x=None, y=None):
        if x is None:
            y, x, _ = self.tracks[net][0]
            x += TRACK / 2
        self.box("metal3.pin", x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
        self.cell.shapes(layer("metal3.pin")).insert(db.DText(net, db.DTrans(x, y)))


def row(block, kind, sizes, x, y, gap=0.6):
    devices = []
    for size in sizes:
        device = block.device(kind, x, y, **size)
        shift = device.activ.left - x
        if shift:
            device.instance.delete()
            device = block.device(kind, x - shift, y, **size)
        devices.append(device)
        x = device.bbox.right + gap
    return devices


def capacitor(block, x, y, side, node, plate):
    # node on the top plate, brought out on TopMetal1 to a via stack beside the bottom plate;
    # the bottom plate on avss lies under the node's plate and shields it from the wires below
    device = block.device("cmim", x, y, w=f"{side}u", l=f"{side}u")
    middle = y + side / 2
    island = x + side + 0.6 + 0.21 + 0.31
    block.box("topmetal1", x + side / 2, middle - 0.82, island + 0.63, middle + 0.82)
    block.square("topvia1", island, middle, 0.42)
    block.square("metal5", island, middle, 0.62)
    block.via(island, node, "metal3", "metal5", long=["metal4"])
    block.box("metal5", island - 0.31, middle, island + 0.31, node)
    block.via(island - 1.12, plate, "metal3", "metal5", long=["metal4"])
    return device, island


def integrator():
    block = Block("tally_integrator")
    minimum = dict(w="0.15u", l="0.13u")
    double = dict(w="0.3u", l="0.13u")
    # middle channel: the node runs between avss and vreset, away from the drive nets
    middle = {net: 1.2 + k * PITCH for k, net in enumerate(["avss", "int", "vreset", "gate_b", "gate", "mid", "avdd"])}
    upper = max(middle.values()) + 0.9
    # the node's devices sit nearest the capacitor, the reset drive farthest from it
    xm6, xm7, xm2, xm3 = row(block, "nmos", [minimum, minimum, double, minimum], 6.0, 0.0)
    xm1, xm8, xm5, xm4 = row(block, "pmos", [minimum, double, double, double], 6.0, upper, gap=0.0)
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
    capacitor(block, island - 4.17, middle["int"] - 1.525, 3.05, middle["int"], middle["avss"])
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


def input_stage():
    block = Block("tally_input")
    minimum = dict(w="0.15u", l="0.13u")
    di = dict(w="0.15u", l="6u")
    cascode = dict(w="0.15u", l="4u")
    middle = {net: 1.2 + k * PITCH for k, net in enumerate(
        ["det", "iref", "det_x", "ref_x", "int", "avss", "joined", "paths", "vreset"])}
    upper = max(middle.values()) + 0.9
    # the calibration carries the reference path's packet over to the detector path, so the block is
    # drawn mirror-symmetric about the joined diffusion: when one path counts, the other path's
    # drain node and every wire that the node drives see the same capacitance as in calibration
    axis = 12.0
    xm4, = row(block, "nmos", [minimum], axis - 6.9, upper)
    xm2, xm3, xm7, xm6 = chain(block, "nmos", [cascode, minimum, minimum, cascode], axis - 5.16, upper)
    xm8, = row(block, "nmos", [minimum], axis + 6.03, upper)
    # the two DI devices in one orientation, between dummies of their own length, with the common
    # node device under the joined diffusion
    xm9, = row(block, "nmos", [minimum], axis - 0.15, 0.0)
    di_dummy, xm1 = row(block, "nmos", [di, di], axis - 14.82, 0.0)
    xm5, di_dummy_end = row(block, "nmos", [di, di], axis + 1.32, 0.0)
    taps = [block.device("ptap1", x, y - 0.24, w="0.78u", l="0.78u")
            for x in (di_dummy.bbox.left - 1.4, di_dummy_end.bbox.right + 0.6) for y in (0.0, upper)]
    dummies = [di_dummy, di_dummy_end]
    block.track("det", middle["det"], [xm1.column(0)])
    block.track("iref", middle["iref"], [xm5.column(0)])
    block.track("det_x", middle["det_x"], [xm1.column(1)], [xm2.column(0, up=False)])
    block.track("ref_x", middle["ref_x"], [xm5.column(1)], [xm6.column(1, up=False)])
    block.track("int", middle["int"], [xm9.column(1)])
    block.track("avss", middle["avss"], [t.tap() for t in taps[::2]] + [d.column(i) for d in dummies for i in (0, 1)],
                [t.tap() for t in taps[1::2]])
    block.track("joined", middle["joined"], [xm9.column(0)], [xm3.column(1, up=False)])
    # the two drain nodes share one track height, mirror images either side of the axis
    block.track("det_c", middle["paths"], [], [xm4.column(1, up=False), xm3.column(0, up=False)])
    block.track("ref_c", middle["paths"], [], [xm7.column(1, up=False), xm8.column(0, up=False)])
    block.track("vreset", middle["vreset"], [], [xm4.column(0, up=False), xm8.column(1, up=False)])
    # gate channels
    bottom = {net: -1.2 - k * PITCH for k, net in enumerate(["vb", "avdd", "avss"])}
    block.track("vb", bottom["vb"], [block.gate(xm1), block.gate(xm5)])
    block.track("avdd", bottom["avdd"], [block.gate(xm9)])
    block.track("avss", bottom["avss"], [block.gate(d) for d in dummies])
    top = {net: xm8.activ.top + 1.2 + k * PITCH for k, net in enumerate(["vbc", "run_b", "run", "cal", "cal_b"])}
    block.track("vbc", top["vbc"], [block.gate(xm2, below=False), block.gate(xm6, below=False)])
    block.track("run_b", top["run_b"], [block.gate(xm4, below=False)])
    block.track("run", top["run"], [block.gate(xm3, below=False)])
    block.track("cal", top["cal"], [block.gate(xm7, below=False)])
    block.track("cal_b", top["cal_b"], [block.gate(xm8, below=False)])
    block.link("avss", taps[-1].bbox.right + 0.8)
    for net in ["det", "iref", "int", "vreset", "vb", "vbc", "run", "run_b", "cal", "cal_b", "avdd", "avss"]:
        block.pin(net)
    return block


BLOCKS = {"tally_input": input_stage, "tally_integrator": integrator}


def main():
    out = os.environ.get("OUT", "build/gds")
    names = os.environ.get("CELLS", " ".join(BLOCKS)).split()
    os.makedirs(out, exist_ok=True)
    for name in names:
        block = BLOCKS[name]()
        block.cell.write(os.path.join(out, name + ".gds"))


main()
