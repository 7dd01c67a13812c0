# Sampler bank front layout

import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

# Master latch

MASTER = "samp_master"
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = ["Via1", "Via2", "Via3"]

# Via sizes in um (the array space holds for any array size)
VIA_SIZE = 0.19
VIA_SPACE = 0.29
VIA_ENCLOSURE = 0.05
PAD_MIN = 0.4

# npn13G2 (Nx=1) terminals, relative to the instance origin
NPN_COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
NPN_BASE = (-0.975, -1.26, 0.975, -1.02)
NPN_EMITTER = (-0.925, -0.785, 0.925, 0.77)

# Cell outline, centred on the symmetry axis while drawing
HALF_WIDTH = 24.0
TOP = 115.0

# Vertical lines of the trim bank, x from the axis
STRAP = 23.4
TN_X = 2.6
VGC_X = -3.6
VGT_X = 21.0
VDD_X = 20.0


class Drawer:
    def __init__(self, layout, cell, library):
        self.layout = layout
        self.cell = cell
        self.library = library
        self.layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    # Draw plain shapes
    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, layer, y, x1, x2, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    # Stack vias between two metals, an array of columns x rows
    def via(self, x, y, bottom, top, columns=1, rows=1):
        low = METALS.index(bottom)
        high = METALS.index(top)
        span_x = columns * VIA_SIZE + (columns - 1) * VIA_SPACE
        span_y = rows * VIA_SIZE + (rows - 1) * VIA_SPACE
        pad_x = max(PAD_MIN, span_x + 2 * VIA_ENCLOSURE) / 2
        pad_y = max(PAD_MIN, span_y + 2 * VIA_ENCLOSURE) / 2
        for level in range(low, high + 1):
            self.box(METALS[level], x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        for level in range(low, high):
            for column in range(columns):
                for row in range(rows):
                    vx = x - span_x / 2 + column * (VIA_SIZE + VIA_SPACE)
                    vy = y - span_y / 2 + row * (VIA_SIZE + VIA_SPACE)
                    self.box(VIAS[level], vx, vy, vx + VIA_SIZE, vy + VIA_SIZE)

    # Drop a single Via1 on a thin Metal1 bar
    # A 0.4 um pad on the 0.24 um npn base bar leaves Metal1 notches, so the via lands on the bar alone.
    def bar_via(self, x, y, wire=0.5):
        self.box("Via1", x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
        self.box("Metal2", x - wire / 2, y - 0.15, x + wire / 2, y + 0.10)

    # Place a kit PCell
    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        declaration = self.library.layout().pcell_declaration(name)
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        variant = self.layout.add_pcell_variant(self.library, declaration.id(), values)
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(variant, trans))
        return self.layout.cell(variant)

    # Place an npn13G2, flipped to turn the collector down and the base up
    def npn(self, name, x, y, flipped=False):
        self.pcell("npn13G2", {"Nx": 1}, x, y, mirror=flipped)
        sign = -1 if flipped else 1

        def shift(rect):
            x1, y1, x2, y2 = rect
            ya, yb = sorted((y + sign * y1, y + sign * y2))
            return (x + x1, ya, x + x2, yb)

        return {"name": name, "x": x, "y": y, "C": shift(NPN_COLLECTOR), "B": shift(NPN_BASE), "E": shift(NPN_EMITTER)}

    # Place a MOS PCell with its diffusion's lower left corner at (x, y)
    def mos(self, name, kind, width, length, fingers, x, y):
        params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}
        self.pcell(kind, params, x, y)
        pitch = round(length + 0.38, 3)
        finger_width = width / fingers
        strips = [(x + 0.07 + i * pitch, x + 0.23 + i * pitch) for i in range(fingers + 1)]
        gates = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + length) for i in range(fingers)]
        return {"name": name, "x": x, "y": y, "top": y + finger_width, "strips": strips, "gates": gates,
                "right": x + fingers * pitch + 0.3}

    # Join the gate fingers below the diffusion and contact them at one end
    # The PCell leaves the fingers of a multi-finger device apart.
    def gate_bar(self, device, side="left"):
        y = device["y"]
        first = device["gates"][0][0]
        last = device["gates"][-1][1]
        if side == "left":
            cx = device["x"] - 0.46
            self.box("GatPoly", cx - 0.15, y - 0.48, last, y - 0.18)
        else:
            cx = device["right"] + 0.46
            self.box("GatPoly", first, y - 0.48, cx + 0.15, y - 0.18)
        self.box("Cont", cx - 0.08, y - 0.41, cx + 0.08, y - 0.25)
        self.box("Metal1", cx - 0.2, y - 0.53, cx + 0.2, y - 0.13)
        return (cx, y - 0.33)

    # Join source (even) or drain (odd) strips by a Metal1 bar below or above
    def strip_bar(self, device, parity, y1, y2, strip_width=0.16):
        strips = device["strips"][parity::2]
        for sx1, sx2 in strips:
            cx = (sx1 + sx2) / 2
            if y2 <= device["y"]:
                self.box("Metal1", cx - strip_width / 2, y1, cx + strip_width / 2, device["y"] + 0.1)
            else:
                self.box("Metal1", cx - strip_width / 2, device["top"] - 0.1, cx + strip_width / 2, y2)
        half = strip_width / 2
        x1 = (strips[0][0] + strips[0][1]) / 2 - half
        x2 = (strips[-1][0] + strips[-1][1]) / 2 + half
        self.box("Metal1", x1, y1, x2, y2)
        return (x1, y1, x2, y2)

    # Label a port on a drawn metal shape
    def label(self, net, layer, x1, y1, x2, y2):
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, 25)
        self.box(layer, x1, y1, x2, y2)
        text = pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.cell.shapes(index).insert(text)
        return (layer, pya.DBox(x1, y1, x2, y2))


