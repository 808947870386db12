# =============================================================================
# array.py  common-centroid current cell array, drawn with klayout.db
# =============================================================================

import argparse
import math
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# -----------------------------------------------------------------------------
# Layers and rules, in nm
# -----------------------------------------------------------------------------

ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
BOUNDARY = (189, 0)

LINE        = 300      # M2 to M4 tracks and M3 gate lines
PITCH       = 800      # trunk pitch in the margin
SLOT_PITCH  = 1200     # gate line positions in the margin
CUT         = 190      # via side
RAIL        = 500      # M1 source and drain rails
OUTPUT_RAIL = 300      # M1 rails of the output drains
LEVEL       = 1000     # rail pitch below and above a row
GAP         = 1500     # between devices in a row
ROW_GAP     = 800
TAP_L       = 1000     # substrate tie strip height
SPARE       = 5000     # row width beyond the widest source row

# device rows, from each device's origin and poly
ROW_FLOOR     = 300   # below the lowest source rail, on top of ROW_GAP
RAIL_BELOW    = 800   # poly bottom to the first source rail
RAIL_ABOVE    = 500   # tallest strip to the first drain rail
STRIP_OVERLAP = 100   # rail drops onto the kit's contact strips
BAR           = 300   # gate poly bar height
BAR_LEFT      = 480   # bar reach left of the device
GATE_X        = 370   # gate via stack, left of the device
GATE_PAD_W    = 360   # M1 under the gate via
GATE_PAD_H    = 260
CONTACT_X     = 320   # gate contact, left of the device
CONTACT_SIDE  = 160

# array plan
CELLS        = 31      # thermometer cells, as many as cells/array.spice holds
ROWS         = 4       # tile rows inside the dummy ring
FINGERS      = 16      # source fingers in one row
CELLS_FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "cells")
TOP_CELL     = "array"

GLOBAL = ["VSS", "VBN", "VBL", "VBC", "OUTP", "OUTN"]
OUTPUTS = ["OUTP", "OUTN"]

# channel lines under each tile row: net, width, space below
CHANNEL = [("VSS", 1000, 600), ("VBN", 500, 600), ("VBL", 500, 600), ("VBC", 500, 600)]
CHANNEL_TOP = 1000

