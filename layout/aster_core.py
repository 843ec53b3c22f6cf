import os
import sys

import klayout.db as db

KIT = os.environ["KLAYOUT_PATH"]
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"

# device sizes in um, the same as the schematics in circuit/
SIZES = {
    "m0": dict(finger=10, length=0.13, fingers=42),
    "cin": dict(w=60, l=60),
    "rbias": dict(w=0.5, l=5),
    # cascode segments: the first two alone, the others in 7.5 um fingers, with an eighth's fingers for each band
    "first_1g9": dict(finger=6.9, length=0.13, fingers=1),
    "first_2g4": dict(finger=6.9, length=0.13, fingers=1),
    "first_3g5": dict(finger=6.3, length=0.13, fingers=1),
    "first_5g2": dict(finger=5.7, length=0.13, fingers=2),
    "second_1g9": dict(finger=7, length=0.13, fingers=1),
    "second_2g4": dict(finger=7, length=0.13, fingers=1),
    "second_3g5": dict(finger=7, length=0.13, fingers=1),
    "second_5g2": dict(finger=7, length=0.13, fingers=2),
    "segment": dict(finger=7.5, length=0.13),
    "eighth": dict(g1g9=1, g2g4=1, g3g5=1, g5g2=2),
    "pullup_1": dict(finger=4, length=0.13, fingers=1),
    "pullup_2": dict(finger=8, length=0.13, fingers=1),
    "pullup_4": dict(finger=8, length=0.13, fingers=2),
    # gate networks by share in eighths, the resistors folded once with l for one stripe
    "rdown_1": dict(device="rhigh", w=0.5, l=17.4, bends=1, space=0.7),
    "rdown_2": dict(device="rhigh", w=0.5, l=8.4, bends=1, space=0.7),
    "rdown_4": dict(device="rhigh", w=0.5, l=3.9, bends=1, space=0.7),
    "rup_1": dict(device="rhigh", w=0.5, l=19.9, bends=1, space=0.7),
    "rup_2": dict(device="rhigh", w=0.5, l=9.65, bends=1, space=0.7),
    "rup_4": dict(device="rhigh", w=0.5, l=4.525, bends=1, space=0.7),
    "cbypass_1": dict(w=11.3, l=11.3),
    "cbypass_2": dict(w=16, l=16),
    "cbypass_4": dict(w=22.6, l=22.6),
    "cflo": dict(w=28.2, l=26.8),
    "clo": dict(w=29.5, l=26),
    "cfhi": dict(w=6.5, l=6.5),
    "chi": dict(w=22.3, l=21),
    "swlo": dict(finger=30, length=0.13, fingers=8),
    "swhi": dict(finger=30, length=0.13, fingers=10),
    "rtank": dict(w=0.5, l=38),
    "ccouple": dict(w=26, l=26),
    "rfollower": dict(w=0.5, l=20),
    "follower": dict(finger=25, length=0.13, fingers=8),
    "sink": dict(finger=24, length=0.26, fingers=6),
    "cout": dict(w=58, l=58),
    "rseries": dict(w=20, l=1.65),
    "rdrain": dict(w=20, l=1.6),
    "csink": dict(w=27, l=27),
    "rsink": dict(w=0.5, l=5),
}

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = range(6)


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.frame = db.DCplxTrans()
        self.pullups = {}

    def rect(self, layer, x0, y0, x1, y1, cell=None):
        box = db.DBox(x0, y0, x1, y1)
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(box if cell else self.frame * box)

    def metal(self, level, x0, y0, x1, y1, cell=None):
        self.rect(METALS[level], x0, y0, x1, y1, cell)

    def pcell(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})

    def place(self, child, x, y, mirror=False, rotation=0, cell=None):
        trans = db.DCplxTrans(1, rotation, mirror, x, y)
        (cell or self.top).insert(db.DCellInstArray(child.cell_index(), trans if cell else self.frame * trans))
        return trans * child.dbbox()

    def cuts(self, layer, x0, y0, x1, y1, size, space, cell=None):
        """fill a box with square cuts, centred on the 5 nm grid, at least one"""
        pitch = size + space
        nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
        ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
        sx = round(round((x0 + x1 - nx * pitch + space) / 0.01) * 0.005, 3)
        sy = round(round((y0 + y1 - ny * pitch + space) / 0.01) * 0.005, 3)
        for i in range(nx):
            for j in range(ny):
                x, y = round(sx + i * pitch, 3), round(sy + j * pitch, 3)
                self.rect(layer, x, y, x + size, y + size, cell)

    def stack(self, x0, y0, x1, y1, low, high, cell=None):
        """metal from level low to high over one box, with the vias between"""
        for level in range(low, high + 1):
            self.metal(level, x0, y0, x1, y1, cell)
        for level in range(low, high):
            if level == M5:
                self.cuts(VIAS[level], x0 + 0.42, y0 + 0.42, x1 - 0.42, y1 - 0.42, 0.42, 0.42, cell)
            else:
                self.cuts(VIAS[level], x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.19, 0.29, cell)

    def label(self, text, level, x0, y0, x1, y1):
        number = METALS[level][0]
        self.metal(level, x0, y0, x1, y1)
        self.rect((number, 2), x0, y0, x1, y1)
        centre = self.frame * db.DPoint((x0 + x1) / 2, (y0 + y1) / 2)
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DText(text, db.DTrans(centre.x, centre.y)))

    def ring(self, x0, y0, x1, y1, cell=None):
        """substrate ties around a box, in four kit ptap1 pieces joined in Metal1"""
        t = 0.78
        across = self.pcell("ptap1", w=f"{x1 - x0 + 2 * t:.3f}u", l=f"{t}u")
        up = self.pcell("ptap1", w=f"{t}u", l=f"{y1 - y0 - 1.0:.3f}u")
        self.place(across, x0 - t, y0 - t, cell=cell)
        self.place(across, x0 - t, y1, cell=cell)
        self.place(up, x0 - t, y0 + 0.5, cell=cell)
        self.place(up, x1, y0 + 0.5, cell=cell)
        for x in (x0 - t, x1):
            self.metal(M1, x + 0.17, y0 - 0.5, x + t - 0.17, y1 + 0.5, cell)
        return db.DBox(x0 - t, y0 - t, x1 + t, y1 + t)

    def row(self, name, finger, length, groups, dummies=False, device="nmos"):
        """one row of fingers with shared diffusion: groups of (fingers, gate, drain), sources on the even strips

        The source bus runs in Metal2 over the lower half of the fingers, the drain buses over the upper half,
        and each gate group has its own poly bar above the row."""
        cell = self.layout.create_cell(name)
        count = sum(g[0] for g in groups) + 2 * dummies
        device = self.pcell(device, w=f"{finger * count:.3f}u", l=f"{length}u", ng=count)
        self.place(device, 0, 0, cell=cell)
        # the kit's pmos draws some strips and gates twice
        strips = sorted({s.dbbox().center().x for s in device.each_shape(self.layout.layer(*METALS[M1]))})
        gates = sorted({(s.dbbox().left, s.dbbox().right) for s in device.each_shape(self.layout.layer(*POLY))})
        half = finger / 2
        info = dict(cell=cell, source=None, drains={}, gates={}, width=device.dbbox().width(), height=finger)

        # strips widened for the vias
        for x in strips:
            self.metal(M1, x - 0.125, 0, x + 0.125, finger, cell)

        # source bus
        active = strips[dummies:len(strips) - dummies]
        sources = active[0::2]
        for x in sources:
            self.cuts(VIAS[M1], x - 0.095, 0.15, x + 0.095, half - 0.2, 0.19, 0.22, cell)
        bus = db.DBox(sources[0] - 0.15, 0.1, sources[-1] + 0.15, half - 0.15)
        self.metal(M2, bus.left, bus.bottom, bus.right, bus.top, cell)
        info["source"] = bus

        # drain buses and gate bars, group by group
        first = dummies
        for fingers, gate, drain in groups:
            drains = strips[first + 1:first + fingers + 1:2]
            for x in drains:
                self.cuts(VIAS[M1], x - 0.095, half + 0.2, x + 0.095, finger - 0.15, 0.19, 0.22, cell)
            box = db.DBox(drains[0] - 0.15, half + 0.15, drains[-1] + 0.15, finger - 0.1)
            self.metal(M2, box.left, box.bottom, box.right, box.top, cell)
            info["drains"].setdefault(drain, []).append(box)
            left, right = gates[first][0] - 0.085, gates[first + fingers - 1][1] + 0.085
            for g0, g1 in gates[first:first + fingers]:
                self.rect(POLY, g0, finger, g1, finger + 0.25, cell)
            self.rect(POLY, left, finger + 0.25, right, finger + 0.61, cell)
            self.metal(M1, left, finger + 0.25, right, finger + 0.61, cell)
            self.cuts(CONT, left + 0.07, finger + 0.35, right - 0.07, finger + 0.51, 0.16, 0.18, cell)
            self.cuts(VIAS[M1], left + 0.05, finger + 0.335, right - 0.05, finger + 0.525, 0.19, 0.22, cell)
            bar = db.DBox(left + 0.03, finger + 0.25, right - 0.03, finger + 1.0)
            self.metal(M2, bar.left, bar.bottom, bar.right, bar.top, cell)
            info["gates"].setdefault(gate, []).append(bar)
            first += fingers

        # dummies, gate and both sides on the source
        if dummies:
            for end in (0, len(gates) - 1):
                g0, g1 = gates[end]
                centre = (g0 + g1) / 2
                outer, inner = (strips[0], strips[1]) if end == 0 else (strips[-1], strips[-2])
                self.rect(POLY, g0, -0.25, g1, 0, cell)
                self.rect(POLY, centre - 0.15, -0.61, centre + 0.15, -0.25, cell)
                self.rect(CONT, centre - 0.08, -0.51, centre + 0.08, -0.35, cell)
                self.metal(M1, min(outer, inner) - 0.125, -0.61, max(outer, inner) + 0.125, 0, cell)
        return info

    def lay(self, row, trans):
        """place a row and give its buses and gate bars where they land"""
        self.top.insert(db.DCellInstArray(row["cell"].cell_index(), self.frame * trans))
        return dict(box=trans * row["cell"].dbbox(), source=trans * row["source"],
                    drains={net: [trans * box for box in boxes] for net, boxes in row["drains"].items()},
                    gates={net: [trans * box for box in boxes] for net, boxes in row["gates"].items()})

    def resistor(self, size, x, y, rotation=0):
        """a kit poly resistor with its origin at (x, y), and its two contact pads, each with a Via1 up to Metal2

        A resistor with an odd number of bends has both pads at the bottom, the far one at the last stripe."""
        bends, device = size.get("bends", 0), size.get("device", "rppd")
        if bends:
            cell = self.pcell(device, w=f"{size['w']}u", l=f"{size['l']}u", b=bends, ps=f"{size['space']}u")
            ends = [(0, -0.43), (bends * (size["w"] + size["space"]), -0.43)]
        else:
            cell = self.pcell(device, w=f"{size['w']}u", l=f"{size['l']}u")
            ends = [(0, -0.43), (0, size["l"] + 0.13)]
        self.place(cell, x, y, rotation=rotation)
        trans = db.DCplxTrans(1, rotation, False, x, y)
        pads = [trans * db.DBox(left + 0.02, bottom, left + 0.48, bottom + 0.3) for left, bottom in ends]
        for pad in pads:
            self.cuts(VIAS[M1], pad.left, pad.bottom, pad.right, pad.top, 0.19, 0.22)
            self.metal(M2, pad.left, pad.bottom, pad.right, pad.top)
        return pads

    def cap(self, size, x, y):
        """a kit cap_cmim with its MIM corner at (x, y); gives the top plate's TopMetal1, which the PCell insets"""
        cell = self.pcell("cmim", w=f"{size['w']}u", l=f"{size['l']}u")
        self.place(cell, x, y)
        plate = cell.dbbox_per_layer(self.layout.layer(*METALS[TM1]))
        return db.DBox(x, y, x + size["w"], y + size["l"]), shifted(plate, x, y)

    def network(self, share, enable, x, base, channel):
        """the gate network of one segment in a column from x, above the band's substrate and supply buses at base

        The pull-up lies on its side in the band's well above the supply bus, the two folded resistors above it with
        their pads at one level, and the bypass capacitor above them. The gate rises in Metal3 at the column's left
        edge from its channel to the capacitor."""
        pullup, down, up, bypass = (SIZES[f"{name}_{share}"] for name in ("pullup", "rdown", "rup", "cbypass"))
        width = column_width(share)

        # pull-up, source down to the supply bus and drain up to the gate node
        if share not in self.pullups:
            self.pullups[share] = self.row(f"{self.name}_pullup_{share}", pullup["finger"], pullup["length"],
                                           [(pullup["fingers"], "gate", "drain")], device="pmos")
        row = self.pullups[share]
        y = base + 3.5
        device = self.lay(row, db.DCplxTrans(1, 90, False, x + 2 + pullup["finger"], y))
        source, drain = device["source"], device["drains"]["drain"][0]
        self.metal(M2, source.left, base + 2.0, source.right, source.top)
        self.stack(drain.left, drain.bottom, drain.left + 1.2, drain.top, M2, M3)
        bar = device["gates"]["gate"][0]
        self.label(enable, M2, bar.left, bar.bottom, bar.right, bar.top)

        # resistors, the pull-up's supply pad left and the lower leg's ground pad right
        level = base + 7.0
        supply, up_pad = self.resistor(up, x + 4.0, level)
        down_pad, ground = self.resistor(down, x + 6.6, level)

        # gate node in Metal3 along the pads
        self.stack(up_pad.left, level - 0.43, down_pad.right, level - 0.13, M2, M3)
        self.metal(M3, x + 0.2, level - 0.58, down_pad.right, level + 0.02)
        self.metal(M3, drain.left, drain.bottom, drain.left + 1.2, level + 0.02)

        # supply pad under the gate node and down to the supply bus in Metal4
        self.metal(M2, supply.left, level - 2.0, supply.right, supply.top)
        self.stack(supply.left - 0.09, level - 2.0, supply.right + 0.05, level - 1.0, M2, M4)
        self.metal(M4, supply.left - 0.09, base + 2.0, supply.right + 0.05, level - 1.0)
        self.stack(supply.left - 0.09, base + 2.0, supply.right + 0.05, base + 2.78, M2, M4)

        # bypass capacitor, its top plate on the gate riser and its bottom plate down to the substrate bus
        height = max(down["l"], up["l"]) + 0.7
        cap_y = level + height + 2.2
        cap, plate = self.cap(bypass, x + width - bypass["w"], cap_y)
        self.metal(M3, x + 0.2, channel, x + 0.8, cap_y - 1.1)
        self.stack(x + 0.2, channel, x + 0.8, channel + 0.8, M3, M4)
        self.stack(x + 0.2, cap_y - 3.1, x + 2.2, cap_y - 1.1, M3, TM1)
        self.metal(TM1, x + 0.2, cap_y - 3.1, x + 2.2, plate.bottom + 1.5)
        self.stack(cap.right - 2, base, cap.right, base + 1.2, M2, M5)
        self.metal(M5, cap.right - 2, base, cap.right, cap.bottom)

        # lower leg's ground pad across to the bottom plate's strap
        self.stack(ground.left, level - 1.3, ground.left + 0.6, level - 0.13, M2, M5)
        self.metal(M5, ground.left, level - 1.3, cap.right - 2, level - 0.13)
        return cap.top

    def box(self, level, box):
        self.metal(level, box.left, box.bottom, box.right, box.top)

    def tie(self, bus, ring_left):
        """a source bus in Metal2 run out to the left side of its ring, with Via1 down to the ring's Metal1"""
        self.metal(M2, ring_left + 0.1, bus.bottom, bus.left, bus.top)
        self.cuts(VIAS[M1], ring_left + 0.22, bus.bottom + 0.1, ring_left + 0.56, bus.top - 0.1, 0.19, 0.22)

    def tank_switch(self, drain, gate, x, y, plate):
        """a tank switch on its side in its own ring, fingers running right from x and the gate bar at the right end

        The sources are tied to the ring's left side, and the drain bus rises in Metal5 to plate, the bottom edge of
        the switched capacitor above it."""
        size = SIZES[drain]
        row = self.row(f"{self.name}_{drain}", size["finger"], size["length"], [(size["fingers"], gate, drain)])
        switch = self.lay(row, db.DCplxTrans(1, 270, False, x, y + row["width"]))
        box = switch["box"]
        ring = self.ring(box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)
        self.tie(switch["source"], ring.left)
        bus = switch["drains"][drain][0]
        self.stack(bus.left, bus.bottom, bus.right, bus.top, M2, M5)
        self.metal(M5, bus.left, bus.bottom, bus.right, plate - 0.5)
        bar = switch["gates"][gate][0]
        self.label(gate, M2, bar.left, bar.bottom, bar.right, bar.top)
        return ring, bus

    def ground(self, pad, ring):
        """a resistor pad below a ring joined in Metal2 to the ring's right side, with Via1 down to its Metal1"""
        x0, x1 = ring.right - 0.6, ring.right - 0.2
        self.metal(M2, min(x0, pad.left), pad.bottom, max(x1, pad.right), pad.top)
        self.metal(M2, x0, pad.bottom, x1, ring.bottom + 1.5)
        self.cuts(VIAS[M1], x0 + 0.04, ring.bottom + 0.3, x1 - 0.02, ring.bottom + 1.4, 0.19, 0.22)


