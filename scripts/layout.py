# meerkat-phase core layout
import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# GDS layers of the kit
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
MET3_TEXT = (70, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
HVTP = (78, 44)

GRID = 0.005

# Placement pitches
TRACK = 0.3          # met2 track width
TRACK_PITCH = 0.6
TRACK_GAP = 0.6      # from diffusion or resistor head to the first track
BUS = 0.4            # met3 bus width
BUS_PITCH = 0.9
ROW_GAP = 1.2
TAP_GAP = 0.4        # diffusion to tap stripe
WELL_MARGIN = 0.3
RES_SPACE = 0.48     # between resistor segments
RES_TAP_GAP = 0.6
RES_HEAD = 2.08      # poly beyond the resistor body: contact slot and enclosure


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


# Schematic devices
SPICE = ROOT / "spice"


def read_devices(cell):
    """Instances of the cell's subcircuit by name, with their nets and sizes"""
    text = (SPICE / f"{cell}.sp").read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        positional = [w for w in words[1:] if "=" not in w]
        model = positional[-1]
        nets = positional[:-1]
        device = {"model": model.replace("sky130_fd_pr__", ""), "nets": nets}
        for key in ("w", "l", "nf"):
            if key in params:
                device[key] = float(params[key])
        device.setdefault("nf", 1)
        if len(nets) == 4:
            device.update(d=nets[0], g=nets[1], s=nets[2], b=nets[3])
        devices[words[0].upper()] = device
    return devices


class Shapes:
    """A cell under construction, with rectangles on kit layers"""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 1e-6 and y1 - y0 > 1e-6:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Centred array of square cuts inside the box"""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = x0 + snap_down((x1 - x0 - (nx - 1) * pitch - size) / 2)
        sy = y0 + snap_down((y1 - y0 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = sx + i * pitch
                y = sy + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def label(self, text, x, y, width, height):
        self.rect(MET3_PIN, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET3_TEXT[0], texttype=MET3_TEXT[1]))


class Pin:
    """A point where a riser leaves a device for its channel"""

    def __init__(self, net, x, y, width=0.26):
        self.net = net
        self.x = x
        self.y = y
        self.width = width


# Contacted stripes
def diff_contacts(shapes, x, y0, y1, margin=0.1):
    """Licon, li and mcon column over a source, drain or tap stripe centred on x"""
    top = y1 - margin
    bottom = y0 + margin
    if top - bottom < 0.17:
        bottom = top = (y0 + y1) / 2
        bottom -= 0.085
        top += 0.085
    shapes.cuts(LICON, 0.17, 0.17, x - 0.085, bottom, x + 0.085, top)
    li_bottom = bottom - 0.08
    li_top = top + 0.08
    shapes.rect(LI, x - 0.085, li_bottom, x + 0.085, li_top)
    mcon_top = min(li_top, y1 - 0.1)
    if mcon_top - li_bottom < 0.17:
        mcon_top = li_bottom + 0.17
    shapes.cuts(MCON, 0.17, 0.19, x - 0.085, li_bottom, x + 0.085, mcon_top)
    shapes.rect(MET1, x - 0.13, li_bottom - 0.03, x + 0.13, mcon_top + 0.06)
    return li_bottom - 0.03


def tap_stripe(shapes, x, y0, y1, well):
    """Substrate or well tap 0.29 wide centred on x"""
    shapes.rect(TAP, x - 0.145, y0, x + 0.145, y1)
    shapes.rect(NSDM if well else PSDM, x - 0.27, y0 - 0.125, x + 0.27, y1 + 0.125)
    return diff_contacts(shapes, x, y0, y1, margin=0.12)


# MOS rows
FLAVOURS = {
    "nfet_01v8": {"p": False, "vt": None},
    "nfet_01v8_lvt": {"p": False, "vt": LVTN},
    "pfet_01v8": {"p": True, "vt": None},
    "pfet_01v8_lvt": {"p": True, "vt": LVTN},
    "pfet_01v8_hvt": {"p": True, "vt": HVTP},
}


def finger_nets(device, flip):
    return (device["d"], device["s"]) if flip else (device["s"], device["d"])


def mos_row(name, devices, islands):
    """One row of MOS fingers with their contacts, tap rings and gate heads.

    islands is a list of (well net or None, tap net, [(device name, flip), ...]).
    Every finger of a row has one polarity; fingers of another width, length or
    threshold get a diffusion of their own, and every gate head sits at the height
    of the widest.
    """
    shapes = Shapes(name)
    flavour = FLAVOURS[devices[islands[0][2][0][0]]["model"]]
    sizes = {}
    for _, _, fingers in islands:
        for device_name, _ in fingers:
            device = devices[device_name]
            assert FLAVOURS[device["model"]]["p"] == flavour["p"], device_name
            sizes[device_name] = (snap(device["w"] / device["fingers"]), device["l"])
    tallest = max(w for w, _ in sizes.values())
    sd = 0.29
    for _, length in sizes.values():
        head = max(length, 0.29)
        pad = max(head + 0.06, 0.35)
        sd = max(sd, snap(0.21 + head - length), snap(0.17 + pad - length), snap(0.14 + 0.32 - length))
    head_top = tallest + 0.49
    ring_low = -0.74
    ring_high = head_top + 0.3 + 0.29
    bottom_pins = []
    top_pins = []
    gates = []
    npc_spans = []
    x = 0.0
    for well, tap_net, fingers in islands:
        island_x0 = x
        first_gate = len(gates)
        attach = tap_stripe(shapes, x + 0.145, ring_low, ring_high, flavour["p"])
        bottom_pins.append(Pin(tap_net, x + 0.145, attach))
        x += 0.29 + TAP_GAP
        diff_start = x
        diff_x0 = x
        strip = None
        pieces = []
        for device_name, flip in fingers:
            device = devices[device_name]
            width, length = sizes[device_name]
            vt = FLAVOURS[device["model"]]["vt"]
            left, right = finger_nets(device, flip)
            if strip is not None and strip != (left, width, vt):
                # close this diffusion and open another beside it, further off across a threshold implant edge
                shapes.rect(DIFF, diff_start, 0, x, strip[1])
                pieces.append((diff_start, x, strip[2]))
                x += 0.27 if strip[2] == vt else 0.6
                diff_start = x
                strip = None
            if strip is None:
                attach = diff_contacts(shapes, x + sd / 2, 0, width)
                bottom_pins.append(Pin(left, x + sd / 2, attach))
                x += sd
            gates.append((x, length, device["g"]))
            x += length
            attach = diff_contacts(shapes, x + sd / 2, 0, width)
            bottom_pins.append(Pin(right, x + sd / 2, attach))
            strip = (right, width, vt)
            x += sd
        shapes.rect(DIFF, diff_start, 0, x, strip[1])
        pieces.append((diff_start, x, strip[2]))
        diff_x1 = x
        npc_spans.append((gates[first_gate], gates[-1]))
        implant = PSDM if flavour["p"] else NSDM
        shapes.rect(implant, diff_x0 - 0.125, -0.125, diff_x1 + 0.125, tallest + 0.125)

        # one threshold implant over each run of like diffusions
        runs = []
        for piece_x0, piece_x1, vt in pieces:
            if vt and runs and runs[-1][2] == vt:
                runs[-1][1] = piece_x1
            else:
                runs.append([piece_x0, piece_x1, vt])
        for run_x0, run_x1, vt in runs:
            if vt:
                shapes.rect(vt, run_x0 - 0.18, -0.18, run_x1 + 0.18, tallest + 0.18)
        x += TAP_GAP
        attach = tap_stripe(shapes, x + 0.145, ring_low, ring_high, flavour["p"])
        bottom_pins.append(Pin(tap_net, x + 0.145, attach))
        x += 0.29

        # tap stripes above and below close the ring, in li only so that risers cross them
        for y0 in (ring_low, ring_high - 0.29):
            shapes.rect(TAP, island_x0, y0, x, y0 + 0.29)
            shapes.rect(NSDM if flavour["p"] else PSDM, island_x0 - 0.125, y0 - 0.125, x + 0.125, y0 + 0.415)
            shapes.cuts(LICON, 0.17, 0.17, island_x0 + 0.6, y0 + 0.06, x - 0.6, y0 + 0.23)
            shapes.rect(LI, island_x0 + 0.06, y0 + 0.06, x - 0.06, y0 + 0.23)
        if well:
            shapes.rect(NWELL, island_x0 - WELL_MARGIN, ring_low - WELL_MARGIN, x + WELL_MARGIN, ring_high + WELL_MARGIN)
        x += 2 * WELL_MARGIN + 1.4 if well else 0.27

    # gates and their heads
    for gate_x, length, net in gates:
        centre = gate_x + length / 2
        head = max(length, 0.29)
        pad = max(head + 0.06, 0.35)
        shapes.rect(POLY, gate_x, -0.13, gate_x + length, tallest + 0.11)
        shapes.rect(POLY, centre - head / 2, tallest + 0.11, centre + head / 2, head_top)

        # the poly contact keeps 0.235 from p diffusion
        shapes.cuts(LICON, 0.17, 0.17, centre - head / 2 + 0.06, tallest + 0.24,
                    centre + head / 2 - 0.06, tallest + 0.41)
        shapes.rect(LI, centre - pad / 2, tallest + 0.24, centre + pad / 2, tallest + 0.41)
        shapes.cuts(MCON, 0.17, 0.19, centre - head / 2 + 0.06, tallest + 0.24,
                    centre + head / 2 - 0.06, tallest + 0.41)
        shapes.rect(MET1, centre - head / 2, tallest + 0.21, centre + head / 2, tallest + 0.44)
        top_pins.append(Pin(net, centre, tallest + 0.21, width=0.32))
    for (first_x, first_length, _), (last_x, last_length, _) in npc_spans:
        shapes.rect(NPC, first_x + first_length / 2 - max(first_length, 0.29) / 2 - 0.1, tallest + 0.14,
                    last_x + last_length / 2 + max(last_length, 0.29) / 2 + 0.1, head_top + 0.1)
    return shapes, bottom_pins, top_pins, ring_low, ring_high


# Resistor rows
def res_row(name, devices, resistors):
    """Straight res_high_po bodies side by side in one RPM, bottoms aligned.

    resistors is a list of (resistor name, net at its bottom end, net at its top end).
    Every resistor is drawn whole, because each body adds the resistance of its two
    contact heads: a resistor cut into segments simulates high.
    """
    shapes = Shapes(name)
    bottom_pins = []
    top_pins = []
    tallest = max(devices[n]["l"] for n, _, _ in resistors)
    x = 0.0
    attach = tap_stripe(shapes, x + 0.145, -RES_HEAD, tallest + RES_HEAD, False)
    bottom_pins.append(Pin("VSS", x + 0.145, attach))
    x += 0.29 + RES_TAP_GAP
    poly_x0 = x
    for resistor, bottom_net, top_net in resistors:
        width = devices[resistor]["w"]
        length = snap(devices[resistor]["l"])
        shapes.rect(POLY, x, -RES_HEAD, x + width, length + RES_HEAD)
        shapes.rect(POLYRES, x, 0, x + width, length)
        slots = max(1, int((width - 0.5 + 0.52) / 0.71 + 1e-6))
        span = slots * 0.19 + (slots - 1) * 0.52
        slot_x = x + snap_down((width - span) / 2)

        # contact heads, slots as the kit draws them
        for body_end, outer, pins, net in ((0, -RES_HEAD, bottom_pins, bottom_net),
                                           (length, length + RES_HEAD, top_pins, top_net)):
            step = 1 if outer > body_end else -1
            for k in range(slots):
                shapes.rect(LICON, slot_x + k * 0.71, body_end, slot_x + k * 0.71 + 0.19, body_end + step * 2.0)
            shapes.rect(LI, x, body_end - step * 0.08, x + width, outer)
            met_inner = body_end - step * 0.055
            met_outer = outer - step * 0.03
            shapes.cuts(MCON, 0.17, 0.19, x + 0.05, min(met_inner, met_outer) + 0.06,
                        x + width - 0.05, max(met_inner, met_outer) - 0.06)
            shapes.rect(MET1, x + 0.05, met_inner, x + width - 0.05, met_outer)
            pins.append(Pin(net, x + width / 2, met_outer, width=0.32))
        x += width + RES_SPACE
    x -= RES_SPACE
    poly_x1 = x
    rpm_x0 = poly_x0 - 0.2
    rpm_x1 = max(poly_x1 + 0.2, rpm_x0 + 1.27)
    shapes.rect(RPM, rpm_x0, -RES_HEAD - 0.2, rpm_x1, tallest + RES_HEAD + 0.2)
    shapes.rect(NPC, poly_x0 - 0.095, -RES_HEAD - 0.095, poly_x1 + 0.095, tallest + RES_HEAD + 0.095)
    shapes.rect(PSDM, rpm_x0 - 0.3, -RES_HEAD - 0.5, rpm_x1 + 0.3, tallest + RES_HEAD + 0.5)
    x = rpm_x1 + RES_TAP_GAP - 0.2
    attach = tap_stripe(shapes, x + 0.145, -RES_HEAD, tallest + RES_HEAD, False)
    bottom_pins.append(Pin("VSS", x + 0.145, attach))
    return shapes, bottom_pins, top_pins, -RES_HEAD, tallest + RES_HEAD


# Channels of met2 tracks
def channel(shapes, pins, edge, direction, order, reserve=False):
    """One met2 track per net, stacked away from edge, with a met1 riser and via from each pin.

    With reserve, every net of order keeps its place whether or not it has pins here,
    so that the tracks of like cells placed side by side line up.
    """
    nets = [net for net in order if reserve or any(p.net == net for p in pins)]
    nets += sorted({p.net for p in pins} - set(nets), key=lambda n: min(p.x for p in pins if p.net == n))
    tracks = []
    for index, net in enumerate(nets):
        if not any(p.net == net for p in pins):
            continue
        y = edge + direction * (TRACK_GAP + index * TRACK_PITCH)
        xs = [p.x for p in pins if p.net == net]
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        shapes.rect(MET2, x0, y - TRACK / 2, x1, y + TRACK / 2)
        for pin in pins:
            if pin.net != net:
                continue
            end = y + direction * 0.16
            shapes.rect(MET1, pin.x - pin.width / 2, pin.y, pin.x + pin.width / 2, end)
            shapes.via1(pin.x, y)
        tracks.append([net, y, x0, x1])
    outer = edge + direction * (TRACK_GAP + (len(nets) - 1) * TRACK_PITCH + TRACK / 2) if nets else edge
    return tracks, outer


class Row:
    """A drawn row with its channels, in its own coordinates"""

    def __init__(self, drawn, bottom_order=(), top_order=(), reserve=False):
        shapes, bottom_pins, top_pins, y_low, y_high = drawn
        self.shapes = shapes
        self.tracks = []
        self.ports = []
        tracks, self.y0 = channel(shapes, bottom_pins, y_low, -1, list(bottom_order), reserve)
        self.tracks += tracks
        tracks, self.y1 = channel(shapes, top_pins, y_high, 1, list(top_order), reserve)
        self.tracks += tracks
        (self.x0, _), (self.x1, _) = shapes.cell.bounding_box()


def pair_fingers(a, b, fingers, rows):
    """Common-centroid fingers of two devices: ABBA in each row, A and B swapped in every other row"""
    per_row = fingers // rows
    pattern = ("ABBA" * per_row)[: 2 * per_row]
    result = []
    for row in range(rows):
        names = {"A": a, "B": b} if row % 2 == 0 else {"A": b, "B": a}
        result.append([(names[letter], index % 2 == 0) for index, letter in enumerate(pattern)])
    return result


def pair_rows(devices, a, b):
    """Finger count and row count for a matched pair"""
    device = devices[a]
    fingers = int(device["nf"])
    if fingers % 2:
        fingers += 1
    for name in (a, b):
        devices[name]["fingers"] = fingers
    finger_width = device["w"] / fingers
    best = None
    for rows in (1, 2, 4):
        if fingers % rows or (rows > 1 and (fingers // rows) < 1):
            continue
        row_width = 2 * fingers / rows * (device["l"] + 0.35)
        height = rows * (finger_width + 6)
        score = abs(math.log(row_width / height))
        if best is None or score < best[0]:
            best = (score, rows)
    return pair_fingers(a, b, fingers, best[1])


# Cell assembly
SIDES = {"SP": "SN", "XP": "XN", "BP": "BN", "INP": "INN", "PBP": "PBN", "NBP": "NBN", "FP": "FN", "KP": "KN",
         "TP": "TN"}
SIDES.update({n: p for p, n in SIDES.items()})


def alternate(nets, index):
    """Track order of a row, with the two sides exchanged in every other row of a pair"""
    return [SIDES.get(net, net) for net in nets] if index % 2 else list(nets)


def assemble(name, rows, left, right, ports):
    """Stack rows centred on x = 0, join their tracks to met3 buses at the sides, ring the cell with a substrate tap"""
    shapes = Shapes(name)
    tracks = []
    top_ports = []
    y = 0.0
    half = 0.0
    for row in rows:
        dx = -snap((row.x0 + row.x1) / 2)
        dy = y - row.y0
        for polygon in row.shapes.cell.polygons:
            shapes.cell.add(polygon.copy().translate(dx, dy))
        for net, ty, tx0, tx1 in row.tracks:
            tracks.append([net, ty + dy, tx0 + dx, tx1 + dx])
        for net, px, py in row.ports:
            top_ports.append((net, px + dx, py + dy))
        half = max(half, (row.x1 - row.x0) / 2)
        y = dy + row.y1 + ROW_GAP
    top = y - ROW_GAP
    half = snap(half + 1.0)

    # buses, innermost first
    bus_x = {}
    for side, nets in ((-1, left), (1, right)):
        for index, net in enumerate(nets):
            bus_x.setdefault(net, []).append(side * (half + index * BUS_PITCH + BUS / 2))
    spans = {}
    for net, ty, tx0, tx1 in tracks:
        for x in bus_x.get(net, []):
            if x < 0:
                shapes.rect(MET2, x - 0.3, ty - TRACK / 2, tx0, ty + TRACK / 2)
            else:
                shapes.rect(MET2, tx1, ty - TRACK / 2, x + 0.3, ty + TRACK / 2)
            shapes.via2(x, ty)
            spans.setdefault((net, x), []).append(ty)

    # join the two buses of a net that no track joins, above the rows
    strap_y = top + 0.6
    for net, xs in bus_x.items():
        if len(xs) == 2 and not any(t[0] == net for t in tracks):
            shapes.rect(MET2, xs[0] - 0.3, strap_y - TRACK / 2, xs[1] + 0.3, strap_y + TRACK / 2)
            for x in xs:
                shapes.via2(x, strap_y)
                spans.setdefault((net, x), []).append(strap_y)
            strap_y += TRACK_PITCH
    top = max(top, strap_y - TRACK_PITCH + TRACK / 2)
    outer = half + max(len(left), len(right)) * BUS_PITCH + 0.6
    ring_y0 = -1.5
    ring_y1 = top + 1.5
    for net, xs in bus_x.items():
        for x in xs:
            ys = spans.get((net, x), [])
            if net == "VSS":
                ys = ys + [ring_y0 + 0.145, ring_y1 - 0.145]
            if ys:
                y0, y1 = min(ys) - 0.3, max(ys) + 0.3
            elif net in ports:
                y0, y1 = 0.0, top
            else:
                continue
            shapes.rect(MET3, x - BUS / 2, y0, x + BUS / 2, y1)
            if net in ports:
                shapes.label(net, x, (y0 + y1) / 2, BUS, min(2.0, y1 - y0))

    # straps of the top row's ports run on to the top edge
    for net, px, py in top_ports:
        shapes.rect(MET3, px - BUS / 2, py, px + BUS / 2, ring_y1)
        shapes.label(net, px, ring_y1 - 1.0, BUS, 2.0)

    # substrate ring
    x0, x1 = -outer, outer
    for rx0, ry0, rx1, ry1 in ((x0, ring_y0, x1, ring_y0 + 0.29), (x0, ring_y1 - 0.29, x1, ring_y1),
                               (x0, ring_y0, x0 + 0.29, ring_y1), (x1 - 0.29, ring_y0, x1, ring_y1)):
        shapes.rect(TAP, rx0, ry0, rx1, ry1)
        shapes.rect(PSDM, rx0 - 0.125, ry0 - 0.125, rx1 + 0.125, ry1 + 0.125)
        horizontal = rx1 - rx0 > ry1 - ry0
        cx, cy = (rx0 + rx1) / 2, (ry0 + ry1) / 2
        if horizontal:
            shapes.cuts(LICON, 0.17, 0.17, rx0 + 0.6, cy - 0.085, rx1 - 0.6, cy + 0.085)
            shapes.rect(LI, rx0 + 0.06, cy - 0.085, rx1 - 0.06, cy + 0.085)
            shapes.cuts(MCON, 0.17, 0.19, rx0 + 0.6, cy - 0.085, rx1 - 0.6, cy + 0.085)
            shapes.rect(MET1, rx0, cy - 0.2, rx1, cy + 0.2)
        else:
            shapes.cuts(LICON, 0.17, 0.17, cx - 0.085, ry0 + 0.6, cx + 0.085, ry1 - 0.6)
            shapes.rect(LI, cx - 0.085, ry0 + 0.06, cx + 0.085, ry1 - 0.06)
            shapes.cuts(MCON, 0.17, 0.19, cx - 0.085, ry0 + 0.6, cx + 0.085, ry1 - 0.6)
            shapes.rect(MET1, cx - 0.2, ry0, cx + 0.2, ry1)
    for x in bus_x.get("VSS", []):
        for cy in (ring_y0 + 0.145, ring_y1 - 0.145):
            shapes.rect(MET2, x - 0.25, cy - 0.25, x + 0.25, cy + 0.25)
            shapes.via1(x, cy)
            shapes.via2(x, cy)
    return shapes.cell


# Cells
def mkp_mirror():
    devices = read_devices("mkp_mirror")
    rows = []

    # power-down clamps, sharing their source
    for name in ("XMDP", "XMDN"):
        devices[name]["fingers"] = 1
    clamps = [("XMDP", True), ("XMDN", False)]
    rows.append(Row(mos_row("clamps", devices, [(None, "VSS", clamps)]), ["VSS", "XP", "XN"], ["PD"]))

    # feedback pair
    for index, row in enumerate(pair_rows(devices, "XMFP", "XMFN")):
        rows.append(Row(mos_row("feedback", devices, [(None, "VSS", row)]),
                        alternate(["VSS", "SP", "SN"], index), alternate(["XP", "XN"], index)))

    left = ["XP", "SP", "PD", "VDD", "VSS"]
    right = ["XN", "SN", "PD", "VDD", "VSS"]
    return assemble("mkp_mirror", rows, left, right, ["VDD", "VSS", "SP", "SN", "XP", "XN", "PD"])


def mkp_gm():
    devices = read_devices("mkp_gm")
    rows = []

    # sink feet, two series switches a side
    for name in ("XMKP", "XMKQ", "XMKN", "XMKM"):
        devices[name]["fingers"] = 1
    feet = [("XMKP", True), ("XMKQ", True), ("XMKM", False), ("XMKN", False)]
    rows.append(Row(mos_row("feet", devices, [(None, "VSS", feet)]), ["VSS", "FP", "FN"], ["VDD"]))

    # sink, tail and source degeneration from the outside in, mirrored about the centre
    resistors = [(name, devices[name]["nets"][1], devices[name]["nets"][0])
                 for name in ("XRBP", "XRTP", "XRSP", "XRSN", "XRTN", "XRBN")]
    rows.append(Row(res_row("resistors", devices, resistors), ["VSS", "SM", "FP", "FN", "TP", "TN"],
                    ["BP", "SP", "SN", "BN", "VDD"]))

    # sinks
    for index, row in enumerate(pair_rows(devices, "XMBP", "XMBN")):
        rows.append(Row(mos_row("sinks", devices, [(None, "VSS", row)]),
                        alternate(["VSS", "BP", "BN", "XP", "XN"], index), alternate(["NBP", "NBN"], index)))

    # input pair, each half in its own well tied to its source, wells crossed over two rows
    fingers = int(devices["XMPP"]["nf"])
    fingers += fingers % 2
    for name in ("XMPP", "XMPN"):
        devices[name]["fingers"] = fingers
    halves = {side: (net, [(name, k % 2 == 0) for k in range(fingers // 2)])
              for side, name, net in (("P", "XMPP", "SP"), ("N", "XMPN", "SN"))}
    for index, order in enumerate(("PN", "NP")):
        islands = [(halves[side][0], halves[side][0], halves[side][1]) for side in order]
        rows.append(Row(mos_row("inputs", devices, islands),
                        alternate(["SP", "SN", "XP", "XN"], index), alternate(["INP", "INN"], index)))

    # tails in one well
    for index, row in enumerate(pair_rows(devices, "XMTP", "XMTN")):
        rows.append(Row(mos_row("tails", devices, [("VDD", "VDD", row)]),
                        alternate(["VDD", "TP", "TN", "SP", "SN"], index), alternate(["PBP", "PBN"], index)))

    left = ["XP", "SP", "BP", "FP", "TP", "INP", "NBP", "PBP", "VDD", "VSS"]
    right = ["XN", "SN", "BN", "FN", "TN", "INN", "NBN", "PBN", "VDD", "VSS"]
    return assemble("mkp_gm", rows, left, right,
                    ["VDD", "VSS", "INP", "INN", "SP", "SN", "XP", "XN", "PBP", "PBN", "NBP", "NBN"])


# Ring
STAGES = 7


def stage_net(net, k):
    """A stage's net under the name that every stage gives it"""
    match = re.fullmatch(r"([A-Z]+)(\d)", net)
    if match and int(match[2]) == k:
        return match[1]
    if match and int(match[2]) == (k - 1) % STAGES:
        return match[1] + "IN"
    return net


def chain(devices, names):
    """Order the fingers of several devices so that neighbours share a strip where they can"""
    def key(name):
        device = devices[name]
        return snap(device["w"] / device["fingers"]), FLAVOURS[device["model"]]["vt"]

    remaining = [name for name in names for _ in range(devices[name]["fingers"])]
    sequence = []
    right = None
    while remaining:
        pick = None
        for name in remaining:
            device = devices[name]
            if right is not None and key(name) == right[1]:
                if device["s"] == right[0]:
                    pick = (name, False)
                elif device["d"] == right[0]:
                    pick = (name, True)
            if pick:
                break
        if pick is None:
            # open with the end that no other device can continue from
            name = remaining[0]
            others = [n for n in remaining if n != name]
            shared = {net for n in others for net in (devices[n]["s"], devices[n]["d"])}
            pick = (name, devices[name]["s"] in shared and devices[name]["d"] not in shared)
        sequence.append(pick)
        remaining.remove(pick[0])
        right = (finger_nets(devices[pick[0]], pick[1])[1], key(pick[0]))
    return sequence


def centroid_rows(devices, names):
    """Fingers of several devices in rows that give every device the same centroid.

    Each row holds an equal share of every device's fingers. A single row is a
    palindrome, which allows at most one odd share; with several rows every other row
    runs in reverse. Rows are added while they bring the block nearer to square.
    """
    counts = {n: int(devices[n]["nf"]) for n in names}
    for name in names:
        devices[name]["fingers"] = counts[name]
    finger_pitch = max(devices[n]["l"] for n in names) + 0.6
    finger_height = max(devices[n]["w"] / counts[n] for n in names) + 6
    best = None
    for rows in (1, 2, 4):
        shares = {n: c // rows for n, c in counts.items()}
        if any(c % rows for c in counts.values()) or (rows == 1 and sum(v % 2 for v in shares.values()) > 1):
            continue
        width = sum(counts.values()) / rows * finger_pitch
        score = abs(math.log(width / (rows * finger_height)))
        if best is None or score < best[0]:
            best = (score, rows, shares)
    if best is None:
        return [chain(devices, names)]
    _, rows, shares = best

    def spread(share):
        """Interleave the shares as evenly as their ratio allows"""
        placed = {n: 0 for n in names}
        sequence = []
        for _ in range(sum(share.values())):
            name = min((n for n in names if placed[n] < share[n]),
                       key=lambda n: ((placed[n] + 0.5) / share[n], names.index(n)))
            placed[name] += 1
            sequence.append(name)
        return sequence

    if rows == 1:
        half = spread({n: v // 2 for n, v in shares.items()})
        sequence = half + [n for n, v in shares.items() if v % 2] + half[::-1]
        return [orient(devices, sequence)]
    sequence = spread(shares)
    return [orient(devices, sequence if row % 2 == 0 else sequence[::-1]) for row in range(rows)]


def orient(devices, sequence):
    """Flip each finger of a fixed order so that it shares a strip with the one before where it can"""
    fingers = []
    right = None
    for name in sequence:
        device = devices[name]
        flip = device["d"] == right and device["s"] != right
        if right is None or (device["s"] != right and device["d"] != right):
            # end on the source, which the next finger can share
            flip = True
        fingers.append((name, flip))
        right = finger_nets(device, flip)[1]
    return fingers


class Composite:
    """Cells drawn side by side as one row of the assembly"""

    def __init__(self, name):
        self.shapes = Shapes(name)
        self.tracks = []
        self.ports = []

    def place(self, row, dx, dy):
        for polygon in row.shapes.cell.polygons:
            self.shapes.cell.add(polygon.copy().translate(dx, dy))
        moved = [[net, ty + dy, tx0 + dx, tx1 + dx] for net, ty, tx0, tx1 in row.tracks]
        self.tracks += moved
        return moved

    def strap(self, net, x, tracks, y0=None, y1=None):
        """A met3 strap at x down to every track of net, each track stretched to reach it"""
        ys = []
        for track in tracks:
            if track[0] != net:
                continue
            track_y = track[1]
            if x - 0.3 < track[2] or x + 0.3 > track[3]:
                self.shapes.rect(MET2, min(x - 0.3, track[2]), track_y - TRACK / 2,
                                 max(x + 0.3, track[3]), track_y + TRACK / 2)
            self.shapes.via2(x, track_y)
            ys.append(track_y)
        low = min(ys + ([y0] if y0 is not None else [])) - 0.3
        high = max(ys + ([y1] if y1 is not None else [])) + 0.3
        self.shapes.rect(MET3, x - BUS / 2, low, x + BUS / 2, high)
        return low, high

    def finish(self):
        (self.x0, self.y0), (self.x1, self.y1) = self.shapes.cell.bounding_box()


# Stage logic as one strip in the manner of a standard cell: nfets below, pfets above,
# each gate a poly line through both with its contact in the band between them, so that
# N, M, B and T each stay within a few microns.
BAND = 1.0           # from the top of the nfets to the bottom of the pfets
RAIL_GAP = 0.4       # diffusion to the li rails
OUTPUT_STRIP = 0.86  # a strip with a column through the band, less the gate length


def logic_sections(local):
    """Sections of the strip, each a list of strips (n net, p net) and gates (nfet, pfet) in turn"""
    by_base = {device["base"]: name for name, device in local.items()}

    def get(base):
        return by_base.get(base)

    sections = [[("VL", None), (get("XMNR"), None), ("D", None), (get("XMNA"), None), ("S", None)]]
    hold = get("XMH")
    if FLAVOURS[local[hold]["model"]]["p"]:
        sections.append([(None, "VDD"), (None, hold), (None, "S")])
    else:
        sections.append([("VSS", None), (hold, None), ("S", None)])
    sections.append([("S", "S"), (get("XMNK"), get("XMPK")), ("KN", "KP"), (get("XMNG"), get("XMPG")), ("VSS", "VDD")])
    sections.append([("VSS", "VDD"), (get("XMIN"), get("XMIP")), ("N", "N")])
    sections.append([("VSS", "VDD"), (get("XMJN"), get("XMJP")), ("M", "M")])
    sections.append([("VSS", "VDD"), (get("XMBN"), get("XMBP")), ("B", "B")])
    sections.append([("VSS", "VDD"), (get("XMTN"), get("XMTP")), ("T", "T")])
    for columns in sections:
        for index in range(1, len(columns), 2):
            for side, name in enumerate(columns[index]):
                if name:
                    nets = {columns[index - 1][side], columns[index + 1][side]}
                    assert nets == {local[name]["s"], local[name]["d"]}, f"{name} between {nets}"
                    assert local[name]["fingers"] == 1, f"{name} needs one finger"
    return sections


def logic_heights(local):
    """Tallest nfet and pfet fingers of the strip"""
    sections = logic_sections(local)
    gates = [gate for columns in sections for gate in columns[1::2]]
    return tuple(max(snap(local[g[side]]["w"] / local[g[side]]["fingers"]) for g in gates if g[side]) for side in (0, 1))


def logic_row(name, local, heights):
    """The stage's detector, keepers, hold, buffers and tap driver as one strip, rails at the given heights"""
    shapes = Shapes(name)
    sections = logic_sections(local)

    def width(name):
        device = local[name]
        return snap(device["w"] / device["fingers"])

    def head(length):
        return max(length, 0.29)

    def base_strip(length):
        pad = max(head(length) + 0.06, 0.35)
        return max(0.29, snap(0.21 + head(length) - length), snap(0.17 + pad - length), snap(0.14 + 0.32 - length))

    n_height, p_height = heights
    pb = BAND
    vss_rail = -n_height - RAIL_GAP - 0.29
    vdd_rail = pb + p_height + RAIL_GAP
    head_y0, head_y1 = 0.31, 0.69
    pad_y0, pad_y1 = 0.385, 0.615

    bottom_pins = []
    top_pins = []
    x = 0.0

    # side ties, a substrate stripe below the band and a well stripe above
    def side_ties(x):
        attach = tap_stripe(shapes, x + 0.145, vss_rail, 0.0, False)
        bottom_pins.append(Pin("VSS", x + 0.145, attach))
        shapes.rect(TAP, x, pb, x + 0.29, vdd_rail + 0.29)
        shapes.rect(NSDM, x - 0.125, pb - 0.125, x + 0.415, vdd_rail + 0.29 + 0.125)
        shapes.cuts(LICON, 0.17, 0.17, x + 0.06, pb + 0.1, x + 0.23, vdd_rail + 0.19)
        shapes.rect(LI, x + 0.06, pb + 0.02, x + 0.23, vdd_rail + 0.27)
        shapes.cuts(MCON, 0.17, 0.19, x + 0.06, pb + 0.1, x + 0.23, vdd_rail + 0.19)
        shapes.rect(MET1, x + 0.015, pb + 0.07, x + 0.275, vdd_rail + 0.22)
        top_pins.append(Pin("VDD", x + 0.145, vdd_rail + 0.22))

    strip_x0 = x
    side_ties(x)
    x += 0.29 + RAIL_GAP
    n_spans = []
    p_spans = []
    heads = []
    columns_drawn = []
    for columns in sections:
        gates = columns[1::2]
        lengths = [max(local[d]["l"] for d in gate if d) for gate in gates]
        n_width = max((width(g[0]) for g in gates if g[0]), default=None)
        p_width = max((width(g[1]) for g in gates if g[1]), default=None)
        section_x0 = x
        strips = []
        for index in range(0, len(columns), 2):
            neighbours = [lengths[i] for i in (index // 2 - 1, index // 2) if 0 <= i < len(lengths)]
            strip = max(base_strip(length) for length in neighbours)
            n_net, p_net = columns[index]
            if n_net not in (None, "VSS", "KN", "D") or p_net not in (None, "VDD", "KP"):
                strip = max(strip, snap(OUTPUT_STRIP - min(neighbours)))
            strips.append((x, x + strip, n_net, p_net))
            x += strip
            if index // 2 < len(gates):
                columns_drawn.append((x, lengths[index // 2], gates[index // 2]))
                x += lengths[index // 2]
        if n_width:
            shapes.rect(DIFF, section_x0, -n_width, x, 0)
            n_spans.append((section_x0, x))
        if p_width:
            shapes.rect(DIFF, section_x0, pb, x, pb + p_width)
            p_spans.append((section_x0, x))

        # strip contacts; supply strips reach their rail in li
        for strip_left, strip_right, n_net, p_net in strips:
            centre = (strip_left + strip_right) / 2
            ends = {}
            for side, net, y0, y1 in ((0, n_net, -(n_width or 0), 0), (1, p_net, pb, pb + (p_width or 0))):
                if not net or net in ("KN", "KP", "D"):
                    continue
                shapes.cuts(LICON, 0.17, 0.17, centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1)
                if net in ("VSS", "VDD"):
                    rail = (vss_rail + 0.06, y1 - 0.02) if side == 0 else (y0 + 0.02, vdd_rail + 0.23)
                    shapes.rect(LI, centre - 0.085, rail[0], centre + 0.085, rail[1])
                    continue
                shapes.rect(LI, centre - 0.085, y0 + 0.02, centre + 0.085, y1 - 0.02)
                shapes.cuts(MCON, 0.17, 0.19, centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1)
                ends[side] = (y0 + 0.04, y1 - 0.04)
            if 0 in ends and 1 in ends:
                shapes.rect(MET1, centre - 0.13, ends[0][0], centre + 0.13, ends[1][1])
            for side, (y0, y1) in ends.items():
                shapes.rect(MET1, centre - 0.13, y0, centre + 0.13, y1)
            columns_drawn.append((centre, None, (n_net if 0 in ends else None, p_net if 1 in ends else None)))
        x += 0.27 + 0.2

    # gates, each a poly line through the band with its contact in the band
    for gate_x, length, (n_name, p_name) in [c for c in columns_drawn if c[1] is not None]:
        centre = gate_x + length / 2
        size = head(length)
        for side, name in ((0, n_name), (1, p_name)):
            if not name:
                continue
            device = local[name]
            own = device["l"]
            if side == 0:
                shapes.rect(POLY, centre - own / 2, -width(name) - 0.13, centre + own / 2, head_y0)
            else:
                shapes.rect(POLY, centre - own / 2, head_y1, centre + own / 2, pb + width(name) + 0.13)
        # one contact at the centre of a long gate keeps its pad clear of the next column
        shapes.rect(POLY, centre - size / 2, head_y0, centre + size / 2, head_y1)
        shapes.rect(LICON, centre - 0.085, 0.415, centre + 0.085, 0.585)
        shapes.rect(LI, centre - 0.175, 0.415, centre + 0.175, 0.585)
        shapes.rect(MCON, centre - 0.085, 0.415, centre + 0.085, 0.585)
        shapes.rect(MET1, centre - 0.145, pad_y0, centre + 0.145, pad_y1)
        net = local[n_name or p_name]["g"]
        heads.append((net, centre, n_name, p_name))
    heads_x = [h[1] for h in heads]
    shapes.rect(NPC, min(heads_x) - 0.5, 0.315, max(heads_x) + 0.5, 0.685)

    x += RAIL_GAP - 0.47
    side_ties(x)
    strip_x1 = x + 0.29

    # rails in li, so that risers cross them
    for y0, implant in ((vss_rail, PSDM), (vdd_rail, NSDM)):
        shapes.rect(TAP, strip_x0, y0, strip_x1, y0 + 0.29)
        shapes.rect(implant, strip_x0 - 0.125, y0 - 0.125, strip_x1 + 0.125, y0 + 0.415)
        shapes.cuts(LICON, 0.17, 0.17, strip_x0 + 0.6, y0 + 0.06, strip_x1 - 0.6, y0 + 0.23)
        shapes.rect(LI, strip_x0 + 0.06, y0 + 0.06, strip_x1 - 0.06, y0 + 0.23)

    # implants and the well
    n_x0, n_x1 = min(s[0] for s in n_spans), max(s[1] for s in n_spans)
    p_x0, p_x1 = min(s[0] for s in p_spans), max(s[1] for s in p_spans)
    shapes.rect(NSDM, n_x0 - 0.125, -n_height - 0.125, n_x1 + 0.125, 0.125)
    shapes.rect(PSDM, p_x0 - 0.125, pb - 0.125, p_x1 + 0.125, pb + p_height + 0.125)
    # one lvt implant over each run of lvt gates that no standard gate interrupts
    for side in (0, 1):
        gates = sorted((gate_x, length, gate[side]) for gate_x, length, gate in columns_drawn
                       if length is not None and gate[side])
        runs = []
        for gate_x, length, name in gates:
            device = local[name]
            low = gate_x + length / 2 - device["l"] / 2
            if not FLAVOURS[device["model"]]["vt"]:
                runs.append(None)
                continue
            y0, y1 = (-width(name), 0) if side == 0 else (pb, pb + width(name))
            if runs and runs[-1]:
                run = runs[-1]
                runs[-1] = (run[0], low + device["l"], min(run[2], y0), max(run[3], y1))
            else:
                runs.append((low, low + device["l"], y0, y1))
        for run in runs:
            if run:
                shapes.rect(LVTN, run[0] - 0.18, run[2] - 0.18, run[1] + 0.18, run[3] + 0.18)
    shapes.rect(NWELL, strip_x0 - WELL_MARGIN, pb - 0.5, strip_x1 + WELL_MARGIN, vdd_rail + 0.29 + WELL_MARGIN)

    # wiring: outputs feed the next section's gate across the band, N and S jump in met2
    strips_by_net = {}
    for centre, length, nets in columns_drawn:
        if length is None:
            for side, net in enumerate(nets):
                if net:
                    strips_by_net.setdefault(net, []).append((centre, side))
    heads_by_net = {}
    for net, centre, n_name, p_name in heads:
        heads_by_net.setdefault(net, []).append((centre, n_name, p_name))

    def column(net):
        both = [c for c, side in strips_by_net[net] if side == 0 and (c, 1) in strips_by_net[net]]
        return both[0]

    # M and B reach the next gate along the band
    for net in ("M", "B"):
        source = column(net)
        target = [c for c, _, _ in heads_by_net[net]][0]
        shapes.rect(MET1, source - 0.13, pad_y0, target, pad_y1)

    # N reaches its buffer along the band and its keepers over the pfets in met2
    source = column("N")
    buffer = max(c for c, _, _ in heads_by_net["N"])
    keeper = min(c for c, _, _ in heads_by_net["N"])
    shapes.rect(MET1, source - 0.13, pad_y0, buffer, pad_y1)
    jump_y = pb + 0.7
    shapes.rect(MET1, keeper - 0.13, pad_y0, keeper + 0.13, jump_y + 0.16)
    shapes.via1(keeper, jump_y)
    shapes.via1(source, jump_y)
    shapes.rect(MET2, keeper - 0.16, jump_y - 0.13, source + 0.16, jump_y + 0.13)

    # S reaches the detector gate under the nfets in met2
    s_column = column("S")
    detector = [c for c, _, _ in heads_by_net["S"]][0]
    jump_y = -0.2
    shapes.rect(MET1, detector - 0.13, jump_y - 0.16, detector + 0.13, pad_y1)
    shapes.via1(detector, jump_y)
    shapes.via1(s_column, jump_y)
    shapes.rect(MET2, s_column - 0.16, jump_y - 0.13, detector + 0.16, jump_y + 0.13)

    # the switch's and the hold device's S strips join the keepers' column beside the band
    for centre, side in strips_by_net["S"]:
        if centre != s_column:
            y = -0.2 if side == 0 else pb + 0.2
            shapes.rect(MET1, centre - 0.13, y - 0.13, s_column + 0.13, y + 0.13)

    # pins: S and VL down from their first strips, T and B up, gate inputs up from their contacts
    for net in ("S", "VL"):
        centre = min(c for c, side in strips_by_net[net] if side == 0)
        bottom_pins.append(Pin(net, centre, -n_height + 0.04, width=0.26))
    for net in ("T", "B"):
        top_pins.append(Pin(net, column(net), pb + 0.07, width=0.26))
    for net, centre, n_name, p_name in heads:
        if net in ("TIN", "T", "PD", "PDB"):
            top_pins.append(Pin(net, centre, pad_y0, width=0.26))
    return shapes, bottom_pins, top_pins, vss_rail, vdd_rail + 0.29


# Stage floorplan, bottom up, with the resistor upright at the left, C end down. Each row lists
# its devices in order as (device, net on the left of its first finger, fingers taken or None
# for the rest); a device's fingers alternate so that they share strips. The ramp capacitors
# and the ramp pfets stand near the C end and the logic strip at the S end.
STAGE_PLAN = [
    ("ncap", [("XMCN", "VSS", None)]),
    ("pcap", [("XMCP", "VDD", None), ("XMPA", "C", None), ("XMPR", "U", None)]),
    ("logic", []),
]
LOGIC_DEVICES = {"XMNR", "XMNA", "XMH", "XMNK", "XMPK", "XMNG", "XMPG", "XMIN", "XMIP", "XMJN", "XMJP", "XMBN",
                 "XMBP", "XMTN", "XMTP"}
# widest finger: the capacitor rows take whole devices, the logic one finger a device
STAGE_FINGER = 4.1
RES_GAP = 1.0
# links run side by side over the whole array, so they keep twice the track pitch
LINK_PITCH = 1.2
STAGE_ROW_GAP = 0.6
# nets that run through every stage, outermost in each channel
STAGE_GLOBALS = ["VSS", "VDD", "VL", "VH", "PD", "PDB"]


def plan_fingers(local, plan, polarity):
    """Fingers of a row in the planned order, each oriented by the net on its left"""
    by_base = {device["base"]: name for name, device in local.items()
               if not device["model"].startswith("res") and FLAVOURS[device["model"]]["p"] == polarity}
    left_over = {by_base[base]: local[by_base[base]]["fingers"] for base, _, _ in plan if base in by_base}
    fingers = []
    for base, left, count in plan:
        name = by_base.get(base)
        if name is None:
            continue
        for _ in range(left_over[name] if count is None else count):
            device = local[name]
            assert left in (device["s"], device["d"]), f"{name} has no {left}"
            flip = device["d"] == left
            fingers.append((name, flip))
            left = finger_nets(device, flip)[1]
            left_over[name] -= 1
    assert not any(left_over.values()), f"fingers left out of the plan: {left_over}"
    return fingers


def pack(segments, gap=0.3):
    """Place (net, x0, x1) segments on the fewest tracks, each net on one track"""
    ends = []
    placed = {}
    for net, x0, x1 in sorted(segments, key=lambda segment: segment[1]):
        free = [index for index, end in enumerate(ends) if end + gap <= x0]
        index = free[0] if free else len(ends)
        if index == len(ends):
            ends.append(x1)
        ends[index] = x1
        placed[net] = index
    return placed, len(ends)


def ring_stages(devices):
    """Seven like stages side by side, each in the rows of STAGE_PLAN, taps on straps in stage order"""
    members = [sorted((n for n in devices if re.fullmatch(rf"X[MR][A-Z]*{k}", n)), key=lambda n: n[:-1])
               for k in range(STAGES)]
    stage_devices = []
    for k, names in enumerate(members):
        local = {}
        for name in names:
            fingers = max(int(devices[name]["nf"]), math.ceil(devices[name]["w"] / STAGE_FINGER - 1e-6))
            device = dict(devices[name], fingers=fingers, base=name[:-1])
            device["nets"] = [stage_net(net, k) for net in device["nets"]]
            for terminal in "dgs":
                if terminal in device:
                    device[terminal] = stage_net(device[terminal], k)
            local[name] = device
        stage_devices.append(local)
        planned = {base for _, plan in STAGE_PLAN for base, _, _ in plan} | LOGIC_DEVICES
        assert all(d["base"] in planned or d["model"].startswith("res") for d in local.values()), "device out of the plan"

    # draw every row of every stage, pins still unrouted
    heights = [max(h) for h in zip(*(logic_heights(local) for local in stage_devices))]
    drawn_stages = []
    for k, local in enumerate(stage_devices):
        drawn = []
        for row_kind, plan in STAGE_PLAN:
            if row_kind == "logic":
                drawn.append((row_kind, logic_row(f"stage{k}", local, heights)))
            else:
                tap = "VDD" if row_kind.startswith("p") else "VSS"
                well = tap if row_kind.startswith("p") else None
                drawn.append((row_kind, mos_row(f"stage{k}", local, [(well, tap, plan_fingers(local, plan, row_kind.startswith("p")))])))
        drawn_stages.append(drawn)

    # the resistor stands upright at the left of the rows, C end down
    resistors = [[(n, d["nets"][1], d["nets"][0]) for n, d in local.items() if d["model"].startswith("res")]
                 for local in stage_devices]
    resistor = res_row("resistor", stage_devices[0], resistors[0])
    (res_x0, _), (res_x1, _) = resistor[0].cell.bounding_box()
    res_dx = snap(-RES_GAP - res_x1)
    res_x = {pin.net: pin.x + res_dx for pin in resistor[1] + resistor[2] if pin.net != "VSS"}
    assert len(resistors[0]) == 1 and res_x[resistors[0][0][1]] == res_x[resistors[0][0][2]]

    # a strip or gate whose net nothing else in the stage touches needs no track
    def wanted_pins(drawn):
        count = {}
        for _, (_, bottom, top, _, _) in drawn:
            for pin in bottom + top:
                count[pin.net] = count.get(pin.net, 0) + 1
        return lambda pin: pin.net in STAGE_GLOBALS or pin.net in ("T", "B", "TIN") or pin.net in res_x or count[pin.net] > 1

    # straps near the middle of each net's pins, the same places in every stage
    keep = wanted_pins(drawn_stages[0])
    xs = {}
    channels = {}
    for row_kind, (_, bottom, top, _, _) in drawn_stages[0]:
        for side, pins in (("bottom", bottom), ("top", top)):
            for pin in pins:
                if keep(pin) and pin.net not in STAGE_GLOBALS:
                    xs.setdefault(pin.net, []).append(pin.x)
                    channels.setdefault(pin.net, set()).add((row_kind, side))
    strapped = [net for net in xs if (len(channels[net]) > 1 or net in ("T", "B", "TIN")) and net not in res_x]
    wanted = {net: sorted(xs[net])[len(xs[net]) // 2] for net in strapped}
    offsets = {}
    previous, previous_net = max(res_x.values()) + 0.3, None
    for net in sorted(wanted, key=wanted.get):
        gap = 2 * BUS_PITCH if previous_net and ("B" in (net, previous_net) or "T" in (net, previous_net)) else BUS_PITCH
        previous, previous_net = max(wanted[net], previous + gap), net
        offsets[net] = snap(previous)

    # channel tracks: globals outermost in a fixed order, the rest packed nearer the row
    layouts = []
    for drawn in drawn_stages:
        keep = wanted_pins(drawn)
        layout = {}
        for row_kind, (_, bottom, top, _, _) in drawn:
            for side, pins in (("bottom", bottom), ("top", top)):
                pins = [pin for pin in pins if keep(pin)]
                segments = []
                for net in dict.fromkeys(pin.net for pin in pins if pin.net not in STAGE_GLOBALS):
                    net_xs = [pin.x for pin in pins if pin.net == net] + ([offsets[net]] if net in offsets else [])
                    net_xs += [res_x[net]] if net in res_x else []
                    segments.append((net, min(net_xs) - 0.3, max(net_xs) + 0.3))
                layout[(row_kind, side)] = (pins, segments, pack(segments))
        layouts.append(layout)
    counts = {}
    global_nets = {}
    for layout in layouts:
        for key, (pins, _, (_, used)) in layout.items():
            counts[key] = max(counts.get(key, 0), used)
            global_nets.setdefault(key, set()).update(pin.net for pin in pins if pin.net in STAGE_GLOBALS)
    global_index = {key: {net: counts[key] + index for index, net in
                          enumerate(n for n in STAGE_GLOBALS if n in global_nets[key])} for key in counts}
    depth = {key: counts[key] + len(global_index[key]) for key in counts}

    # rows stacked with their channels, the same heights in every stage
    right = max(max(row[1][0].cell.bounding_box()[1][0] for row in drawn) for drawn in drawn_stages)
    right = max(right, max(offsets.values()) + BUS_PITCH)
    left = res_dx + res_x0
    width = right - left + 1.0
    centre_x = (right + left) / 2
    composite = Composite("stages")
    slots = list(range(0, STAGES, 2)) + list(range(STAGES - 1 - STAGES % 2, 0, -2))
    stage_tracks = []
    for k, (drawn, layout) in enumerate(zip(drawn_stages, layouts)):
        dx = snap(slots[k] * width + width / 2 - centre_x)
        y = 0.0
        tracks = []
        for row_kind, (shapes, _, _, y_low, y_high) in drawn:
            below = depth[(row_kind, "bottom")]
            above = depth[(row_kind, "top")]
            low_extent = TRACK_GAP + (below - 1) * TRACK_PITCH + TRACK / 2 if below else TRACK_GAP
            dy = y + low_extent - y_low
            for polygon in shapes.cell.polygons:
                composite.shapes.cell.add(polygon.copy().translate(dx, dy))
            for side, edge, direction in (("bottom", y_low, -1), ("top", y_high, 1)):
                pins, segments, (placed, _) = layout[(row_kind, side)]
                spans = {net: (x0, x1) for net, x0, x1 in segments}
                for net in set(pin.net for pin in pins):
                    index = global_index[(row_kind, side)][net] if net in STAGE_GLOBALS else placed[net]
                    track_y = edge + dy + direction * (TRACK_GAP + index * TRACK_PITCH)
                    if net in STAGE_GLOBALS:
                        net_xs = [pin.x for pin in pins if pin.net == net]
                        x0, x1 = min(net_xs) - 0.3, max(net_xs) + 0.3
                    else:
                        x0, x1 = spans[net]
                    composite.shapes.rect(MET2, x0 + dx, track_y - TRACK / 2, x1 + dx, track_y + TRACK / 2)
                    for pin in pins:
                        if pin.net == net:
                            composite.shapes.rect(MET1, pin.x + dx - pin.width / 2, pin.y + dy,
                                                  pin.x + dx + pin.width / 2, track_y + direction * 0.16)
                            composite.shapes.via1(pin.x + dx, track_y)
                    tracks.append([net, track_y, x0 + dx, x1 + dx])
            extent = TRACK_GAP + (above - 1) * TRACK_PITCH + TRACK / 2 if above else TRACK_GAP
            y = dy + y_high + extent + STAGE_ROW_GAP
            row_top = dy + y_high

        # resistor top level with the logic's top; S and C reach their tracks in met1 beside it
        resistor = res_row(f"resistor{k}", stage_devices[k], resistors[k])
        res_pins = {pin.net: pin for pin in resistor[1] + resistor[2] if pin.net != "VSS"}
        res_dy = snap(row_top - resistor[4])
        for polygon in resistor[0].cell.polygons:
            composite.shapes.cell.add(polygon.copy().translate(dx + res_dx, res_dy))
        reach = {}
        for net, pin in res_pins.items():
            x = pin.x + dx + res_dx
            ys = [t[1] for t in tracks if t[0] == net]
            end = pin.y + res_dy
            low, high = min(ys + [end]) - 0.16, max(ys + [end]) + 0.16
            composite.shapes.rect(MET1, x - 0.13, low, x + 0.13, high)
            for track_y in ys:
                composite.shapes.via1(x, track_y)
            reach[net] = (low, high)
        spans_at_res = sorted(reach.values())
        assert spans_at_res[0][1] + 0.14 < spans_at_res[1][0], "S and C overlap beside the resistor"
        composite.tracks += tracks
        stage_tracks.append((dx, tracks))
    top = max(y - STAGE_ROW_GAP, max(high for _, high in reach.values()))

    # links from each T to the next stage's input, each on the lowest free level above the stages
    strap_x = {(k, net): stage_tracks[k][0] + offset for k in range(STAGES) for net, offset in offsets.items()}

    # A link shorter than the longest runs on past one of its ends, inside the array, so
    # that every tap carries the same length of wire.
    links = [(strap_x[(k, "T")], strap_x[((k + 1) % STAGES, "TIN")]) for k in range(STAGES)]
    longest = max(abs(x_to - x_from) for x_from, x_to in links)
    inside = (min(strap_x.values()), max(strap_x.values()))
    spans = []
    for k, (x_from, x_to) in enumerate(links):
        direction = 1 if x_to > x_from else -1
        extra = longest - abs(x_to - x_from)
        if inside[0] <= x_to + direction * extra <= inside[1]:
            x_to += direction * extra
        else:
            x_from -= direction * extra
        spans.append((min(x_from, x_to) - 0.3, max(x_from, x_to) + 0.3, k))
    ends = []
    level_of = {}
    for x0, x1, k in sorted(spans):
        free = [index for index, end in enumerate(ends) if end + 0.3 < x0]
        index = free[0] if free else len(ends)
        if index == len(ends):
            ends.append(x1)
        ends[index] = x1
        level_of[k] = top + 0.8 + index * LINK_PITCH
    port_top = top + 0.8 + (len(ends) - 1) * LINK_PITCH + 0.6
    for x0, x1, k in spans:
        level = level_of[k]
        composite.shapes.rect(MET2, x0, level - TRACK / 2, x1, level + TRACK / 2)
        composite.shapes.via2(strap_x[(k, "T")], level)
        composite.shapes.via2(strap_x[((k + 1) % STAGES, "TIN")], level)
    for k, (_, tracks) in enumerate(stage_tracks):
        for net in offsets:
            reach = {"TIN": level_of[(k - 1) % STAGES], "B": port_top, "T": port_top}.get(net)
            composite.strap(net, strap_x[(k, net)], tracks, y1=reach)
        for net in ("B", "T"):
            composite.ports.append((f"{net}{k}", strap_x[(k, net)], port_top))

    # supply and bias tracks run through every stage
    spans = {}
    for net, y, x0, x1 in composite.tracks:
        if net in STAGE_GLOBALS:
            span = spans.setdefault((net, y), [x0, x1])
            span[0], span[1] = min(span[0], x0), max(span[1], x1)
    composite.tracks = []
    for (net, y), (x0, x1) in spans.items():
        composite.shapes.rect(MET2, x0, y - TRACK / 2, x1, y + TRACK / 2)
        composite.tracks.append([net, y, x0, x1])
    composite.finish()
    return composite


def mkp_ring():
    devices = read_devices("mkp_ring")
    rows = []

    # sources and their bias, long devices of one kind in common-centroid blocks
    others = [n for n in devices if not re.fullmatch(r"X[MR][A-Z]*\d", n)]
    groups = {}
    for name in others:
        device = devices[name]
        devices[name]["fingers"] = int(device["nf"])
        key = (FLAVOURS[device["model"]]["p"], device["model"], device["l"]) if device["l"] >= 1 else (FLAVOURS[device["model"]]["p"],)
        groups.setdefault(key, []).append(name)
    for key in sorted(groups, key=lambda k: (k[0], -k[2] if len(k) > 1 else 0)):
        names = groups[key]
        polarity = key[0]
        tap = devices[names[0]]["b"]
        well = tap if polarity else None
        blocks = centroid_rows(devices, names) if len(key) > 1 and len(names) > 1 else [chain(devices, names)]
        for fingers in blocks:
            rows.append(Row(mos_row("sources", devices, [(well, tap, fingers)]), [tap]))

    rows.append(ring_stages(devices))

    # a bus for every net that more than one row carries, sides taken in turn
    carried = {}
    for row in rows:
        for net in {t[0] for t in row.tracks}:
            carried[net] = carried.get(net, 0) + 1
    shared = sorted(net for net, count in carried.items() if count > 1 and net not in ("VDD", "VSS", "X", "PD"))
    left = ["X"] + shared[0::2] + ["PD", "VDD", "VSS"]
    right = ["X"] + shared[1::2] + ["PD", "VDD", "VSS"]
    return assemble("mkp_ring", rows, left, right, ["VDD", "VSS", "X", "PD"])


# Two rings
VCO_GAP = 2.0


def mkp_vco():
    """Ring N as drawn, ring P mirrored above it, so that the taps of both face each other in the same order"""
    ring = mkp_ring()
    _, (_, ring_y1) = ring.bounding_box()
    shift = 2 * ring_y1 + VCO_GAP
    shapes = Shapes("mkp_vco")
    pin_layers = {MET3_PIN, MET3_TEXT}
    for polygon in ring.polygons:
        if (polygon.layer, polygon.datatype) in pin_layers:
            continue
        shapes.cell.add(polygon.copy())
        shapes.cell.add(polygon.copy().mirror((0, 0), (1, 0)).translate(0, shift))

    # ports of each ring under the pair's names, the supplies and power-down once
    pins = {}
    for polygon in ring.polygons:
        if (polygon.layer, polygon.datatype) == MET3_PIN:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            pins[(round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))] = (x1 - x0, y1 - y0)
    shared = {"VDD", "VSS", "PD"}
    labelled = set()
    for label in ring.labels:
        x, y = label.origin
        width, height = pins[(round(x, 3), round(y, 3))]
        for side, y_at in (("N", y), ("P", shift - y)):
            name = label.text
            if name in shared:
                if name in labelled:
                    continue
                labelled.add(name)
            else:
                name = f"X{side}" if name == "X" else f"{name[0]}{side}{name[1:]}"
            shapes.label(name, x, y_at, width, height)

    # join the supply and power-down buses of the two rings across the gap
    bus_layer = (MET3[0], MET3[1])
    for label in ring.labels:
        if label.text not in shared:
            continue
        x, _ = label.origin
        for polygon in ring.polygons:
            if (polygon.layer, polygon.datatype) != bus_layer:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= x <= x1 and y1 - y0 > x1 - x0 and y0 <= label.origin[1] <= y1:
                shapes.rect(MET3, x0, y1 - 0.5, x1, shift - y1 + 0.5)
    return shapes.cell


CELLS = {"mkp_mirror": mkp_mirror, "mkp_gm": mkp_gm, "mkp_ring": mkp_ring, "mkp_vco": mkp_vco}


def main():
    global SPICE
    parser = argparse.ArgumentParser(description="Draw the analog core cells")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--spice", default=str(SPICE), help="folder of the schematics to draw")
    args = parser.parse_args()
    SPICE = Path(args.spice)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        cell = CELLS[name]()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = out / f"{name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"layout: {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
              f"{x1 - x0:.1f} x {y1 - y0:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