def draw_core(draw, pins):
    W = HALF_WIDTH

    # Draw the bottom rails and ties
    vss_bottom = (0.3, 1.3)
    draw.box("Metal1", -W, vss_bottom[0], W, vss_bottom[1])
    pins["vss"] = draw.label("vss", "Metal3", -W, vss_bottom[0], W, vss_bottom[1])
    for x in [-20.0 + 4.0 * i for i in range(11)]:
        draw.via(x, 0.8, "Metal1", "Metal3", columns=2, rows=2)
    for x in [-20.5, -17.5, -13.5, -9.5, 8.5, 12.5, 16.5, 19.5]:
        draw.pcell("ptap1", {"w": "1u", "l": "1u"}, x, vss_bottom[0])

    # Place the tail source, 1.2 mA
    tail = draw.mos("XMT", "nmos", 48, 0.5, 12, -5.43, 3.0)
    draw.strip_bar(tail, 0, vss_bottom[0], vss_bottom[1], strip_width=0.3)
    drain = draw.strip_bar(tail, 1, 7.5, 8.5, strip_width=0.3)
    gx, gy = draw.gate_bar(tail, "left")
    vgn_y = 4.2
    pins["vgn"] = draw.label("vgn", "Metal3", -W, vgn_y - 0.3, W, vgn_y + 0.3)
    draw.vwire("Metal2", gx, gy, vgn_y, 0.4)
    draw.via(gx, gy, "Metal1", "Metal2")
    draw.via(gx, vgn_y, "Metal2", "Metal3")

    # Place the clock pair
    y_clock = 12.5
    xq5 = draw.npn("XQ5", -6.7, y_clock)
    xq6 = draw.npn("XQ6", 6.7, y_clock)
    draw.box("Metal2", -6.7, y_clock - 0.55, 6.7, y_clock + 0.55)
    draw.vwire("Metal2", 0.0, drain[1], y_clock, 1.2)
    for x in (-0.3, 0.3):
        draw.via(x, 8.0, "Metal1", "Metal2", columns=1, rows=2)
    for device, net in ((xq5, "ckn"), (xq6, "ckp")):
        x = device["x"]
        draw.bar_via(x, device["B"][1] + 0.12)
        draw.vwire("Metal2", x, 0.0, device["B"][1] + 0.2, 0.5)
        pins[net] = draw.label(net, "Metal2", x - 0.25, 0.0, x + 0.25, 0.6)

    # Place the regeneration quad, common centroid
    y_regen = 22.7
    regen = [draw.npn("XQ3", -10.05, y_regen), draw.npn("XQ4", -3.35, y_regen),
             draw.npn("XQ4B", 3.35, y_regen), draw.npn("XQ3B", 10.05, y_regen)]

    # Place the input quad, flipped so that its collectors face the regeneration quad
    y_input = 33.8
    inputs = [draw.npn("XQ1", -10.05, y_input, True), draw.npn("XQ2", -3.35, y_input, True),
              draw.npn("XQ2B", 3.35, y_input, True), draw.npn("XQ1B", 10.05, y_input, True)]

    # Place the neutralizing dummies
    y_dummy = 43.6
    dummies = [draw.npn("XQ1D", -10.05, y_dummy), draw.npn("XQ2D", -3.35, y_dummy),
               draw.npn("XQ2DB", 3.35, y_dummy), draw.npn("XQ1DB", 10.05, y_dummy)]

    # Run the output trunks
    trunk = {"qn": -12.6, "qp": 12.6}
    track_low = 16.6

    def track(net, y, x1, x2, width=1.0):
        draw.hwire("Metal3", y, min(x1, trunk[net]) - 0.5, max(x2, trunk[net]) + 0.5, width)
        draw.via(trunk[net], y, "Metal2", "Metal3", columns=2, rows=2)

    # Take the clock collectors up to the emitter bars
    for device, top in ((xq5, y_input), (xq6, y_regen)):
        x = device["x"]
        draw.vwire("Metal1", x, device["C"][1], 17.0, 1.0)
        draw.via(x, 16.6, "Metal1", "Metal2", columns=2, rows=2)
        draw.vwire("Metal2", x, 16.2, top + 0.5, 1.0)
        draw.via(x, top, "Metal2", "Metal3", columns=2, rows=2)

    # Join the emitters of each quad
    for row, y in ((regen, y_regen), (inputs, y_input)):
        draw.hwire("Metal3", y, row[0]["E"][0], row[-1]["E"][2], 1.0)
        for device in row:
            draw.via(device["x"], y, "Metal2", "Metal3", columns=2, rows=2)

    # Tap the regeneration bases
    y_qn, y_qp = 17.1, 18.6
    track("qn", y_qn, -3.55, 3.55, 0.5)
    track("qp", y_qp, -10.25, 10.25, 0.5)
    for device, net in zip(regen, ("qp", "qn", "qn", "qp")):
        y = y_qn if net == "qn" else y_qp
        draw.vwire("Metal1", device["x"], y - 0.2, device["B"][3], 0.5)
        draw.via(device["x"], y, "Metal1", "Metal3")

    # Join the collectors of both quads
    y_qn, y_qp = 27.2, 29.3
    track("qn", y_qn, -10.5, 10.5)
    track("qp", y_qp, -3.8, 3.8)
    for lower, upper, net in zip(regen, inputs, ("qn", "qp", "qp", "qn")):
        y = y_qn if net == "qn" else y_qp
        draw.vwire("Metal1", lower["x"], lower["C"][1], upper["C"][3], 1.0)
        draw.via(lower["x"], y, "Metal1", "Metal3", columns=2, rows=2)

    # Join the input bases to the dummies
    y_dp, y_dn = 37.75, 39.65
    pins["dp"] = draw.label("dp", "Metal3", -W, y_dp - 0.3, W, y_dp + 0.3)
    pins["dn"] = draw.label("dn", "Metal3", -W, y_dn - 0.3, W, y_dn + 0.3)
    for lower, upper, net in zip(inputs, dummies, ("dp", "dn", "dn", "dp")):
        y = y_dp if net == "dp" else y_dn
        draw.vwire("Metal1", lower["x"], lower["B"][1], upper["B"][3], 0.6)
        draw.via(lower["x"], y, "Metal1", "Metal3")

    # Tie the dummy emitters to their bases
    for device in dummies:
        yb = (device["B"][1] + device["B"][3]) / 2
        draw.bar_via(device["x"], yb)
        draw.box("Metal2", device["x"] - 0.25, yb - 0.15, device["x"] + 0.25, device["E"][1] + 0.1)

    # Tap the dummy collectors
    y_qp, y_qn = 48.4, 49.9
    track("qp", y_qp, -10.25, 10.25, 0.5)
    track("qn", y_qn, -3.55, 3.55, 0.5)
    for device, net in zip(dummies, ("qp", "qn", "qn", "qp")):
        y = y_qn if net == "qn" else y_qp
        draw.vwire("Metal1", device["x"], device["C"][1], y + 0.2, 0.5)
        draw.via(device["x"], y, "Metal1", "Metal3")

    # Extend the trunks up to the loads
    for x in trunk.values():
        draw.vwire("Metal2", x, track_low, 51.6, 1.0)

    # Tie the substrate beside each npn row to the edge straps
    for y in (y_clock, y_regen, y_input, y_dummy):
        for side in (-1, 1):
            draw.pcell("ptap1", {"w": "1u", "l": "1u"}, side * 14.5 - 0.5, y - 0.5)
            draw.hwire("Metal1", y, min(side * 14.5, side * STRAP), max(side * 14.5, side * STRAP), 0.5)
            draw.via(side * STRAP, y, "Metal1", "Metal2")

    # Place the loads between the trunks and vcc, XRL1 on qn and XRL2 on qp
    y_vcc = 67.1
    pins["vcc"] = draw.label("vcc", "Metal3", -W, y_vcc - 0.5, W, y_vcc + 0.5)
    for x in (trunk["qn"], trunk["qp"]):
        draw.pcell("rsil", {"w": "0.5u", "l": "14.1u"}, x - 0.25, 52.0)
        draw.box("Metal1", x - 0.5, 50.7, x + 0.5, 51.93)
        draw.via(x, 51.15, "Metal1", "Metal2", columns=2, rows=2)
        draw.box("Metal1", x - 0.5, 66.17, x + 0.5, 67.6)
        draw.via(x, y_vcc, "Metal1", "Metal3", columns=2, rows=2)

    # Place the cascodes, drains on the output tracks
    y_cascode = 53.0
    cascodes = {}
    for name, x0, side, net, y_track in (("XMCN", -5.4, "left", "tn", 49.9),
                                          ("XMCP", 3.44, "right", "tp", 48.4)):
        device = draw.mos(name, "nmosHV", 10, 0.45, 2, x0, y_cascode)
        bar = draw.strip_bar(device, 1, y_track - 0.2, y_track + 0.2, strip_width=0.3)
        draw.via((bar[0] + bar[2]) / 2, y_track, "Metal1", "Metal3")
        cascodes[net] = draw.strip_bar(device, 0, 58.5, 59.0)
        gx, gy = draw.gate_bar(device, side)
        draw.via(gx, gy, "Metal1", "Metal3")

    # Place the upper leg of the gate divider
    draw.hwire("Metal3", 52.67, -5.86, 5.86, 0.4)
    draw.pcell("rhigh", {"w": "0.5u", "l": "7.9u"}, -0.25, 53.3)
    draw.box("Metal1", -0.2, 52.47, 0.2, 53.15)
    draw.via(0.0, 52.67, "Metal1", "Metal3")
    draw.box("Metal1", -0.23, 61.35, 0.23, y_vcc + 0.3)
    draw.via(0.0, y_vcc, "Metal1", "Metal3")

    draw_reference(draw, pins, cascodes)
    draw_trim(draw, pins)

    # Take the outputs to the top edge
    # Metal4 passes over the trim bank, whose wiring takes Metal2 and Metal3.
    for net, x in trunk.items():
        draw.via(x, 50.9, "Metal2", "Metal4")
        draw.vwire("Metal4", x, 50.7, TOP, 0.5)
        pins[net] = draw.label(net, "Metal4", x - 0.25, TOP - 0.6, x + 0.25, TOP)

    # Strap vss at both edges, with ties
    for x in (-STRAP, STRAP):
        draw.vwire("Metal2", x, 0.3, 104.4, 0.4)
        draw.via(x, 0.8, "Metal1", "Metal2")
        for y in (8.0, 18.0, 28.0, 38.0, 48.0, 56.0, 64.0):
            draw.pcell("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)
            draw.via(x, y, "Metal1", "Metal2")


def draw_reference(draw, pins, cascodes):
    W = HALF_WIDTH

    # Draw the bias and supply rails
    pins["vbh"] = draw.label("vbh", "Metal3", -W, 67.9, W, 68.5)
    y_vdd = 77.7
    pins["vdd"] = draw.label("vdd", "Metal3", -W, y_vdd - 0.3, W, y_vdd + 0.3)

    # Run the reference resistor up the left edge in one piece
    # A folded XRR would need series segments, because the rsil PCell has no bends, and their
    # extra heads add 3.6% in the kit's model (1035 ohm for three 24.3 um segments, not 999 ohm).
    x_ref = -22.0
    draw.pcell("rsil", {"w": "0.5u", "l": "72.9u"}, x_ref - 0.25, 2.0)
    draw.box("Metal1", x_ref - 0.23, 1.2, x_ref + 0.23, 1.93)
    draw.box("Metal1", x_ref - 0.23, 74.97, x_ref + 0.23, 75.7)
    draw.via(x_ref, 75.45, "Metal1", "Metal3")
    draw.hwire("Metal3", 75.45, x_ref - 0.2, 8.3, 0.4)
    draw.vwire("Metal3", 8.0, 72.3, 75.65, 0.6)

    # Place the reference npn
    xqr = draw.npn("XQR", 8.0, 72.6)
    draw.via(8.0, 72.6, "Metal2", "Metal3")
    draw.vwire("Metal1", 8.0, 68.0, xqr["B"][3], 0.5)
    draw.via(8.0, 68.2, "Metal1", "Metal3")
    draw.vwire("Metal1", 8.0, xqr["C"][1], 76.9, 0.5)
    draw.box("Metal1", 7.75, 76.5, 12.74, 76.9)

    # Place the pmos mirror with one gate line
    xmr2 = draw.mos("XMR2", "pmos", 16, 0.5, 4, 13.0, 71.2)
    xmr3 = draw.mos("XMR3", "pmos", 16, 0.5, 4, 17.72, 71.2)
    gx, gy = draw.gate_bar(xmr2, "left")
    draw.box("GatPoly", xmr2["gates"][-1][0], 70.72, xmr3["gates"][-1][1], 71.02)
    draw.box("NWell", 12.69, 70.89, 23.54, 75.51)
    draw.pcell("ntap1", {"w": "1u", "l": "1u"}, 22.3, 72.7)
    source = draw.strip_bar(xmr2, 0, 69.8, 70.2)
    draw.strip_bar(xmr3, 0, 69.8, 70.2)
    draw.box("Metal1", source[0], 69.8, 23.2, 70.2)
    draw.box("Metal1", 22.4, 69.8, 23.2, 77.9)
    draw.via(22.7, y_vdd, "Metal1", "Metal3")
    bar = draw.strip_bar(xmr2, 1, 75.6, 76.0)
    draw.box("Metal1", 12.34, 75.6, bar[2], 76.0)
    draw.box("Metal1", 12.34, gy - 0.2, 12.74, 76.9)
    bar = draw.strip_bar(xmr3, 1, 75.6, 76.0)
    draw.box("Metal1", bar[0], 75.6, 21.2, 76.0)
    draw.via(VGT_X, 75.8, "Metal1", "Metal2")

    # Place the lower leg of the gate divider, straight because a bent rhigh repeats l
    draw.pcell("rhigh", {"w": "0.5u", "l": "22.8u"}, -0.3, 79.2, rotation=90)
    draw.box("Metal1", -23.85, 79.22, -23.25, 79.68)
    draw.via(-STRAP, 79.45, "Metal1", "Metal2")
    draw.box("Metal1", -0.15, 79.22, 0.5, 79.68)
    draw.via(0.3, 79.45, "Metal1", "Metal3")
    draw.hwire("Metal3", 79.45, VGC_X - 0.2, 0.5, 0.4)
    draw.via(VGC_X, 79.45, "Metal2", "Metal3")
    draw.vwire("Metal2", VGC_X, 52.67 - 0.2, 79.65, 0.4)
    draw.via(VGC_X, 52.67, "Metal2", "Metal3")

    # Place the reference nmos, diode connected
    xmr4 = draw.mos("XMR4", "nmos", 13, 0.5, 13, 3.5, 80.5)
    gx, gy = draw.gate_bar(xmr4, "right")
    source = draw.strip_bar(xmr4, 0, 79.3, 79.7)
    draw.box("Metal1", source[0], 79.3, STRAP + 0.2, 79.7)
    draw.via(STRAP, 79.5, "Metal1", "Metal2")
    bar = draw.strip_bar(xmr4, 1, 81.9, 82.3)
    draw.box("Metal1", gx - 0.2, gy - 0.2, gx + 0.2, 82.3)
    draw.box("Metal1", bar[0], 81.9, VGT_X + 0.2, 82.3)
    draw.via(VGT_X, 82.1, "Metal1", "Metal2")

    # Carry vdd up to the trim bank in Metal4
    draw.via(VDD_X, y_vdd, "Metal3", "Metal4")
    draw.vwire("Metal4", VDD_X, y_vdd - 0.2, 109.0, 0.6)

    # Tap the cascode sources
    for net, x in (("tn", -TN_X), ("tp", TN_X)):
        x1, y1, x2, y2 = cascodes[net]
        draw.box("Metal1", min(x1, x - 0.2), y1, max(x2, x + 0.2), y2)
        draw.via(x, (y1 + y2) / 2, "Metal1", "Metal2")


# Draw a current cell under its switch, which shares the cell's drain bar
def draw_column(draw, column, side, x_edge, ys):
    yw = ys + 2.55
    sink_name, sink_fingers, switch_name, switch_fingers = column
    sink_width = sink_fingers * 0.88 + 0.3 if sink_name else 0.0
    switch_width = switch_fingers * 0.51 + 0.3
    width = max(sink_width, switch_width)
    if side < 0:
        x0 = x_edge - width
        gate_side = "left"
    else:
        x0 = x_edge
        gate_side = "right"
    result = {"x0": x0, "x1": x0 + width, "middle": x0 + width / 2}

    strips = []
    if sink_name:
        xs = x0 if side < 0 else x0 + width - sink_width
        sink = draw.mos(sink_name, "nmos", sink_fingers, 0.5, sink_fingers, xs, ys)
        draw.strip_bar(sink, 0, ys - 1.2, ys - 0.8)
        result["sink_gate"] = draw.gate_bar(sink, gate_side)
        strips += sink["strips"][1::2]
        result["sink_source"] = (sink["strips"][0][0], sink["strips"][-1][1])
    xw = x0 if side < 0 else x0 + width - switch_width
    switch = draw.mos(switch_name, "nmos", switch_fingers, 0.13, switch_fingers, xw, yw)
    result["switch_gate"] = draw.gate_bar(switch, gate_side)
    strips += switch["strips"][0::2]
    for sx1, sx2 in switch["strips"][0::2]:
        draw.box("Metal1", sx1, ys + 1.4, sx2, yw + 0.1)
    if sink_name:
        for sx1, sx2 in sink["strips"][1::2]:
            draw.box("Metal1", sx1, sink["top"] - 0.1, sx2, ys + 1.8)
    left = min(x for x, _ in strips)
    right = max(x for _, x in strips)
    draw.box("Metal1", min(left, result["middle"] - 0.2), ys + 1.4,
             max(right, result["middle"] + 0.2), ys + 1.8)
    result["drains"] = switch["strips"][1::2]
    for sx1, sx2 in result["drains"]:
        draw.box("Metal1", sx1, yw + 0.9, sx2, yw + 1.8)
    return result


def draw_trim(draw, pins):
    W = HALF_WIDTH

    # Place the fixed cells and their switches
    ys = 85.2
    yw = ys + 2.55
    fixed_n = draw_column(draw, ("XMFN", 17, "XMFNS", 17), -1, -0.5, ys)
    fixed_p = draw_column(draw, ("XMFP", 18, "XMFPS", 18), 1, 0.5, ys)
    tier_rails(draw, ys, [fixed_n, fixed_p])
    for column, x in ((fixed_n, -TN_X), (fixed_p, TN_X)):
        drain_bar(draw, [column], x, yw)
    gates = [fixed_n["switch_gate"], fixed_p["switch_gate"]]
    draw.hwire("Metal3", yw - 0.33, gates[0][0] - 0.2, VDD_X + 0.2, 0.4)
    for gx, gy in gates:
        draw.via(gx, gy, "Metal1", "Metal3")
    draw.via(VDD_X, yw - 0.33, "Metal3", "Metal4")

    # Place the binary cells
    # Each cell but the unit is drawn as two halves, one under each switch, and LVS merges them.
    ys = 92.0
    yw = ys + 2.55
    bits = [
        (("XMC4A", 8, "XMS4N", 16), ("XMC4B", 8, "XMS4P", 16)),
        (("XMC3A", 4, "XMS3N", 8), ("XMC3B", 4, "XMS3P", 8)),
        (("XMC2A", 2, "XMS2N", 4), ("XMC2B", 2, "XMS2P", 4)),
        (("XMC1A", 1, "XMS1N", 2), ("XMC1B", 1, "XMS1P", 2)),
        (("XMC0", 1, "XMS0N", 1), (None, 0, "XMS0P", 1)),
    ]
    left, right = [], []
    edge_left, edge_right = -0.4, 0.4
    for spec_left, spec_right in bits:
        column = draw_column(draw, spec_left, -1, edge_left, ys)
        left.append(column)
        edge_left = column["x0"] - 1.0
        column = draw_column(draw, spec_right, 1, edge_right, ys)
        right.append(column)
        edge_right = column["x1"] + 1.0
    left.reverse()
    right.reverse()
    tier_rails(draw, ys, left + right)
    drain_bar(draw, left, -TN_X, yw)
    drain_bar(draw, right, TN_X, yw)

    # Join the cell currents across the axis
    for bit in range(5):
        y = S_TRACKS[bit]
        ends = []
        for column in (left[bit], right[bit]):
            x = column["middle"]
            draw.via(x, ys + 1.6, "Metal1", "Metal2")
            draw.vwire("Metal2", x, ys + 1.4, y + 0.2, 0.4)
            draw.via(x, y, "Metal2", "Metal3")
            ends.append(x)
        draw.hwire("Metal3", y, ends[0] - 0.2, ends[1] + 0.2, 0.3)

    # Place the bit inverters beside their true inputs
    y_n, y_p = 105.2, 109.8
    draw.box("Metal1", -W + 0.2, 104.0, W - 0.2, 104.4)
    draw.box("Metal1", -W + 0.2, 108.6, W - 0.2, 109.0)
    for x in (-STRAP, STRAP):
        draw.pcell("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, 103.7)
        draw.via(x, 104.2, "Metal1", "Metal2")
    draw.via(VDD_X, 108.8, "Metal1", "Metal4")
    draw.box("NWell", -W + 0.3, 109.49, W - 0.3, 114.2)
    for x in (-12.0, -0.5, 13.5):
        draw.pcell("ntap1", {"w": "1u", "l": "1u"}, x, 110.0)
        draw.box("Metal1", x + 0.08, 108.6, x + 0.92, 110.5)
    sizes = [(0.5, 1.0), (0.5, 1.0), (0.5, 1.0), (1.0, 2.0), (2.0, 4.0)]
    for bit, (wn, wp) in enumerate(sizes):
        if bit < 4:
            true_column, bar_column, side = left[bit], right[bit], -1
        else:
            true_column, bar_column, side = right[bit], left[bit], 1
        gx = true_column["switch_gate"][0]
        x0 = gx + 0.46 if side < 0 else gx - 0.46 - 0.81
        gate_side = "left" if side < 0 else "right"
        nmos = draw.mos(f"XMI{bit}N", "nmos", wn, 0.13, 1, x0, y_n)
        pmos = draw.mos(f"XMI{bit}P", "pmos", wp, 0.13, 1, x0, y_p)
        for device, y_bar in ((nmos, 104.0), (pmos, 108.6)):
            draw.strip_bar(device, 0, y_bar, y_bar + 0.4)
            draw.gate_bar(device, gate_side)
            draw.via(gx, device["y"] - 0.33, "Metal1", "Metal2")
        xd = (nmos["strips"][1][0] + nmos["strips"][1][1]) / 2
        draw.box("Metal1", xd - 0.08, nmos["top"] - 0.1, xd + 0.08, 107.8)
        draw.via(xd, 107.8, "Metal1", "Metal2")
        draw.box("Metal1", xd - 0.08, pmos["top"] - 0.1, xd + 0.08, 114.4)
        draw.via(xd, 114.4, "Metal1", "Metal2")
        y = B_TRACKS[bit]
        # 0.3 um: bit 4's output line runs 0.61 um from the 0.4 um true input line at centres,
        # and keeps 0.26 um from it (M2.e: 0.24 um beside a line wider than 0.39 um)
        draw.vwire("Metal2", xd, y - 0.2, 114.4, 0.3)
        draw.via(xd, y, "Metal2", "Metal3")

        # Run the true input from the top edge and the inverted output across
        net = f"t{bit}"
        draw.vwire("Metal2", gx, true_column["switch_gate"][1] - 0.2, TOP, 0.4)
        draw.via(gx, true_column["switch_gate"][1], "Metal1", "Metal2")
        pins[net] = draw.label(net, "Metal2", gx - 0.2, TOP - 0.6, gx + 0.2, TOP)
        bx, by = bar_column["switch_gate"]
        draw.via(bx, by, "Metal1", "Metal2")
        draw.vwire("Metal2", bx, by - 0.2, y + 0.2, 0.4)
        draw.via(bx, y, "Metal2", "Metal3")
        draw.hwire("Metal3", y, min(xd, bx) - 0.2, max(xd, bx) + 0.2, 0.3)


S_TRACKS = [97.0, 97.7, 98.4, 99.1, 99.8]
B_TRACKS = [100.5, 101.2, 101.9, 102.6, 103.3]


# Draw the sources, gates and ties of one tier
def tier_rails(draw, ys, columns):
    draw.box("Metal1", -STRAP - 0.2, ys - 1.2, STRAP + 0.2, ys - 0.8)
    for x in (-STRAP, STRAP):
        draw.pcell("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, ys - 1.5)
        draw.via(x, ys - 1.0, "Metal1", "Metal2")
    gates = [column["sink_gate"] for column in columns if "sink_gate" in column]
    xs = [gx for gx, _ in gates] + [VGT_X]
    draw.hwire("Metal3", ys - 0.33, min(xs) - 0.2, max(xs) + 0.2, 0.4)
    for gx, gy in gates:
        draw.via(gx, gy, "Metal1", "Metal3")
    draw.via(VGT_X, ys - 0.33, "Metal2", "Metal3")
    draw.vwire("Metal2", VGT_X, 75.6, ys - 0.13, 0.4)


# Join one side's switch drains to the cascode source line
def drain_bar(draw, columns, x, yw):
    xs = [sx for column in columns for pair in column["drains"] for sx in pair] + [x - 0.2, x + 0.2]
    draw.box("Metal1", min(xs), yw + 1.4, max(xs), yw + 1.8)
    draw.via(x, yw + 1.6, "Metal1", "Metal2")
    draw.vwire("Metal2", x, 58.55, yw + 1.8, 0.4)


# Register the kit's PCell library when running outside KLayout
def load_library():
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
        os.environ.setdefault("KLAYOUT_PATH", base)
        python = os.path.join(base, "python")
        sys.path += [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
        import sg13g2_pycell_lib  # noqa: F401
        library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise RuntimeError(f"PCell library {LIBRARY} not found under $PDK_ROOT")
    return library


DRAWN = {}


def draw_master(layout, library=None):
    existing = layout.cell(MASTER)
    if existing is not None and DRAWN.get(id(layout), (None,))[0] == existing.cell_index():
        return existing, DRAWN[id(layout)][1]
    if existing is not None:
        raise ValueError(f"layout already holds a cell {MASTER} that this module did not draw")
    if library is None:
        library = load_library()
    cell = layout.create_cell(MASTER)
    draw = Drawer(layout, cell, library)
    pins = {}
    draw_core(draw, pins)

    # Move the origin to the lower left corner
    shift = pya.DTrans(HALF_WIDTH, 0.0)
    cell.transform(shift)
    pins = {net: (layer, shift * box) for net, (layer, box) in pins.items()}
    DRAWN[id(layout)] = (cell.cell_index(), pins)
    return cell, pins


# Clock buffer

BUFFER = "clk_buf"
LEVELS = {1: "Metal1", 2: "Metal2", 3: "Metal3"}

# Source rows of five npn13G2 with their emitter resistors, as (x, group, base tap side)
SOURCE_ROWS = [
    [(-14.4, "f2", -1), (-7.2, "f2", -1), (0.0, "t", -1), (7.2, "f1", 1), (14.4, "f1", 1)],
    [(-14.4, "f2", -1), (-7.2, "f2", -1), (0.0, "t", -1), (7.2, "f1", 1), (14.4, "f1", 1)],
    [(-14.4, "f2", -1), (-7.2, "t", -1), (0.0, "t", -1), (7.2, "t", 1), (14.4, "f1", 1)],
]

# Metal2 tracks through the source rows, x from the axis
COLLECTOR_TRACKS = {"f2": [-10.8], "t": [-3.6, 3.6], "f1": [10.8]}
EMITTER_TRACKS = {"f2": [-12.2], "t": [-2.0, 2.0], "f1": [12.2]}
TAPS = [-13.3, -6.2, 6.2, 13.3]
PAIR_X = 3.6
INPUT_X = 2.0
OUTPUT_X = 5.0
SUPPLY_X = 9.0
SHIFT_X = 10.8
LOAD_X = 18.75
VBH_STRAP_X = 16.2
VSS_STRAP_X = 17.2
EDGE_X = 19.6

# Source row, relative to its base: bias line, ground line, emitter resistors, npn row, collector bars
ROW_BASE = [17.0, 30.9, 44.8]
VBH_Y = 2.4
VSS_Y = 4.0
RESISTOR_Y = 5.48
HEAD_Y = RESISTOR_Y + 1.98
NPN_Y = 11.5
BAR_Y = 14.5

# Pair, followers and rails
PAIR_Y = 4.0
FOLLOWER_Y = 12.2
CROSS_Y = 8.3
JOG_Y = 16.6
TAIL_RES_Y = 17.2
LOAD_Y = 8.5
VCC_Y = 61.5
VDD_Y = 63.1
VGN_Y = 64.1
BUFFER_TOP = 65.0


def segment(draw, level, x1, y1, x2, y2, width=0.4):
    draw.box(LEVELS[level], min(x1, x2) - width / 2, min(y1, y2) - width / 2,
             max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def stack(draw, x, y, lower, upper=None):
    draw.via(x, y, LEVELS[lower], LEVELS[upper or lower + 1])


def source_row(draw, base, devices):
    groups = {}
    for xc, group, side in devices:
        groups.setdefault(group, []).append(xc)
        draw.pcell("npn13G2", {"Nx": 1}, xc, base + NPN_Y)
        draw.pcell("rppd", {"w": "0.5u", "l": "1.7u"}, xc - 0.25, base + RESISTOR_Y)

        # Collect on the bar
        draw.box("Metal1", xc - 0.2, base + NPN_Y + NPN_COLLECTOR[1], xc + 0.2, base + BAR_Y)

        # Drop the emitter to its resistor
        segment(draw, 2, xc, base + NPN_Y + NPN_EMITTER[1] + 0.2, xc, base + HEAD_Y)
        stack(draw, xc, base + HEAD_Y, 1)

        # Ground the resistor foot
        foot = base + RESISTOR_Y - 0.28
        stack(draw, xc, foot, 1)
        segment(draw, 2, xc, foot, xc, base + VSS_Y)
        stack(draw, xc, base + VSS_Y, 2)

        # Bias the base
        tap_x = xc + side * 0.775
        tap_y = base + NPN_Y - 2.0
        draw.box("Metal1", tap_x - 0.2, tap_y - 0.2, tap_x + 0.2, base + NPN_Y + NPN_BASE[3])
        stack(draw, tap_x, tap_y, 1)
        segment(draw, 2, tap_x, tap_y, tap_x, base + VBH_Y)
        stack(draw, tap_x, base + VBH_Y, 2)

    # Join each group's collectors and emitters, out to its tracks
    for group, columns in groups.items():
        xs = columns + COLLECTOR_TRACKS[group]
        draw.box("Metal1", min(xs) - 0.3, base + BAR_Y - 0.3, max(xs) + 0.3, base + BAR_Y + 0.3)
        for x in COLLECTOR_TRACKS[group]:
            stack(draw, x, base + BAR_Y, 1)
        xs = columns + EMITTER_TRACKS[group]
        draw.box("Metal1", min(xs) - 0.23, base + HEAD_Y - 0.15, max(xs) + 0.23, base + HEAD_Y + 0.15)
        for x in EMITTER_TRACKS[group]:
            stack(draw, x, base + HEAD_Y, 1)

    # Draw the row lines with their substrate ties
    draw.hwire("Metal3", base + VBH_Y, -EDGE_X, EDGE_X, 0.6)
    draw.hwire("Metal3", base + VSS_Y, -EDGE_X, EDGE_X, 1.6)
    for x in TAPS:
        draw.pcell("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, base + VSS_Y - 0.5)
        stack(draw, x, base + VSS_Y, 1, 3)


def draw_clock_buffer(layout, library):
    cell = layout.create_cell(BUFFER)
    draw = Drawer(layout, cell, library)

    # Draw the current sources for the tail and the followers
    for base, devices in zip(ROW_BASE, SOURCE_ROWS):
        source_row(draw, base, devices)
    first, last = ROW_BASE[0], ROW_BASE[-1]
    for side in (-1, 1):
        for x, y in ((VBH_STRAP_X, VBH_Y), (VSS_STRAP_X, VSS_Y)):
            segment(draw, 2, side * x, first + y, side * x, last + y)
            for base in ROW_BASE:
                stack(draw, side * x, base + y, 2)
        for group in ("f2", "f1"):
            x = EMITTER_TRACKS[group][0]
            if (x > 0) == (side > 0):
                segment(draw, 2, x, first + HEAD_Y, x, last + HEAD_Y)
        x = side * EMITTER_TRACKS["t"][1]
        segment(draw, 2, x, first + HEAD_Y, x, last + HEAD_Y)

    # Connect the tail resistor from the pair emitters up to the tail sources
    draw.pcell("rppd", {"w": "1u", "l": "1.28u"}, -0.5, TAIL_RES_Y)
    stack(draw, 0.0, TAIL_RES_Y - 0.28, 1)
    segment(draw, 2, 0.0, PAIR_Y, 0.0, TAIL_RES_Y - 0.28)
    draw.box("Metal2", -PAIR_X, PAIR_Y - 0.3, PAIR_X, PAIR_Y + 0.3)
    tail_y = TAIL_RES_Y + 1.56
    segment(draw, 1, -COLLECTOR_TRACKS["t"][1], tail_y, COLLECTOR_TRACKS["t"][1], tail_y, 0.3)
    for x in COLLECTOR_TRACKS["t"]:
        stack(draw, x, tail_y, 1)
        segment(draw, 2, x, tail_y, x, last + BAR_Y)

    # Draw the input pair, loads and followers, the left half mirrored to the right
    for side in (-1, 1):
        xq = side * PAIR_X
        draw.pcell("npn13G2", {"Nx": 1}, xq, PAIR_Y)
        draw.pcell("npn13G2", {"Nx": 1}, xq, FOLLOWER_Y)

        # Bring the input up to the pair base
        xi = side * INPUT_X
        segment(draw, 2, xi, 0.2, xi, PAIR_Y - 2.0)
        stack(draw, xi, PAIR_Y - 2.0, 1)
        draw.box("Metal1", xi - 0.2, PAIR_Y - 2.2, xi + 0.2, PAIR_Y + NPN_BASE[3])
        draw.box("Metal1", xi, PAIR_Y + NPN_BASE[1], xq - side * NPN_BASE[2], PAIR_Y + NPN_BASE[3])

        # Run the collector up to the follower base and across to the load
        draw.box("Metal1", xq - 0.2, PAIR_Y + NPN_COLLECTOR[1], xq + 0.2, FOLLOWER_Y + NPN_BASE[3])
        xl = side * LOAD_X
        stack(draw, xq, CROSS_Y, 1)
        segment(draw, 2, xq, CROSS_Y, xl, CROSS_Y)
        stack(draw, xl, CROSS_Y, 1)
        draw.pcell("rsil", {"w": "0.5u", "l": "35.8u"}, xl - 0.25, LOAD_Y)
        load_top = LOAD_Y + 35.8 + 0.2
        stack(draw, xl, load_top, 1)
        segment(draw, 2, xl, load_top, xl, VCC_Y)
        stack(draw, xl, VCC_Y, 2)

        # Tie the follower collector to vcc
        xs = side * SUPPLY_X
        draw.box("Metal1", xq - 0.2, FOLLOWER_Y + NPN_COLLECTOR[1], xq + 0.2, JOG_Y)
        segment(draw, 1, xq, JOG_Y, xs, JOG_Y)
        stack(draw, xs, JOG_Y, 1)
        segment(draw, 2, xs, JOG_Y, xs, VCC_Y)
        stack(draw, xs, VCC_Y, 2)

        # Take the follower emitter to the output and its level shift resistor
        xf = side * SHIFT_X
        draw.pcell("rppd", {"w": "1u", "l": "1.28u"}, xf - 0.5, FOLLOWER_Y + 0.28)
        draw.box("Metal2", xf, FOLLOWER_Y - 0.3, xq, FOLLOWER_Y + 0.3)
        stack(draw, xf, FOLLOWER_Y, 1)
        xo = side * OUTPUT_X
        segment(draw, 2, xo, FOLLOWER_Y, xo, BUFFER_TOP - 0.2)

        # Run the level shift head up to the follower sources
        head = FOLLOWER_Y + 0.28 + 1.56
        stack(draw, xf, head, 1)
        segment(draw, 2, xf, head, xf, last + BAR_Y)

    # Draw the top rails
    draw.hwire("Metal3", VCC_Y, -EDGE_X, EDGE_X, 1.6)
    draw.hwire("Metal3", VDD_Y, -EDGE_X, EDGE_X, 0.6)
    draw.hwire("Metal3", VGN_Y, -EDGE_X, EDGE_X, 0.6)

    # Label the ports
    pins = {
        "inp": draw.label("inp", "Metal2", -INPUT_X - 0.2, 0.0, -INPUT_X + 0.2, 0.4),
        "inn": draw.label("inn", "Metal2", INPUT_X - 0.2, 0.0, INPUT_X + 0.2, 0.4),
        "outn": draw.label("outn", "Metal2", -OUTPUT_X - 0.2, BUFFER_TOP - 0.4, -OUTPUT_X + 0.2, BUFFER_TOP),
        "outp": draw.label("outp", "Metal2", OUTPUT_X - 0.2, BUFFER_TOP - 0.4, OUTPUT_X + 0.2, BUFFER_TOP),
    }
    for net, y, width in (("vgn", VGN_Y, 0.6), ("vbh", first + VBH_Y, 0.6), ("vss", first + VSS_Y, 1.6),
                          ("vcc", VCC_Y, 1.6), ("vdd", VDD_Y, 0.6)):
        pins[net] = draw.label(net, "Metal3", -EDGE_X, y - width / 2, EDGE_X, y + width / 2)

    # Move the origin to the lower left corner
    shift = pya.DTrans(EDGE_X, 0.0)
    cell.transform(shift)
    pins = {net: (layer, shift * box) for net, (layer, box) in pins.items()}
    return cell, pins


# Bank

BANK = "samp_bank_front"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", BANK + ".gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
PNG_WIDTH = 1000

RAILS = ["vss", "vgn", "vbh", "vcc", "vdd"]
DATA = {"dp": "inp", "dn": "inn"}
PAIRS = 4
SAMPLERS = 8
DATA_MASTERS = (0, 2, 4, 6)
TRIM_BITS = 5

# Floor plan
MARGIN = 5.0
GAP = 1.0
BUS_PITCH = 0.9
BUS_WIDTH = 0.4
BUS_BOTTOM = 1.0
BUFFER_Y = 14.0
CHANNEL = 2.0
TRIM_LINE = 1.2
STRAP_PITCH = 0.8
PAD = PAD_MIN
WIRE = 0.4


def is_line(box, cell):
    return box.width() >= 0.9 * cell.dbbox().width()


def edge_pin(pins, net, cell, edge):
    layer, box = pins[net]
    height = cell.dbbox().height()
    on_edge = box.bottom < 1e-6 if edge == "bottom" else abs(box.top - height) < 1e-6
    if layer != "Metal2" or not on_edge or is_line(box, cell):
        raise ValueError(f"{cell.name}: pin {net} must be a Metal2 stub on the {edge} edge, got {layer} {box}")
    return box


def clock_wire(draw, x1, y1, x2, y2, jog):
    if abs(x1 - x2) < 1e-6:
        draw.vwire("Metal2", x1, y1, y2, WIRE)
        return
    draw.vwire("Metal2", x1, y1, jog + PAD / 2, WIRE)
    draw.via(x1, jog, "Metal2", "Metal4")
    draw.hwire("Metal4", jog, x1, x2, WIRE)
    draw.via(x2, jog, "Metal2", "Metal4")
    draw.vwire("Metal2", x2, jog - PAD / 2, y2, WIRE)


def draw_bank(layout, library):
    master, master_pins = draw_master(layout, library)
    buffer, buffer_pins = draw_clock_buffer(layout, library)
    top = layout.create_cell(BANK)
    draw = Drawer(layout, top, library)

    # Size the pitch and the rows
    pitch = max(master.dbbox().width(), buffer.dbbox().width()) + GAP
    width = 2 * MARGIN + SAMPLERS * pitch
    channel_y = BUFFER_Y + buffer.dbbox().top
    master_y = channel_y + CHANNEL
    master_top = master_y + master.dbbox().height()
    centres = [MARGIN + pitch * (k + 0.5) for k in range(SAMPLERS)]

    # Place the masters and the buffers below them
    buffer_x = [c - buffer.dbbox().center().x for c in centres]
    master_x = [c - master.dbbox().center().x for c in centres]
    for k in range(SAMPLERS):
        top.insert(pya.DCellInstArray(buffer.cell_index(), pya.DTrans(pya.DVector(buffer_x[k], BUFFER_Y))))
        top.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(pya.DVector(master_x[k], master_y))))

    # Run the rails and the data bus across the block
    lines = {}
    for cell, pins, offset in ((buffer, buffer_pins, BUFFER_Y), (master, master_pins, master_y)):
        for pin, (layer, box) in sorted(pins.items()):
            if layer == "Metal3" and is_line(box, cell):
                y1, y2 = offset + box.bottom, offset + box.top
                draw.box("Metal3", 0.0, y1, width, y2)
                lines.setdefault(DATA.get(pin, pin), []).append((y1 + y2) / 2)
    for net in list(DATA.values()) + RAILS:
        if net not in lines:
            raise ValueError(f"net {net} has no line across the master or the buffer")

    # Draw a ground line above the masters for the edge masters' trim bits
    trim_vss = master_top + TRIM_LINE
    draw.hwire("Metal3", trim_vss, 0.0, width, 0.6)
    lines["vss"].append(trim_vss)

    # Lay the input clock buses below the buffers, each pair between two ground lines
    # The shields give all eight lines the same neighbours, their own complement on one side and
    # ground on the other. Unshielded, the two outer lines carried 52 fF against 74 fF.
    bus = {}
    y = BUS_BOTTOM
    for pair in reversed(range(PAIRS)):
        draw.hwire("Metal3", y, 0.0, width, BUS_WIDTH)
        lines["vss"].append(y)
        for polarity in ("n", "p"):
            y += BUS_PITCH
            bus[f"ck{pair}{polarity}"] = y
            draw.hwire("Metal3", y, 0.0, width, BUS_WIDTH)
        y += BUS_PITCH
    draw.hwire("Metal3", y, 0.0, width, BUS_WIDTH)
    lines["vss"].append(y)

    # Strap each rail to its twins at both ends
    for index, net in enumerate(RAILS):
        heights = sorted(lines[net])
        for x in (MARGIN / 2 - 1.6 + index * STRAP_PITCH, width - MARGIN / 2 + 1.6 - index * STRAP_PITCH):
            draw.vwire("Metal4", x, heights[0] - PAD / 2, heights[-1] + PAD / 2, WIRE)
            for y in heights:
                draw.via(x, y, "Metal3", "Metal4")

    # Tap the buses, the inverted buffers with p and n exchanged
    for k in range(SAMPLERS):
        pair = k % PAIRS
        taps = {"inp": f"ck{pair}p", "inn": f"ck{pair}n"}
        if k >= PAIRS:
            taps = {"inp": f"ck{pair}n", "inn": f"ck{pair}p"}
        for pin, net in taps.items():
            box = edge_pin(buffer_pins, pin, buffer, "bottom")
            x = buffer_x[k] + box.center().x
            draw.vwire("Metal2", x, BUS_BOTTOM - PAD / 2, BUFFER_Y + box.top, WIRE)
            draw.via(x, bus[net], "Metal2", "Metal3")

    # Wire each buffer's outputs up to its master's clock inputs
    for k in range(SAMPLERS):
        for polarity in ("p", "n"):
            start = edge_pin(buffer_pins, "out" + polarity, buffer, "top")
            end = edge_pin(master_pins, "ck" + polarity, master, "bottom")
            x1 = buffer_x[k] + start.center().x
            x2 = master_x[k] + end.center().x
            clock_wire(draw, x1, BUFFER_Y + start.bottom, x2, master_y + end.top, channel_y + CHANNEL / 2)
            y = master_y - 0.5
            draw.label(f"c{k}{polarity}", "Metal2", x2 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)

    # Run every trim stub up to the ground line and tie the edge masters' bits to it
    for k in range(SAMPLERS):
        for bit in range(TRIM_BITS):
            box = edge_pin(master_pins, f"t{bit}", master, "top")
            x = master_x[k] + box.center().x
            draw.vwire("Metal2", x, master_y + box.bottom, trim_vss + PAD / 2, WIRE)
            if k in DATA_MASTERS:
                y = master_top + 0.4
                draw.label(f"t{k // 2}{bit}", "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            else:
                draw.via(x, trim_vss, "Metal2", "Metal3")

    # Label the master outputs
    for k in range(SAMPLERS):
        for polarity in ("p", "n"):
            layer, box = master_pins["q" + polarity]
            box = box.moved(pya.DVector(master_x[k], master_y))
            draw.label(f"m{k}{polarity}", layer, box.left, box.bottom, box.right, box.top)

    # Label the buses and rails at the left end
    for net, y in bus.items():
        draw.label(net, "Metal3", 0.0, y - BUS_WIDTH / 2, 1.0, y + BUS_WIDTH / 2)
    for pin, net in DATA.items():
        layer, box = master_pins[pin]
        draw.label(net, "Metal3", 0.0, master_y + box.bottom, 1.0, master_y + box.top)
    for net in RAILS:
        layer, box = buffer_pins[net]
        draw.label(net, "Metal3", MARGIN, BUFFER_Y + box.bottom, MARGIN + 1.0, BUFFER_Y + box.top)
    return top


def write_png(top, path):
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    view.save_image(path, PNG_WIDTH, round(PNG_WIDTH * box.height() / box.width()))


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw_bank(layout, load_library())
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    box = top.dbbox()
    print(f"wrote {GDS}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    if globals().get("png"):
        write_png(top, PNG)
        print(f"wrote {PNG}")


main()