def save(block):
    os.makedirs(OUT, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    block.layout.write(os.path.join(OUT, block.name + ".gds"), options)


def column_width(share):
    return max(SIZES[f"cbypass_{share}"]["w"], 10.6)


def shifted(box, x, y):
    return db.DBox(box.left + x, box.bottom + y, box.right + x, box.top + y)


def lna_gm():
    b = Block("lna_gm")
    m0 = SIZES["m0"]
    row = b.row("lna_gm_m0", m0["finger"], m0["length"], [(m0["fingers"], "gate", "CASC")], dummies=True)
    b.place(row["cell"], 0, 0)
    width, height = row["width"], row["height"]

    # source to DEG and drain to CASC, doubled in Metal3
    deg = row["source"]
    casc = row["drains"]["CASC"][0]
    for box in (deg, casc):
        b.stack(box.left, box.bottom, box.right, box.top, M2, M3)
    b.label("DEG", M3, deg.left, deg.bottom, deg.right, deg.top)
    b.label("CASC", M3, casc.left, casc.bottom, casc.right, casc.top)

    # gate bar up to Metal5, which runs on into the bottom plate of Cin
    gate = row["gates"]["gate"][0]
    b.stack(gate.left, gate.bottom, gate.right, gate.top, M2, M5)
    guard = b.ring(-0.5, -1.1, width + 0.5, height + 1.5)

    cin = SIZES["cin"]
    cap_x = width / 2 - cin["w"] / 2
    cap_y = guard.top + 1.0 + 0.6
    _, top = b.cap(cin, cap_x, cap_y)
    b.metal(M5, gate.left, gate.bottom, gate.right, cap_y)
    b.label("LG_OUT", TM1, top.left, top.bottom, top.right, top.top)

    # bias feed beside the ring, its top contact level with the gate bar
    rb = SIZES["rbias"]
    resistor = b.pcell("rppd", w=f"{rb['w']}u", l=f"{rb['l']}u")
    rx = guard.left - 1.5 - rb["w"]
    ry = gate.center().y - 0.28 - rb["l"]
    b.place(resistor, rx, ry)
    top_pad = db.DBox(rx + 0.02, ry + rb["l"] + 0.13, rx + 0.48, ry + rb["l"] + 0.43)
    bottom_pad = db.DBox(rx + 0.02, ry - 0.43, rx + 0.48, ry - 0.13)
    b.cuts(VIAS[M1], top_pad.left + 0.06, top_pad.bottom + 0.055, top_pad.right - 0.06, top_pad.top - 0.055, 0.19, 0.22)
    b.metal(M2, top_pad.left, gate.bottom, gate.left + 0.5, gate.top)
    b.cuts(VIAS[M1], bottom_pad.left + 0.06, bottom_pad.bottom + 0.055, bottom_pad.right - 0.06, bottom_pad.top - 0.055, 0.19, 0.22)
    b.metal(M2, bottom_pad.left, bottom_pad.bottom - 0.5, bottom_pad.right, bottom_pad.top)
    b.label("VB_GM", M2, bottom_pad.left, bottom_pad.bottom - 0.5, bottom_pad.right, bottom_pad.top)

    # substrate ties strapped up to Metal3 along the ring's bottom, beside DEG, for the return through VSS_RF
    b.stack(guard.left + 0.2, guard.bottom + 0.17, guard.right - 0.2, guard.bottom + 0.61, M1, M3)
    b.label("VSS", M3, guard.left + 0.2, guard.bottom + 0.17, guard.right - 0.2, guard.bottom + 0.61)
    return b


def lna_cascode_bank():
    b = Block("lna_cascode_bank")
    gap, offset = 4.5, 0.5
    segment = SIZES["segment"]

    # each band in one row of its segments, beside its first two segments in finger widths of their own
    bands = [("1g9", "LOAD_LO", db.DCplxTrans()), ("2g4", "LOAD_LO", db.DCplxTrans(1, 180, True, 0, 0)),
             ("3g5", "LOAD_HI", db.DCplxTrans(1, 0, True, 0, 0)), ("5g2", "LOAD_HI", db.DCplxTrans(1, 180, False, 0, 0))]
    rows = {}
    for band, load, _ in bands:
        eighth = SIZES["eighth"][f"g{band}"]
        groups = [(4 * eighth, f"g{band}_4", load), (2 * eighth, f"g{band}_2", load)]
        main = b.row(f"lna_cascode_bank_{band}", segment["finger"], segment["length"], groups)
        alone = []
        for order, gate in (("first", f"g{band}"), ("second", f"g{band}_1")):
            size = SIZES[f"{order}_{band}"]
            alone.append(b.row(f"lna_cascode_bank_{band}_{order}", size["finger"], size["length"],
                               [(size["fingers"], gate, load)]))
        rows[band] = (*alone, main)
    reach = {band: gap + sum(row["width"] + 1.2 for row in band_rows) - 0.7 for band, band_rows in rows.items()}
    left, right = max(reach["1g9"], reach["3g5"]), max(reach["2g4"], reach["5g2"])
    height = offset + segment["finger"] + 1.5
    b.ring(-left, -height, right, height)

    # rows mirrored about CASC, the low band loads above and the high band loads below
    base = height + 6.3
    strip, tall = {}, 0
    for band, load, frame in bands:
        b.frame = frame
        first, second, main = rows[band]
        x = -gap - main["width"]
        x_second = x - 1.2 - second["width"]
        devices = [b.lay(first, db.DCplxTrans(1, 0, False, x_second - 1.2 - first["width"], offset)),
                   b.lay(second, db.DCplxTrans(1, 0, False, x_second, offset)),
                   b.lay(main, db.DCplxTrans(1, 0, False, x, offset))]
        for device in devices:
            source = device["source"]
            b.stack(source.left, source.bottom, source.right, source.top, M2, M3)
            for drain in device["drains"][load]:
                b.stack(drain.left, drain.bottom, drain.right, drain.top, M2, M4)
        b.metal(M3, devices[0]["source"].left, 0, 0, offset + 2.75)
        b.metal(M4, devices[0]["drains"][load][0].left, offset + 3.95, 0, offset + 5.8)

        # gate networks in columns outward from the ring, each fed by its own Metal4 channel
        side = left if band in ("1g9", "3g5") else right
        column = -side - 0.78 - 1.5
        gates = [f"g{band}", f"g{band}_1", f"g{band}_2", f"g{band}_4"]
        for n, (gate, share) in enumerate(zip(gates, (1, 1, 2, 4))):
            column -= column_width(share) + (2 if n else 0)
            channel = height + 1.1 + 1.2 * n
            bar = next(device["gates"][gate][0] for device in devices if gate in device["gates"])
            centre, half = bar.center().x, min(0.3, bar.width() / 2)
            b.stack(centre - half, bar.bottom, centre + half, bar.top, M2, M3)
            b.metal(M3, centre - half, bar.bottom, centre + half, channel + 0.8)
            b.stack(centre - half, channel, centre + half, channel + 0.8, M3, M4)
            b.metal(M4, column + 0.2, channel, centre + half, channel + 0.8)
            enable = "EN_" + gate[1:].upper() + "_N"
            tall = max(tall, b.network(share, enable, column, base, channel))
        strip[band] = column

        # substrate and supply buses under the columns, the substrate bus tied down to the ring
        b.place(b.pcell("ptap1", w=f"{-0.5 - column:.3f}u", l="0.78u"), column, base + 0.21)
        b.stack(column, base, 0, base + 1.2, M1, M2)
        # supply bus, in Metal1 and Metal2 only under the columns, as the tank ties cross it below CASC
        inner = -side - 0.78 - 1.5
        b.stack(column, base + 2.0, inner, base + 2.78, M1, M2)
        b.metal(M4, column, base + 2.0, 0, base + 2.78)

        # one well for the band's pull-ups, its tap drawn by hand as the kit's ntap1 adds an nBuLay
        # that extraction reads as a deep n-well
        b.rect(NWELL, column - 0.3, base + 1.7, inner + 0.3, base + 5.2)
        b.rect(ACTIV, column, base + 2.0, inner, base + 2.78)
        b.cuts(CONT, column + 0.07, base + 2.07, inner - 0.07, base + 2.71, 0.16, 0.18)
        edge = -side - 0.78
        b.metal(M1, edge + 0.17, height, edge + 0.61, base + 0.6)
    b.frame = db.DCplxTrans()
    b.label("VSS", M1, strip["1g9"], base, strip["1g9"] + 10, base + 1.2)
    b.label("VDD", M4, strip["1g9"], base + 2.0, strip["1g9"] + 10, base + 2.78)

    # supply buses joined round the left end
    supply = min(strip["1g9"], strip["3g5"]) - 1.5
    for y in (base + 2.0, -base - 2.78):
        b.metal(M4, supply, y, strip["1g9"] if y > 0 else strip["3g5"], y + 0.78)
        b.stack(supply, y, supply + 0.8, y + 0.78, M3, M4)
    b.metal(M3, supply, -base - 2.78, supply + 0.8, base + 2.78)
    b.label("CASC", M3, -gap, -offset - 2.75, gap, offset + 2.75)

    # loads down the middle in TopMetal1 to the tanks below the networks
    tank = 3.5 - tall
    b.stack(-3.8, offset + 3.95, -1.8, offset + 5.8, M4, TM1)
    b.metal(TM1, -3.8, tank - 11, -1.8, offset + 5.8)
    b.label("LOAD_LO", TM1, -3.8, -offset - 3, -1.8, offset + 3)
    b.stack(1.8, -offset - 5.8, 3.8, -offset - 3.95, M4, TM1)
    b.metal(TM1, 1.8, tank - 11, 3.8, -offset - 3.95)
    b.label("LOAD_HI", TM1, 1.8, tank - 4, 3.8, tank + 4)

    # low tank: fixed and switched capacitors under LOAD_LO, the switch under its capacitor
    clo, clo_top = b.cap(SIZES["clo"], -7 - SIZES["clo"]["w"], tank - 16 - SIZES["clo"]["l"])
    cflo, cflo_top = b.cap(SIZES["cflo"], clo.left - 3 - SIZES["cflo"]["w"], tank - 16 - SIZES["cflo"]["l"])
    b.metal(TM1, clo_top.right - 2, clo_top.top - 2, -2, tank - 8)
    b.metal(TM1, cflo_top.right - 2, tank - 25, clo_top.left + 2, tank - 20)
    ring, drain = b.tank_switch("swlo", "CAP_LO_EN", clo.left - 6, tank - 52, clo.bottom)
    b.metal(M1, -11, ring.top - 0.6, -10.2, -base - 0.6)
    # fixed capacitor's bottom plate down onto the top of the switch's ring
    b.stack(ring.left + 0.2, ring.top - 0.6, cflo.right - 0.2, ring.top - 0.2, M1, M5)
    b.metal(M5, ring.left + 0.2, ring.top - 0.6, cflo.right - 0.2, cflo.bottom - 0.5)
    # 20 kohm from the switched plate to VSS, laid flat under the switch
    pads = b.resistor(SIZES["rtank"], -2.5, tank - 60, rotation=90)
    near, far = sorted(pads, key=lambda pad: -pad.left)
    b.ground(near, ring)
    b.stack(far.left - 0.3, tank - 60.6, far.right + 0.5, tank - 59.4, M2, M3)
    b.metal(M3, far.left - 0.3, tank - 62, far.right + 0.5, tank - 59.4)
    b.metal(M3, far.left - 0.3, tank - 62, drain.left + 1, tank - 61.2)
    b.metal(M3, drain.left + 0.2, tank - 62, drain.left + 1, drain.top)

    # high tank, the same way
    chi, chi_top = b.cap(SIZES["chi"], 7, tank - 16 - SIZES["chi"]["l"])
    b.metal(TM1, 2, chi_top.top - 2, chi_top.left + 2, tank - 8)
    # fixed capacitor beside the landing, its bottom plate on the Metal1 strip that joins the rings
    cfhi, cfhi_top = b.cap(SIZES["cfhi"], 12.6, tank - 13)
    b.metal(TM1, 2, tank - 11, cfhi_top.left + 2, tank - 8)
    b.metal(M5, 10.2, cfhi.bottom + 1, cfhi.left, cfhi.top - 1)
    b.stack(10.2, cfhi.bottom + 1, 11, cfhi.top - 1, M1, M5)
    ring, drain = b.tank_switch("swhi", "CAP_HI_EN", 5, tank - 48, chi.bottom)
    b.metal(M1, 10.2, ring.top - 0.6, 11, -base - 0.6)
    pads = b.resistor(SIZES["rtank"], 6 + SIZES["rtank"]["l"], tank - 56, rotation=90)
    near, far = sorted(pads, key=lambda pad: pad.left)
    b.stack(near.left - 0.2, tank - 56.6, near.right + 0.2, tank - 55.4, M2, M3)
    b.metal(M3, near.left - 0.2, tank - 56.6, drain.left + 1, tank - 55.4)
    b.metal(M3, drain.left + 0.2, tank - 56.6, drain.left + 1, drain.top)
    b.ground(far, ring)
    return b


def lna_buffer():
    b = Block("lna_buffer")
    follower, sink = SIZES["follower"], SIZES["sink"]
    offset = 0.5
    couple_x, couple_y = -1.5, 15

    # followers mirrored about OUT_INT, low branch above and high branch below, sources facing
    rows = b.row("lna_buffer_follower", follower["finger"], follower["length"], [(follower["fingers"], "gate", "drain")])
    width = rows["width"]
    up = db.DCplxTrans(1, 0, False, 0, offset)
    down = db.DCplxTrans(1, 0, True, 0, -offset)
    b.place(rows["cell"], 0, offset)
    b.place(rows["cell"], 0, -offset, mirror=True)
    guard = b.ring(-0.5, -follower["finger"] - offset - 1.5, width + 0.5, follower["finger"] + offset + 1.5)
    source = rows["source"]
    out = db.DBox(source.left, -offset - source.top, source.right, offset + source.top)
    b.stack(out.left, out.bottom, out.right, out.top, M2, M4)

    # drains to a bar on the left in Metal4, which runs up and down to the bottom plates of the sink coupling caps
    sink_cap_y = couple_y + SIZES["ccouple"]["l"] + 5.5
    for trans in (up, down):
        drain = trans * rows["drains"]["drain"][0]
        b.stack(drain.left, drain.bottom, drain.right, drain.top, M2, M3)
        b.metal(M3, -4, drain.bottom, drain.left, drain.top)
        b.stack(-4, drain.bottom, -2, drain.top, M3, M4)
    b.metal(M4, -4, -sink_cap_y - 2.5, -2, sink_cap_y + 2.5)

    # drain resistor on its side left of the bar, current running in x, VDD on its far side
    size = SIZES["rdrain"]
    drain_x = -5
    b.place(b.pcell("rppd", w=f"{size['w']}u", l=f"{size['l']}u"), drain_x, -size["w"] / 2, rotation=90)
    supply = db.DBox(drain_x - size["l"] - 0.43, -size["w"] / 2 + 0.02, drain_x - size["l"] - 0.13, size["w"] / 2 - 0.02)
    bar = db.DBox(drain_x + 0.13, -size["w"] / 2 + 0.02, drain_x + 0.43, size["w"] / 2 - 0.02)
    for pad in (supply, bar):
        b.cuts(VIAS[M1], pad.left, pad.bottom, pad.right, pad.top, 0.19, 0.22)
        b.box(M2, pad)
    b.metal(M2, bar.left, -size["w"] / 2, -2, size["w"] / 2)
    b.stack(-4, -size["w"] / 2, -2, size["w"] / 2, M2, M4)
    b.label("VDD", M2, supply.left - 2, -size["w"] / 2, supply.right, size["w"] / 2)

    # sinks on the right, sources facing and tied to their own ring
    sinks = b.row("lna_buffer_sink", sink["finger"], sink["length"], [(sink["fingers"], "gate", "OUT_INT")])
    sink_x = guard.right + 2.2
    sink_up = db.DCplxTrans(1, 0, False, sink_x, offset)
    sink_down = db.DCplxTrans(1, 0, True, sink_x, -offset)
    b.place(sinks["cell"], sink_x, offset)
    b.place(sinks["cell"], sink_x, -offset, mirror=True)
    sink_guard = b.ring(sink_x - 0.5, -sink["finger"] - offset - 1.5, sink_x + sinks["width"] + 0.5, sink["finger"] + offset + 1.5)
    b.metal(M1, guard.right - 0.6, -1, sink_guard.left + 0.6, 1)
    for trans, bias, sign in ((sink_up, "VB_SK_LO", 1), (sink_down, "VB_SK_HI", -1)):
        b.tie(trans * sinks["source"], sink_guard.left)
        drain = trans * sinks["drains"]["OUT_INT"][0]
        b.stack(drain.left, drain.bottom, drain.right, drain.top, M2, M4)
        bar = trans * sinks["gates"]["gate"][0]

        # gate feed right of the sink ring, its near pad level with the gate bar
        feed = SIZES["rsink"]
        x = sink_guard.right + 1.5
        if sign > 0:
            near, far = b.resistor(feed, x, bar.bottom + 0.43)
        else:
            far, near = b.resistor(feed, x, bar.top - 0.43 - feed["l"])
        b.metal(M2, bar.right - 0.5, bar.bottom, near.right, bar.top)
        b.label(bias, M2, far.left, far.bottom - 0.5 * (sign < 0), far.right, far.top + 0.5 * (sign > 0))

        # gate up in Metal4 under the follower coupling cap, then in TopMetal1 onto the sink coupling cap's top plate
        size = SIZES["csink"]
        y = sink_cap_y if sign > 0 else -sink_cap_y - size["l"]
        cap, plate = b.cap(size, couple_x, y)
        b.stack(bar.left, bar.bottom, bar.left + 2, bar.top, M2, M4)
        if sign > 0:
            landing = db.DBox(bar.left, sink_cap_y - 3.5, bar.left + 2, sink_cap_y - 1.5)
            b.metal(M4, bar.left, bar.bottom, bar.left + 2, landing.top)
            b.metal(TM1, landing.left, landing.bottom, landing.right, plate.bottom + 1.5)
        else:
            landing = db.DBox(bar.left, -sink_cap_y + 1.5, bar.left + 2, -sink_cap_y + 3.5)
            b.metal(M4, bar.left, landing.bottom, bar.left + 2, bar.top)
            b.metal(TM1, landing.left, plate.top - 1.5, landing.right, landing.top)
        b.stack(landing.left, landing.bottom, landing.right, landing.top, M4, TM1)

        # drain bar onto the bottom plate
        edge = (cap.bottom + 0.5, cap.bottom + 2.5) if sign > 0 else (cap.top - 2.5, cap.top - 0.5)
        b.stack(-4, edge[0], -2, edge[1], M4, M5)
        b.metal(M5, -4, edge[0], cap.left + 1, edge[1])

    # OUT_INT joins the sink drains in Metal4, then runs across both groups in Metal4 to TopMetal1 onto the top
    # plates of the two halves of Cout. Metal5 and TopMetal1 stay in a strap between the coupling caps, because the
    # sink rows reach under those caps and OUT_INT there would short to both loads.
    right = sink_x + sinks["width"]
    top = offset + sink["finger"] - 0.1
    strap = couple_y - 5
    b.metal(M4, sink_x, -top, right, top)
    b.stack(out.left, -strap, right, strap, M4, TM1)

    # series resistor on its side right of the sink ring, current running in x, its pads as tall as the strap
    series = SIZES["rseries"]
    series_x = sink_guard.right + 3 + series["l"] + 0.61
    b.place(b.pcell("rppd", w=f"{series['w']}u", l=f"{series['l']}u"), series_x, -strap, rotation=90)
    near = db.DBox(series_x - series["l"] - 0.43, -strap + 0.02, series_x - series["l"] - 0.13, strap - 0.02)
    far = db.DBox(series_x + 0.13, -strap + 0.02, series_x + 0.43, strap - 0.02)
    for pad in (near, far):
        b.cuts(VIAS[M1], pad.left, pad.bottom, pad.right, pad.top, 0.19, 0.22)
        b.box(M2, pad)
    b.metal(M4, right - 1, -strap, near.left - 1, strap)
    b.stack(sink_guard.right + 0.5, -strap, near.left - 1, strap, M2, M4)
    b.metal(M2, near.left - 2, -strap, near.right, strap)
    landing = db.DBox(far.left, -strap, far.right + 4, strap)
    b.metal(M2, landing.left, landing.bottom, landing.right, landing.top)
    b.stack(far.right + 1, -strap, landing.right, strap, M2, TM1)

    # Cout right of the resistor, top plates on the resistor's far side
    size = SIZES["cout"]
    cout_x = max(landing.right, couple_x + SIZES["ccouple"]["w"]) + 3
    first, first_top = b.cap(size, cout_x, -size["l"] / 2)
    second, second_top = b.cap(size, first.right + 3, -size["l"] / 2)
    b.metal(TM1, landing.right - 2, -strap, first_top.left + 2, strap)
    b.metal(TM1, first_top.right - 2, -strap, second_top.left + 2, strap)
    b.metal(M5, first.right, -size["l"] / 2 + 2, second.left, size["l"] / 2 - 2)
    b.label("OUT_INT", TM1, right - 1, -strap, sink_guard.right, strap)
    b.label("RFOUT", M5, second.right - 1, -2, second.right + 3, 2)

    # coupling caps over and under the followers, their bottom plates on the gate bars in Metal5
    for trans, load, bias, sign in ((up, "LOAD_LO", "VB_SF_LO", 1), (down, "LOAD_HI", "VB_SF_HI", -1)):
        bar = trans * rows["gates"]["gate"][0]
        b.stack(bar.left, bar.bottom, bar.right, bar.top, M2, M5)
        size = SIZES["ccouple"]
        y = couple_y if sign > 0 else -couple_y - size["l"]
        cap, plate = b.cap(size, couple_x, y)
        edge = cap.bottom if sign > 0 else cap.top
        b.metal(M5, bar.left, min(bar.top, edge), bar.right, max(bar.bottom, edge))
        b.label(load, TM1, plate.left, plate.bottom, plate.right, plate.top)

        # gate feed to the left of the cap, its near pad level with the gate bar
        feed = SIZES["rfollower"]
        x = cap.left - 3.5
        if sign > 0:
            near, far = b.resistor(feed, x, bar.bottom + 0.43)
        else:
            far, near = b.resistor(feed, x, bar.top - 0.43 - feed["l"])
        b.metal(M2, near.left, bar.bottom, bar.left + 0.5, bar.top)
        b.label(bias, M2, far.left, far.bottom - 0.5 * (sign < 0), far.right, far.top + 0.5 * (sign > 0))

    b.label("VSS", M1, guard.left + 0.2, guard.bottom + 0.2, guard.right - 0.2, guard.bottom + 0.58)
    return b


if __name__ == "__main__":
    for draw in (lna_gm, lna_cascode_bank, lna_buffer):
        save(draw())