# output lines, shared by two facing tile rows, and their buses
# Line widths follow the current each column adds, at the kit's 2 mA/um for
# Metal4 and Metal5. The lines sit farther apart than Magic's 8 um sidewall
# halo, so OUTP and OUTN see no coupling along their length.
TILE_CURRENT = 0.27    # mA, one MSB cell and its lin unit at full scale
JMAX         = 2.0     # mA/um, Metal2 to Metal5 above 0.3 um
OUTPUT_MIN   = 400     # narrowest output line, for the drop's Via4
OUTPUT_GAP   = 8500    # between OUTP and OUTN lines and buses
ZONE_EDGE    = 500     # from the top tap to a line
BUS_X        = 3000    # OUTP bus from the right dummy column's left edge


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def spice_lines(path):
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if not raw or raw.startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def number(text, params):
    text = text.strip("{}' ")
    if text in params:
        return float(params[text])
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise SystemExit(f"array.py: can't read the value {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


class Subckt:
    def __init__(self, name, ports, defaults, body):
        self.name, self.ports, self.defaults, self.body = name, ports, defaults, body


def read_subckts(paths):
    found = {}
    for path in paths:
        current = None
        for line in spice_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = Subckt(words[1], ports, defaults, [])
                found[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current.body.append(words)
    return found


class Device:
    def __init__(self, name, drain, gate, source, width, length, fingers):
        self.name, self.drain, self.gate, self.source = name, drain, gate, source
        self.width, self.length, self.fingers = width, length, fingers


def devices_of(subckt, instance_params, nets, prefix):
    """The nmos devices of one instance, with nets named as in the array."""
    params = dict(subckt.defaults)
    params.update(instance_params)
    found = []
    for words in subckt.body:
        if words[0][0] in "Cc":
            continue
        if words[0][0] not in "Xx" or words[5] != "sg13_lv_nmos":
            raise SystemExit(f"array.py: {subckt.name} holds {words[0]}, which the array script does not draw")
        values = dict(word.split("=", 1) for word in words[6:])
        ng = int(number(values.get("ng", "1"), params))
        m = int(round(number(values.get("m", "1"), params)))
        width = round(number(values["w"], params) * 1e9 / ng / 10) * 10
        length = round(number(values["l"], params) * 1e9 / 5) * 5
        net = {port: nets[port] for port in subckt.ports}
        name = lambda node: net.get(node, f"{prefix}.{node}")
        found.append(Device(f"{prefix}.{words[0]}", name(words[1]), name(words[2]), name(words[3]), width, length, m * ng))
    return found


def read_array(cells_folder):
    subckts = read_subckts([os.path.join(cells_folder, f"{name}.spice") for name in ("array", "cell_msb", "cell_bin")])
    top = subckts["array"]
    groups = {"cell_msb": [], "cell_bin": []}
    for words in top.body:
        if words[0][0] in "Cc":
            continue
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        kind = nodes.pop()
        if kind not in groups:
            raise SystemExit(f"array.py: the array holds {words[0]} of {kind}, which the script does not place")
        nets = dict(zip(subckts[kind].ports, nodes))
        groups[kind].append((words[0], nets, devices_of(subckts[kind], params, nets, words[0])))
    index = lambda item: int(re.sub(r"\D", "", item[0]) or 0)
    for kind in groups:
        groups[kind].sort(key=index)
    return top.ports, groups, subckts


# -----------------------------------------------------------------------------
# Placement order
# -----------------------------------------------------------------------------

def centroid_order(rows, cols, cells):
    """Point-symmetric pairs, each taken when it brings the running bowl error
    nearest zero. The binary tile takes one place of the pair that leaves the
    least residue, and the other place holds the last cell."""
    if rows * cols != cells + 1 or (cells + 1) % 2:
        raise SystemExit(f"array.py: {rows} x {cols} tiles do not hold {cells} cells and the binary tile")
    middle = ((rows - 1) / 2, (cols - 1) / 2)
    pairs, seen = [], set()
    for place in [(r, c) for r in range(rows) for c in range(cols)]:
        if place in seen:
            continue
        mirror = (rows - 1 - place[0], cols - 1 - place[1])
        seen |= {place, mirror}
        pairs.append((place, mirror))
    bowl = lambda place: (place[0] - middle[0]) ** 2 + (place[1] - middle[1]) ** 2

    def ordered(binary_pair):
        left = [pair for pair in pairs if pair != binary_pair]
        mean = (sum(2 * bowl(pair[0]) for pair in left) + bowl(binary_pair[1])) / cells
        order, running = [], 0.0
        while left:
            pair = min(left, key=lambda pair: (abs(running + 2 * (bowl(pair[0]) - mean)), pair))
            left.remove(pair)
            running += 2 * (bowl(pair[0]) - mean)
            order += list(pair) if len(order) % 4 == 0 else [pair[1], pair[0]]
        return order + [binary_pair[1]], binary_pair[0]

    return min((ordered(pair) for pair in pairs), key=lambda found: sum(gradient_residue(found[0], rows, cols)))


def gradient_residue(order, rows, cols):
    """Largest running error, in units of one cell's current, of a unit
    linear gradient across the array and of a unit quadratic bowl."""
    middle = ((rows - 1) / 2, (cols - 1) / 2)
    scale = max(middle) or 1.0
    worst_linear = worst_quadratic = 0.0
    for weights in ("x", "y", "q"):
        values = []
        for r, c in order:
            y, x = (r - middle[0]) / scale, (c - middle[1]) / scale
            values.append({"x": x, "y": y, "q": x * x + y * y}[weights])
        mean = sum(values) / len(values)
        running = 0.0
        for value in values:
            running += value - mean
            if weights == "q":
                worst_quadratic = max(worst_quadratic, abs(running))
            else:
                worst_linear = max(worst_linear, abs(running))
    return worst_linear, worst_quadratic


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

class Canvas:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.variants = {}
        self.geometry = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, cell, spec, x1, y1, x2, y2):
        cell.shapes(self.layer(spec)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, cell, level, x, y):
        half = CUT // 2
        self.box(cell, VIA[level], x - half, y - half, x + half, y + half)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"array.py: the kit has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def nmos(self, width, length, fingers):
        cell = self.pcell("nmos", {"w": f"{width * fingers / 1000:.4g}u", "l": f"{length / 1000:.4g}u", "ng": fingers})
        if cell.cell_index() not in self.geometry:
            strips = sorted((box for box in pya.Region(cell.begin_shapes_rec(self.layer(METAL[1]))).each_merged()),
                            key=lambda shape: shape.bbox().left)
            poly = pya.Region(cell.begin_shapes_rec(self.layer(GATPOLY))).bbox()
            activ = pya.Region(cell.begin_shapes_rec(self.layer(ACTIV))).bbox()
            if len(strips) != fingers + 1:
                raise SystemExit(f"array.py: nmos {width}/{length} x {fingers} came out with {len(strips)} contact strips")
            self.geometry[cell.cell_index()] = ([strip.bbox() for strip in strips], poly, activ)
        return cell, self.geometry[cell.cell_index()]


# -----------------------------------------------------------------------------
# Tiles
# -----------------------------------------------------------------------------

class Tile:
    """One cell of the grid: a margin of M4 slots and M2 trunks on the left,
    a channel of M3 lines at the bottom and rows of devices above it."""

    def __init__(self, canvas, name, slots, trunks, channel):
        self.canvas, self.cell = canvas, canvas.layout.create_cell(name)
        self.slots = slots          # net -> slot index
        self.trunks = trunks        # net -> trunk index
        self.channel = channel      # nets of the channel lines
        self.spans = {}             # trunk net -> [low, high]
        self.slot_points = {}       # slot net -> y of each of its vias
        self.drops = []             # output net, x, y of a drain rail that rises to its line
        self.top = 0
        self.floor = 0              # bottom of the channel, at or below the rows
        self.width = 0

    def slot_x(self, index):
        return SLOT_PITCH // 2 + index * SLOT_PITCH

    def trunk_x(self, net):
        return self.margin_slots * SLOT_PITCH + PITCH // 2 + self.trunks[net] * PITCH

    @property
    def device_x(self):
        return self.margin_slots * SLOT_PITCH + self.margin_trunks * PITCH + 1000

    def reach(self, net, y):
        span = self.spans.setdefault(net, [y, y])
        span[0], span[1] = min(span[0], y), max(span[1], y)

    def rail_to_trunk(self, net, x_right, y_low, y_high):
        if net not in self.trunks:
            raise SystemExit(f"array.py: {net} reaches a rail in {self.cell.name} but has no trunk")
        x = self.trunk_x(net)
        self.canvas.box(self.cell, METAL[1], x - LINE // 2, y_low, x_right, y_high)
        self.canvas.via(self.cell, 1, x, (y_low + y_high) // 2)
        self.reach(net, (y_low + y_high) // 2)

    def gate_to_margin(self, net, x_right, y_low):
        y_mid = y_low + LINE // 2
        if net in self.slots:
            x = self.slot_x(self.slots[net])
            self.canvas.via(self.cell, 3, x, y_mid)
            self.canvas.box(self.cell, METAL[4], x - LINE // 2, y_mid - 450, x + LINE // 2, y_mid + LINE // 2)
            self.slot_points.setdefault(net, []).append(y_mid)
        elif net in self.trunks:
            x = self.trunk_x(net)
            self.canvas.via(self.cell, 2, x, y_mid)
            self.reach(net, y_mid)
        else:
            raise SystemExit(f"array.py: the gate net {net} in {self.cell.name} has neither slot nor trunk")
        self.canvas.box(self.cell, METAL[3], x - LINE // 2, y_low, x_right, y_low + LINE)

    def row(self, devices):
        """Devices side by side; level j below and above the row belongs to device j."""
        canvas, cell = self.canvas, self.cell
        placed, x = [], self.device_x
        for device, fingers in devices:
            pcell, (strips, poly, activ) = canvas.nmos(device.width, device.length, fingers)
            placed.append((device, pcell, strips, poly, activ, x))
            x += activ.width() + GAP
        right = x - GAP
        poly_low = min(item[3].bottom for item in placed)
        strip_high = max(max(strip.top for strip in item[2]) for item in placed)
        levels = len(placed)
        floor = self.top + ROW_GAP + ROW_FLOOR
        y0 = floor + RAIL + (levels - 1) * LEVEL + RAIL_BELOW - poly_low

        # An output rail never runs to the margin, so it sits just over its own
        # device and is narrow, which keeps the drain strips short.
        def rail_of(j):
            device, strips = placed[j][0], placed[j][2]
            if device.drain in OUTPUTS:
                return y0 + max(strip.top for strip in strips) + RAIL_ABOVE, OUTPUT_RAIL
            return y0 + strip_high + RAIL_ABOVE + j * LEVEL, RAIL

        for j, (device, pcell, strips, poly, activ, x) in enumerate(placed):
            cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(x, y0)))
            rail_low = y0 + poly_low - RAIL_BELOW - j * LEVEL - RAIL
            rail_high, rail = rail_of(j)

            # source and drain strips to their rails
            sources, drains = strips[0::2], strips[1::2]
            for strip in sources:
                canvas.box(cell, METAL[1], x + strip.left, rail_low, x + strip.right, y0 + strip.bottom + STRIP_OVERLAP)
            for strip in drains:
                canvas.box(cell, METAL[1], x + strip.left, y0 + strip.top - STRIP_OVERLAP, x + strip.right, rail_high + rail)
            self.rail_to_trunk(device.source, x + sources[-1].right, rail_low, rail_low + RAIL)
            following = placed[j + 1] if j + 1 < len(placed) else None
            if device.drain in OUTPUTS and following and following[0].drain == device.drain:
                # rail on to the next, shorter device's first drain, which rises to meet it
                next_x, next_drain = following[5], following[2][1]
                canvas.box(cell, METAL[1], x + drains[0].left, rail_high, next_x + next_drain.right, rail_high + rail)
                canvas.box(cell, METAL[1], next_x + next_drain.left, y0 + next_drain.top - STRIP_OVERLAP,
                           next_x + next_drain.right, rail_high + rail)
            elif device.drain in OUTPUTS:
                x_drop = x + (drains[-1].left + drains[-1].right) // 2
                canvas.box(cell, METAL[1], min(x + drains[0].left, x_drop - RAIL // 2), rail_high, x_drop + RAIL // 2, rail_high + rail)
                canvas.via(cell, 1, x_drop, rail_high + rail // 2)
                self.drops.append((device.drain, x_drop, rail_high))
            else:
                self.rail_to_trunk(device.drain, x + drains[-1].right, rail_high, rail_high + RAIL)

            # gate bar, contact at its left end, down to its M3 line
            bar = y0 + poly.bottom
            bar_mid, gate_x = bar - BAR // 2, x - GATE_X
            contact_x = x - CONTACT_X
            canvas.box(cell, GATPOLY, x - BAR_LEFT, bar - BAR, x + poly.right, bar)
            canvas.box(cell, CONT, contact_x - CONTACT_SIDE // 2, bar_mid - CONTACT_SIDE // 2,
                       contact_x + CONTACT_SIDE // 2, bar_mid + CONTACT_SIDE // 2)
            canvas.box(cell, METAL[1], gate_x - GATE_PAD_W // 2, bar_mid - GATE_PAD_H // 2,
                       gate_x + GATE_PAD_W // 2, bar_mid + GATE_PAD_H // 2)
            canvas.via(cell, 1, gate_x, bar_mid)
            gate_low = rail_low + (RAIL - LINE) // 2
            canvas.box(cell, METAL[2], gate_x - LINE // 2, gate_low, gate_x + LINE // 2, bar)
            canvas.via(cell, 2, gate_x, gate_low + LINE // 2)
            self.gate_to_margin(device.gate, gate_x + LINE // 2, gate_low)

        self.top = max(sum(rail_of(j)) for j in range(levels))
        self.width = max(self.width, right)

    def tap(self, width):
        """Substrate tie across the tile, on VSS."""
        # Magic hangs the PCell's sub! label on any metal over the tap's centre,
        # which would join a drop crossing there to VSS, so the tap is narrowed.
        while any(abs(self.device_x + width // 2 - x) < 1000 for _, x, _ in self.drops):
            width -= 2000
        canvas = self.canvas
        pcell = canvas.pcell("ptap1", {"w": f"{width / 1000:.4g}u", "l": f"{TAP_L / 1000:.4g}u"})
        y0 = self.top + ROW_GAP
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(self.device_x, y0)))
        self.rail_to_trunk("VSS", self.device_x + 1000, y0 + 300, y0 + TAP_L - 300)
        self.top = y0 + TAP_L

    def finish(self, width, floor, targets):
        """Channel lines from floor up, trunks down to them, and drops up to
        the output lines, whose centres targets gives."""
        canvas, cell = self.canvas, self.cell
        for net, (y, line) in channel_lines(floor).items():
            if net in self.channel:
                canvas.box(cell, METAL[3], 0, y, width, y + line)
                if net in self.trunks:
                    canvas.via(cell, 2, self.trunk_x(net), y + line // 2)
                    self.reach(net, y + line // 2)
        for net, x, y in self.drops:
            y_via = targets[net]
            canvas.box(cell, METAL[2], x - LINE // 2, y, x + LINE // 2, y_via + 250)
            for level in (2, 3, 4):
                canvas.via(cell, level, x, y_via)
            for level in (3, 4):
                canvas.box(cell, METAL[level], x - LINE // 2, y_via - 300, x + LINE // 2, y_via + 300)
        for net, (low, high) in self.spans.items():
            x = self.trunk_x(net)
            canvas.box(cell, METAL[2], x - LINE // 2, low - 200, x + LINE // 2, high + 200)


def channel_height():
    return sum(line + space for _, line, space in CHANNEL) + CHANNEL_TOP


def channel_lines(floor):
    """net -> (bottom, width) of each channel line above floor."""
    lines, y = {}, floor
    for net, line, space in CHANNEL:
        y += space
        lines[net] = (y, line)
        y += line
    return lines


def pack(devices, canvas, limit):
    """Rows of at most limit nm, splitting a device whose fingers do not fit."""
    rows, current, used = [], [], 0
    for device in devices:
        left = device.fingers
        while left:
            fit = left
            while fit > 1 and canvas.nmos(device.width, device.length, fit)[1][2].width() > limit:
                fit = (fit + 1) // 2
            width = canvas.nmos(device.width, device.length, fit)[1][2].width()
            if current and used + GAP + width > limit:
                rows.append(current)
                current, used = [], 0
            current.append((device, fit))
            used += width + (GAP if len(current) > 1 else 0)
            left -= fit
    if current:
        rows.append(current)
    return rows


def roles(devices):
    """Sources (on VSS), switches (to an output, grouped by output with the
    widest fingers first) and the cascodes between."""
    sources = [device for device in devices if device.source == "VSS"]
    switches = sorted((device for device in devices if device.drain in OUTPUTS),
                      key=lambda device: (OUTPUTS.index(device.drain), -device.width))
    cascodes = [device for device in devices if device not in sources and device not in switches]
    return sources, cascodes, switches


def trunk_nets(devices, slots):
    """Shared nets that the devices use, in channel order, then their own nets."""
    used = {"VSS"} | {net for device in devices for net in (device.source, device.drain, device.gate)}
    nets = [net for net in GLOBAL if net in used and net not in OUTPUTS]
    for device in devices:
        for net in (device.source, device.drain, device.gate):
            if net not in GLOBAL and net not in slots and net not in nets:
                nets.append(net)
    return {net: index for index, net in enumerate(nets)}


def draw_body(tile, devices, limit, tap_width):
    sources, cascodes, switches = roles(devices)
    tile.tap(tap_width)
    for row in pack(sources, tile.canvas, limit):
        tile.row(row)
    tile.tap(tap_width)
    for row in pack(cascodes, tile.canvas, limit) + pack(switches, tile.canvas, limit):
        tile.row(row)
    tile.tap(tap_width)


# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

def build():
    ports, groups, subckts = read_array(CELLS_FOLDER)
    msb, binary = groups["cell_msb"], groups["cell_bin"]
    if len(msb) != CELLS:
        raise SystemExit(f"array.py: the netlist holds {len(msb)} MSB cells, not {CELLS}")
    rows, cols = ROWS, (CELLS + 1) // ROWS
    order, binary_place = centroid_order(rows, cols, CELLS)
    linear, quadratic = gradient_residue(order, rows, cols)

    canvas = Canvas()
    layout = canvas.layout

    # gate line exits
    # The lower half of the rows leaves through the bottom edge and the upper
    # half through the top, so a margin carries the lines of two tile rows at
    # most. Lines that share a margin sit two or more positions apart, and
    # neighbours move the same way on a full-scale step. Both keep each line
    # near the 10 fF that the drivers were designed against, which the weak
    # lin drivers need to settle in time.
    slot_roles = ["SWP", "LN", "SWN", "LP"]
    leaves_down = lambda r: r < rows / 2
    depth = lambda r: r if leaves_down(r) else rows - 1 - r
    depths = (rows + 1) // 2
    msb_count, bin_count = depths * len(slot_roles), 2 * len(binary)
    margin_slots = msb_count + bin_count
    msb_positions = [round(i * (margin_slots - 1) / (msb_count - 1)) for i in range(msb_count)]
    bin_positions = [p for p in range(margin_slots) if p not in msb_positions]

    # widest source row sets the row limit
    unit = max(roles(msb[0][2])[0], key=lambda device: device.fingers)
    limit = canvas.nmos(unit.width, unit.length, FINGERS)[1][2].width() + SPARE

    # tile kinds
    kinds = {}
    for r in range(rows):
        kinds[("msb", r)] = {role: msb_positions[k * depths + depth(r)] for k, role in enumerate(slot_roles)}
    bin_slots = {}
    for k, (name, nets, _) in enumerate(binary):
        bin_slots[nets["SWP"]] = bin_positions[2 * k]
        bin_slots[nets["SWN"]] = bin_positions[2 * k + 1]

    for name, nets, _ in msb:
        if any(nets.get(port, port) != port for port in GLOBAL):
            raise SystemExit(f"array.py: {name} joins a shared net under another name")
    msb_devices = devices_of(subckts["cell_msb"], {}, {port: port for port in subckts["cell_msb"].ports}, "msb")
    bin_devices = [device for _, _, devices in binary for device in devices]
    dummy_devices = [Device("dummy", "VSS", "VSS", "VSS", unit.width, unit.length, unit.fingers)]

    tiles = {}
    plan = []
    for r in range(rows):
        trunks = trunk_nets(msb_devices, kinds[("msb", r)])
        plan.append((("msb", r), msb_devices, kinds[("msb", r)], trunks, GLOBAL))
    bin_trunks = trunk_nets(bin_devices, bin_slots)
    plan.append((("bin",), bin_devices, bin_slots, bin_trunks, GLOBAL))
    plan.append((("dummy", "side"), dummy_devices, {}, {"VSS": 0}, GLOBAL))
    plan.append((("dummy", "outer"), dummy_devices, {}, {"VSS": 0}, ["VSS"]))
    margin_trunks = max(len(trunks) for *_, trunks, _ in plan)

    for key, devices, slots, trunks, channel in plan:
        tile = Tile(canvas, "tile_" + "_".join(map(str, key)), slots, trunks, channel)
        tile.margin_slots, tile.margin_trunks = margin_slots, margin_trunks
        draw_body(tile, devices, limit, limit - SPARE)
        tiles[key] = tile

    # rows and output zones
    # Odd rows are mirrored, so each pair of rows faces one zone that holds
    # both output lines. A tile short of the tallest keeps its top tap at the
    # zone and leaves the slack above its channel, where only trunks run.
    if rows % 2:
        raise SystemExit(f"array.py: {rows} tile rows do not pair up around output zones")
    width = max(tile.width for tile in tiles.values()) + 1000
    outer = tiles[("dummy", "outer")]
    content = max(tile.top for tile in tiles.values() if tile is not outer)
    row_height, outer_height = content + channel_height(), outer.top + channel_height()
    for tile in tiles.values():
        tile.floor = tile.top - (outer.top if tile is outer else content) - channel_height()

    def line_width(tiles_fed):
        return max(OUTPUT_MIN, 10 * math.ceil(tiles_fed * TILE_CURRENT / JMAX * 100))

    line_max = line_width(2 * cols)
    zone = 2 * ZONE_EDGE + 2 * line_max + OUTPUT_GAP
    base, y = {-1: 0}, outer_height
    for r in range(rows):
        y += zone if r % 2 else 0
        base[r] = y
        y += row_height
    base[rows] = y
    mirrored = lambda r: 0 <= r < rows and r % 2 == 1

    def array_y(r, tile, y):
        if mirrored(r):
            return base[r] + row_height + tile.floor - y
        return base[r] - tile.floor + y

    def centres(r):
        low = base[r - r % 2] + row_height
        return {"OUTP": low + ZONE_EDGE + line_max // 2, "OUTN": low + zone - ZONE_EDGE - line_max // 2}

    # grid with its ring of dummies
    grid = {}
    for r in range(-1, rows + 1):
        for c in range(-1, cols + 1):
            if not (0 <= r < rows and 0 <= c < cols):
                grid[(r, c)] = outer if not 0 <= r < rows else tiles[("dummy", "side")]
    for place in order:
        grid[place] = tiles[("msb", place[0])]
    grid[binary_place] = tiles[("bin",)]
    # drops of a tile end at its zone's line centres, in its own y
    home = {tile: r for (r, c), tile in grid.items() if tile.drops}
    for tile in tiles.values():
        targets = {}
        if tile in home:
            r = home[tile]
            origin = array_y(r, tile, 0)
            targets = {net: origin - y if mirrored(r) else y - origin for net, y in centres(r).items()}
        tile.finish(width, tile.floor, targets)

    top = layout.create_cell(TOP_CELL)
    for (r, c), tile in grid.items():
        x = (c + 1) * width
        if mirrored(r):
            trans = pya.Trans(pya.Trans.M0, x, base[r] + row_height + tile.floor)
        else:
            trans = pya.Trans(x, base[r] - tile.floor)
        top.insert(pya.CellInstArray(tile.cell.cell_index(), trans))

    # switch gate lines out to the bottom and top edges
    bottom, ceiling = -3000, top.bbox().top + 3000
    labels = []

    # A lin gate line has a via on each of its two devices, so the line runs
    # from the edge to the farther one.
    def gate_line(net, r, c, tile, slot, points):
        x = (c + 1) * width + tile.slot_x(slot)
        ys = [array_y(r, tile, point) for point in points]
        y = max(ys) if leaves_down(r) else min(ys)
        end = bottom if leaves_down(r) else ceiling
        canvas.box(top, METAL[4], x - LINE // 2, end, x + LINE // 2, y)
        labels.append((net, 4, x, end + (LINE if leaves_down(r) else -LINE)))

    for index, (r, c) in enumerate(order):
        tile = tiles[("msb", r)]
        nets = msb[index][1]
        for role in slot_roles:
            gate_line(nets[role], r, c, tile, tile.slots[role], tile.slot_points[role])
    tile = tiles[("bin",)]
    r, c = binary_place
    for net, slot in tile.slots.items():
        gate_line(net, r, c, tile, slot, tile.slot_points[net])

    # channel lines joined at the left edge
    for k, net in enumerate(net for net, *_ in CHANNEL):
        x = -2000 - k * 2000
        row_range = range(-1, rows + 1) if net == "VSS" else range(rows)
        ys = []
        for row in row_range:
            tile = grid[(row, -1)]
            y_line, line = channel_lines(tile.floor)[net]
            y_low, y_high = sorted((array_y(row, tile, y_line), array_y(row, tile, y_line + line)))
            canvas.box(top, METAL[3], x - 500, y_low, 0, y_high)
            canvas.via(top, 3, x, (y_low + y_high) // 2)
            ys.append((y_low + y_high) // 2)
        canvas.box(top, METAL[4], x - 500, min(ys) - 500, x + 500, max(ys) + 500)
        labels.append((net, 4, x, min(ys)))

    # output lines, wider where more columns feed them, and buses in the right column
    bus_x = {net: (cols + 1) * width + BUS_X + k * (line_max + OUTPUT_GAP) + line_max // 2
             for k, net in enumerate(OUTPUTS)}
    for net in OUTPUTS:
        ys = []
        for r in range(0, rows, 2):
            y = centres(r)[net]
            drops = [(c + 1) * width + x for c in range(cols) for row in (r, r + 1)
                     for name, x, _ in grid[(row, c)].drops if name == net]
            start, end = min(drops) - 500, bus_x[net] + line_max // 2
            for c in range(cols + 1):
                left, right = max(start, (c + 1) * width), min(end, (c + 2) * width)
                half = line_width(2 * min(c + 1, cols)) // 2
                if left < right:
                    canvas.box(top, METAL[5], left, y - half, right, y + half)
            for dx in range(-line_max // 2 + 300, line_max // 2 - 200, 500):
                for dy in range(-line_max // 2 + 300, line_max // 2 - 200, 500):
                    canvas.via(top, 4, bus_x[net] + dx, y + dy)
            ys.append(y)
        canvas.box(top, METAL[4], bus_x[net] - line_max // 2, min(ys) - line_max // 2,
                   bus_x[net] + line_max // 2, max(ys) + line_max // 2)
        labels.append((net, 4, bus_x[net], min(ys)))

    for net, level, x, y in labels:
        top.shapes(canvas.layer(LABEL[level])).insert(pya.Text(net, pya.Trans(x, y)))
    missing = set(ports) - {net for net, *_ in labels}
    if missing:
        raise SystemExit(f"array.py: ports with no label: {' '.join(sorted(missing))}")
    top.shapes(canvas.layer(BOUNDARY)).insert(top.bbox())

    box = top.dbbox()
    print(f"tiles          = {cols} x {rows} with a ring of dummies, {width / 1000:.2f} x {row_height / 1000:.2f} um each,"
          f" dummy rows {outer_height / 1000:.2f} um tall, output zones {zone / 1000:.2f} um")
    print(f"array_w_um     = {box.width():.1f}")
    print(f"array_h_um     = {box.height():.1f}")
    print(f"area_um2       = {box.width() * box.height():.0f}")
    print(f"linear_residue = {linear:.3f}")
    print(f"bowl_residue   = {quadratic:.3f}")
    print("order          = " + " ".join(f"{r}:{c}" for r, c in order) + f"  binary {binary_place[0]}:{binary_place[1]}")
    return layout, top


def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.clear_layers()
    colours = [(ACTIV, 0x2e9e3a), (GATPOLY, 0xd42020), (METAL[1], 0x3050d0), (METAL[2], 0xb0a000),
               (METAL[3], 0xa030c0), (METAL[4], 0x209090), (METAL[5], 0xe07000)]
    for spec, colour in colours:
        props = lay.LayerPropertiesNode()
        props.source = f"{spec[0]}/{spec[1]}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 1200, 600, 0, 0, 0, pya.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description="Draw the current cell array.")
    parser.add_argument("--gds", required=True, help="GDS to write, or to read with --png")
    parser.add_argument("--png", default="", help="render the GDS to this picture instead of drawing it")
    args = parser.parse_args()
    if args.png:
        render(args.gds, args.png)
        return

    layout, top = build()
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0 and not cell.is_library_cell():
            layout.delete_cell(cell.cell_index())
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
