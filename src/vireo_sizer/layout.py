# ------------------------------------------------------------------------------
# layout.py : Magic layout of the opamp from its device description
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path


class LayoutError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Rules and pitches (nm)
# ------------------------------------------------------------------------------
# Magic's internal unit on sky130A is 5 nm, the manufacturing grid.

GRID         = 5
SD           = 290     # source/drain stripe between gates
GATE_PAD     = 450     # gate pad centre from the piece's left edge
DIFF_X       = 900     # diffusion's left edge in the piece
DIFF_Y       = 1000    # diffusion's bottom edge above the source bar
BAR          = 400     # source and drain bars
RISER_PITCH  = 900
RISER_EVERY  = 8000
COLUMN_GAP   = 1200
RING_CLEAR   = 600
TAP          = 550
WELL_MARGIN  = 200
TRACK        = 400
SUPPLY_TRACK = 1200
TRACK_SPACE  = 400
CHANNEL_EDGE = 800
GROUP_GAP    = 2000
RES_HEAD     = 2160
RES_DRAWN    = 160     # Magic extracts l as the drawn body plus 0.16 um
RES_SPACE    = 1000
STACK_SPACE  = 1000
FOLD_FINGERS = 6       # fewest fingers in a piece of a folded device
CAP_MARGIN   = 1860    # bottom plate beyond the MIM, mostly its via3 strip
CAP_LIFT     = 600     # keeps the MIM 1.34 um off the channel's metal3 (capm.11)

CAP_RANGE = (2.0, 30.0)
MOS_KINDS = {"nfet_01v8": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p"}
LOW_VT = {"pfet_01v8_lvt": "pfetlvt"}


def nm(value_um):
    value = round(value_um * 1000)
    if value % GRID:
        raise LayoutError(f"{value_um} um is off the {GRID} nm grid")
    return value


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int
    y: int
    layer: str


class Canvas:
    def __init__(self):
        self.sections = []
        self.pins = []

    def section(self, title):
        self.sections.append((title, []))

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} rectangle {x0} {y0} {x1} {y1}")
        self.sections[-1][1].append(Rect(layer, x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    # Magic draws a via with its metal enclosure, so a via1 is 0.26 um
    # square for a 0.15 um cut, a via2 0.28 um and a via3 0.32 um.
    def via1(self, x, y):
        self.square("via1", x, y, 130)

    def via2(self, x, y):
        self.square("via2", x, y, 140)

    def via3(self, x, y):
        self.square("via3", x, y, 160)

    def stack_to_m4(self, x, y):
        self.via1(x, y)
        self.square("metal2", x, y, 200)
        self.via2(x, y)
        self.rect("metal3", x - 200, y - 325, x + 200, y + 325)
        self.via3(x, y)

    def pin(self, name, index, layer, x0, y0, x1, y1):
        self.pins.append((name, index, Rect(layer, x0, y0, x1, y1)))

    def bounds(self):
        rects = [r for _, rects in self.sections for r in rects] + [r for _, _, r in self.pins]
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))

    def shifted(self, dx, dy):
        moved = Canvas()

        def move(r):
            return Rect(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy)

        moved.sections = [(title, [move(r) for r in rects]) for title, rects in self.sections]
        moved.pins = [(name, index, move(r)) for name, index, r in self.pins]
        return moved


# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------
# Fingers stand vertically on one diffusion strip. Sources drop to a bar
# below, drains rise across the gate bar to a bar above, and the gate bar
# ends in a pad at the left. Every terminal rises to the channel at the left
# end and again about every RISER_EVERY along the device, which keeps the
# gate strap and the bars short. Further gate pads sit over source regions,
# where no drain stripe crosses the gate bar. A wide device is drawn as
# several such pieces, which LVS merges in parallel.

class Transistor:
    def __init__(self, device, fingers=None):
        self.device = device
        self.type = MOS_KINDS[device.kind]
        self.w = nm(device.w)
        self.l = nm(device.l)
        self.nf = fingers or device.nf
        self.pitch = self.l + SD
        self.diff_right = DIFF_X + self.nf * self.pitch + SD
        self.gate_bar = DIFF_Y + self.w + 200
        self.drain_bar = self.gate_bar + 350 + 350
        self.height = self.drain_bar + BAR
        self.sites = self.riser_sites()
        self.width = max(self.diff_right, self.bar_span("s")[1], self.bar_span("d")[1]) + GATE_PAD

    def riser_sites(self):
        sites = {"g": [GATE_PAD], "s": [GATE_PAD + RISER_PITCH], "d": [GATE_PAD + 2 * RISER_PITCH]}
        drain_end = self.region_x(self.regions("d")[-1]) + 260
        for i in self.regions("s"):
            gate = self.region_x(i) + SD // 2
            if gate - sites["g"][-1] >= RISER_EVERY and gate + 2 * RISER_PITCH + 200 <= drain_end:
                sites["g"].append(gate)
                sites["s"].append(gate + RISER_PITCH)
                sites["d"].append(gate + 2 * RISER_PITCH)
        return sites

    def risers(self):
        return sorted(x for xs in self.sites.values() for x in xs)

    def region_x(self, index):
        return DIFF_X + index * self.pitch

    def regions(self, terminal):
        first = 0 if terminal == "s" else 1
        return range(first, self.nf + 1, 2)

    def bar_span(self, terminal):
        xs = [self.region_x(i) for i in self.regions(terminal)]
        sites = self.sites[terminal]
        return min(xs[0] + 30, sites[0] - 200), max(xs[-1] + 260, sites[-1] + 200)

    def draw(self, canvas, x, y):
        diff, contact = ("ndiff", "ndc") if self.type == "n" else ("pdiff", "pdc")
        top = y + DIFF_Y + self.w
        canvas.rect(diff, x + DIFF_X, y + DIFF_Y, x + self.diff_right, top)

        last_gate = 0
        for i in range(self.nf):
            gx = x + self.region_x(i) + SD
            canvas.rect("poly", gx, y + DIFF_Y - 150, gx + self.l, y + self.gate_bar + 350)
            last_gate = gx + self.l

        # Magic reads poly over diffusion as a standard-Vt channel, so a
        # low-Vt channel is painted over it by name.
        if self.device.kind in LOW_VT:
            for i in range(self.nf):
                gx = x + self.region_x(i) + SD
                canvas.rect(LOW_VT[self.device.kind], gx, y + DIFF_Y, gx + self.l, top)

        # gate bar and pads
        yc = y + self.gate_bar + 175
        left = x + GATE_PAD
        canvas.rect("poly", left - 165, y + self.gate_bar, last_gate + 80, y + self.gate_bar + 350)
        canvas.rect("pc", left - 85, yc - 85, last_gate, yc + 85)
        canvas.rect("li", left - 165, yc - 115, last_gate + 80, yc + 115)
        for site in self.sites["g"]:
            canvas.square("mcon", x + site, yc, 85)
            canvas.square("metal1", x + site, yc, 160)

        # source and drain stripes
        for i in range(self.nf + 1):
            rx = x + self.region_x(i)
            canvas.rect(contact, rx + 60, y + DIFF_Y + 60, rx + 230, top - 60)
            canvas.rect("mcon", rx + 60, y + DIFF_Y + 60, rx + 230, top - 60)
            canvas.rect("li", rx + 60, y + DIFF_Y - 20, rx + 230, top + 20)
            if i % 2 == 0:
                canvas.rect("metal1", rx + 30, y, rx + 260, top)
            else:
                canvas.rect("metal1", rx + 30, y + DIFF_Y, rx + 260, y + self.drain_bar + BAR)

        bars = {"s": y + BAR // 2, "d": y + self.drain_bar + BAR // 2, "g": yc}
        for terminal in ("s", "d"):
            x0, x1 = self.bar_span(terminal)
            canvas.rect("metal1", x + x0, bars[terminal] - BAR // 2, x + x1, bars[terminal] + BAR // 2)
        return [Terminal(self.device.pins[terminal], x + site, bars[terminal], "metal1")
                for terminal in ("s", "d", "g") for site in self.sites[terminal]]


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# Pieces stack in a column away from the channel. Each piece is shifted right
# until none of its risers comes within a riser pitch of a riser of a piece
# nearer the channel, since those risers pass over it.

class Column:
    def __init__(self, pieces, space):
        self.pieces = pieces
        self.space = space
        self.shifts = []
        taken = []
        for piece in pieces:
            shift = 0
            while any(abs(shift + x - other) < RISER_PITCH for x in piece.risers() for other in taken):
                shift += 100
            self.shifts.append(shift)
            taken += [shift + x for x in piece.risers()]
        self.width = max(shift + piece.width for shift, piece in zip(self.shifts, pieces))
        self.height = sum(piece.height for piece in pieces) + space * (len(pieces) - 1)

    def draw(self, canvas, x, y, upward):
        terminals = []
        cursor = y + self.height if upward else y
        for shift, piece in zip(self.shifts, self.pieces):
            canvas.section(f"device {piece.device.name} {piece.device.kind}")
            if upward:
                cursor -= piece.height
                terminals += piece.draw(canvas, x + shift, cursor)
                cursor -= self.space
            else:
                terminals += piece.draw(canvas, x + shift, cursor)
                cursor += piece.height + self.space
        return terminals


def pack(pieces, limit, space):
    """Fill columns in order, up to limit high."""
    columns, current, height = [], [], 0
    for piece in pieces:
        grown = height + space + piece.height if current else piece.height
        if current and grown > limit:
            columns.append(Column(current, space))
            current, grown = [], piece.height
        current.append(piece)
        height = grown
    if current:
        columns.append(Column(current, space))
    return columns


# ------------------------------------------------------------------------------
# Resistor and capacitor
# ------------------------------------------------------------------------------

class Resistor:
    def __init__(self, device):
        self.device = device
        self.w = nm(device.w)
        self.body = nm(device.l) - RES_DRAWN
        if self.body < 500:
            raise LayoutError(f"{device.name}: res_xhigh_po l {device.l} um is too short")
        self.width = 2 * RES_HEAD + self.body
        self.height = self.w

    def risers(self):
        return [RES_HEAD // 2, RES_HEAD + self.body + RES_HEAD // 2]

    def draw(self, canvas, x, y):
        right = x + RES_HEAD + self.body
        canvas.rect("xpc", x, y, x + RES_HEAD, y + self.w)
        canvas.rect("xpolyres", x + RES_HEAD, y, right, y + self.w)
        canvas.rect("xpc", right, y, right + RES_HEAD, y + self.w)

        terminals = []
        for head, pin in ((x, "p"), (right, "n")):
            canvas.rect("mcon", head + 90, y + 80, head + RES_HEAD - 90, y + self.w - 80)
            canvas.rect("metal1", head + 30, y + 50, head + RES_HEAD - 30, y + self.w - 50)
            xc, yc = head + RES_HEAD // 2, y + self.w // 2
            canvas.rect("metal1", xc - 200, yc - 160, xc + 200, yc + 160)
            terminals.append(Terminal(self.device.pins[pin], xc, yc, "metal1"))
        return terminals


def resistor_columns(devices, limit):
    return pack([Resistor(device) for device in devices], limit, RES_SPACE)


class Capacitor:
    def __init__(self, device):
        self.device = device
        for size in (device.w, device.l):
            if not CAP_RANGE[0] <= size <= CAP_RANGE[1]:
                raise LayoutError(f"{device.name}: cap_mim_m3_1 side {size} um is outside {CAP_RANGE} um")
        self.w = nm(device.w)
        self.l = nm(device.l)
        self.width = self.w + CAP_MARGIN
        self.height = CAP_LIFT + self.l + 400

    def draw(self, canvas, x, y, upward):
        if upward:
            raise LayoutError(f"{self.device.name}: MIM capacitors are placed in the upper row only")
        canvas.section(f"device {self.device.name} {self.device.kind}")
        w, l = self.w, self.l
        y += CAP_LIFT
        canvas.rect("metal3", x, y, x + w + CAP_MARGIN, y + l + 400)
        canvas.rect("mimcap", x + 200, y + 200, x + 200 + w, y + 200 + l)
        canvas.rect("mimcapcontact", x + 400, y + 400, x + w, y + l)
        canvas.rect("metal4", x + 395, y + 395, x + w + 5, y + l + 5)
        canvas.rect("via3", x + w + 1440, y + 140, x + w + 1760, y + l + 260)
        canvas.rect("metal4", x + w + 1360, y + 60, x + w + 1840, y + l + 340)
        return [Terminal(self.device.pins["top"], x + 600, y + 400, "metal4"),
                Terminal(self.device.pins["bot"], x + w + 1600, y + 60, "metal4")]


# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# The two devices whose role is "input pair" form a common-centroid array of
# units, ABBA in the row nearest the channel and BAAB in the row behind it,
# with a one-finger dummy at both ends of each row. The far row is mirrored,
# and units are widened until its risers clear those of the near row. Each
# device then has two units in each orientation, so the two centroids
# coincide exactly. A pair of unequal sizes, or with a finger count that is
# not a multiple of four, is placed like any other device.

PAIR_ROLE = "input pair"


def centroid_pair(devices):
    pair = [device for device in devices if device.role == PAIR_ROLE]
    if len(pair) != 2:
        return None
    a, b = pair
    if (a.kind, a.w, a.l, a.nf) != (b.kind, b.w, b.l, b.nf) or a.nf % 4:
        return None
    return a, b


def mirror_width(piece):
    """Narrowest slot in which the mirrored piece's risers clear the piece's own."""
    width = piece.width
    while any(abs(width - x - other) < RISER_PITCH for x in piece.risers() for other in piece.risers()):
        width += 100
    return width


def place_piece(canvas, piece, x, y, width, mirror):
    if not mirror:
        return piece.draw(canvas, x, y)
    scratch = Canvas()
    scratch.section("piece")
    terminals = piece.draw(scratch, 0, y)
    for r in scratch.sections[0][1]:
        canvas.rect(r.layer, x + width - r.x1, r.y0, x + width - r.x0, r.y1)
    return [Terminal(t.net, x + width - t.x, t.y, t.layer) for t in terminals]


class CentroidBlock:
    def __init__(self, a, b, bulk):
        self.units = {a.name: Transistor(a, a.nf // 4), b.name: Transistor(b, b.nf // 4)}
        dummy = replace(a, name=f"{a.name}_dummy", pins={pin: bulk for pin in a.pins})
        self.dummy = Transistor(dummy, 1)
        self.unit_width = mirror_width(self.units[a.name])
        self.dummy_width = mirror_width(self.dummy)
        self.rows = [(a.name, b.name, b.name, a.name), (b.name, a.name, a.name, b.name)]
        self.unit_height = self.units[a.name].height
        self.width = 2 * self.dummy_width + 4 * self.unit_width
        self.height = 2 * self.unit_height + STACK_SPACE

    def draw(self, canvas, x, y, upward):
        terminals = []
        for index, order in enumerate(self.rows):
            near = index == 0
            if upward:
                row_y = y + self.height - self.unit_height if near else y
            else:
                row_y = y if near else y + self.unit_height + STACK_SPACE
            slots = ([("dummy", self.dummy, self.dummy_width)]
                     + [("device", self.units[name], self.unit_width) for name in order]
                     + [("dummy", self.dummy, self.dummy_width)])
            cursor = x
            for word, piece, width in slots:
                canvas.section(f"{word} {piece.device.name} {piece.device.kind}")
                terminals += place_piece(canvas, piece, cursor, row_y, width, not near)
                cursor += width
        return terminals


# ------------------------------------------------------------------------------
# Tap rings
# ------------------------------------------------------------------------------

def tap_strip(canvas, kind, x0, y0, x1, y1, horizontal):
    tap, contact = ("psd", "psc") if kind == "n" else ("nsd", "nsc")
    canvas.rect(tap, x0, y0, x1, y1)
    if horizontal:
        yc = (y0 + y1) // 2
        canvas.rect(contact, x0 + 300, yc - 85, x1 - 300, yc + 85)
        canvas.rect("mcon", x0 + 300, yc - 85, x1 - 300, yc + 85)
        canvas.rect("li", x0 + 100, yc - 115, x1 - 100, yc + 115)
        canvas.rect("metal1", x0 + 100, yc - 175, x1 - 100, yc + 175)
    else:
        xc = (x0 + x1) // 2
        canvas.rect(contact, xc - 85, y0 + TAP + 300, xc + 85, y1 - TAP - 300)
        canvas.rect("mcon", xc - 85, y0 + TAP + 300, xc + 85, y1 - TAP - 300)
        canvas.rect("li", xc - 115, y0 + 100, xc + 115, y1 - 100)
        canvas.rect("metal1", xc - 175, y0 + 100, xc + 175, y1 - 100)


def ring(canvas, kind, x0, y0, x1, y1):
    tap_strip(canvas, kind, x0, y0, x1, y0 + TAP, True)
    tap_strip(canvas, kind, x0, y1 - TAP, x1, y1, True)
    tap_strip(canvas, kind, x0, y0, x0 + TAP, y1, False)
    tap_strip(canvas, kind, x1 - TAP, y0, x1, y1, False)


# ------------------------------------------------------------------------------
# Transistor groups
# ------------------------------------------------------------------------------
# One group per transistor type: columns of pieces side by side in a closed
# tap ring (p-tap for NMOS, n-tap in an n-well for PMOS) tied to the group's
# bulk net. The tallest device sets the columns' height. The ring is tied to
# its track at both ends and in every gap between columns.

def fold(device, limit):
    """Split a wide device into pieces that stack within limit."""
    single = Transistor(device)
    fit = (limit + STACK_SPACE) // (single.height + STACK_SPACE)
    parts = max(1, min(fit, device.nf // FOLD_FINGERS))
    return [Transistor(device, device.nf // parts + (1 if i < device.nf % parts else 0)) for i in range(parts)]


class Group:
    def __init__(self, devices, kind):
        self.kind = kind
        self.net = devices[0].pins["b"]
        pair = centroid_pair(devices)
        block = CentroidBlock(*pair, self.net) if pair else None
        others = [device for device in devices if device not in (pair or ())]
        limit = max([Transistor(device).height for device in others] + ([block.height] if block else []))

        split = devices.index(pair[0]) if pair else len(devices)
        before = [piece for device in others if devices.index(device) < split for piece in fold(device, limit)]
        after = [piece for device in others if devices.index(device) > split for piece in fold(device, limit)]
        self.columns = pack(before, limit, STACK_SPACE) + ([block] if block else []) + pack(after, limit, STACK_SPACE)

        self.margin = WELL_MARGIN if kind == "p" else 0
        self.inner = TAP + RING_CLEAR
        self.ring_width = (sum(column.width for column in self.columns) + COLUMN_GAP * (len(self.columns) - 1)
                           + 2 * self.inner)
        self.ring_height = limit + 2 * self.inner
        self.width = self.ring_width + 2 * self.margin
        self.height = self.ring_height + 2 * self.margin

    def draw(self, canvas, x, y, upward):
        x0, y0 = x + self.margin, y + self.margin
        x1, y1 = x0 + self.ring_width, y0 + self.ring_height

        terminals = []
        ties = [x0 + TAP // 2]
        cursor = x0 + self.inner
        for index, column in enumerate(self.columns):
            cy = y1 - self.inner - column.height if upward else y0 + self.inner
            terminals += column.draw(canvas, cursor, cy, upward)
            cursor += column.width
            if index < len(self.columns) - 1:
                ties.append(cursor + COLUMN_GAP // 2)
                cursor += COLUMN_GAP
        ties.append(x1 - TAP // 2)

        canvas.section(f"ring {'ptap' if self.kind == 'n' else 'ntap'} {self.net}")
        ring(canvas, self.kind, x0, y0, x1, y1)
        if self.kind == "p":
            canvas.rect("nwell", x, y, x + self.width, y + self.height)
        tie_y = y1 - TAP // 2 if upward else y0 + TAP // 2
        return terminals + [Terminal(self.net, tx, tie_y, "metal1") for tx in ties]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# The lower row sits below the channel and rises on metal2. The upper row sits
# above it and drops on metal4, so risers of the two rows never meet. The
# NMOS group leads the lower row, the PMOS group and the MIM capacitors the
# upper one, and each resistor column joins the shorter row.

def row_width(items):
    return sum(item.width for item in items) + GROUP_GAP * max(len(items) - 1, 0)


def plan_rows(groups):
    lower, upper = [], []
    if groups["n"]:
        lower.append(Group(groups["n"], "n"))
    if groups["p"]:
        upper.append(Group(groups["p"], "p"))
    upper += [Capacitor(device) for device in groups["cap"]]

    limit = max([item.height for item in lower + upper if isinstance(item, Group)] + [6000])
    for column in resistor_columns(groups["res"], limit):
        (lower if row_width(lower) <= row_width(upper) else upper).append(column)
    return lower, upper


def place_row(canvas, items, edge, upward):
    terminals = []
    x = 0
    for item in items:
        y = edge - item.height if upward else edge
        terminals += item.draw(canvas, x, y, upward)
        x += item.width + GROUP_GAP
    return terminals


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def assign_tracks(spans, groups=()):
    """Left-edge packing: nets whose spans do not overlap share a track.

    Nets in no group are packed first, at the bottom of the channel, and each
    group then gets tracks of its own above the previous one.
    """
    grouped = [net for group in groups for net in group]
    parts = [[net for net in spans if net not in grouped]] + [[net for net in group if net in spans] for group in groups]
    tracks = {}
    count = 0
    for part in parts:
        ends = []
        for net in sorted(part, key=lambda name: (spans[name][0], name)):
            x0, x1 = spans[net]
            for index, end in enumerate(ends):
                if end + TRACK_SPACE <= x0:
                    ends[index] = x1
                    tracks[net] = count + index
                    break
            else:
                tracks[net] = count + len(ends)
                ends.append(x1)
        count += len(ends)
    return tracks, count


@dataclass
class Channel:
    spans: dict
    widths: dict
    centres: dict
    height: int


def plan_channel(terminals, ports, left, supplies, logic=()):
    spans = {}
    for terminal in terminals:
        x0, x1 = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(x0, terminal.x), max(x1, terminal.x))
    spans = {net: (left if net in ports else x0 - 300, x1 + 300) for net, (x0, x1) in spans.items()}

    # A port that reaches no device still gets its pin and a short track, as
    # in the schematic, where it stays a port of the subcircuit.
    for name in ports:
        spans.setdefault(name, (left, left + 300))
    widths = {net: SUPPLY_TRACK if net in supplies else TRACK for net in spans}

    # Logic nets take the top tracks, with vss between them and the analog
    # nets, so their edges do not couple into the sense node or the inputs.
    logic = [net for net in logic if net in spans]
    shield = [net for net in ("vss",) if net in spans and logic]
    tracks, count = assign_tracks(spans, [shield, logic] if logic else ())
    levels = [max(widths[net] for net in spans if tracks[net] == index) for index in range(count)]
    bottoms = [CHANNEL_EDGE + sum(levels[:index]) + TRACK_SPACE * index for index in range(count)]
    centres = {net: bottoms[tracks[net]] + levels[tracks[net]] // 2 for net in spans}
    height = 2 * CHANNEL_EDGE + sum(levels) + TRACK_SPACE * max(count - 1, 0)
    return Channel(spans, widths, centres, height)


def route(canvas, lower, upper, channel, left, bottom):
    canvas.section("channel")
    for net in sorted(channel.spans, key=lambda n: (channel.centres[n], channel.spans[n][0])):
        x0, x1 = channel.spans[net]
        y, half = bottom + channel.centres[net], channel.widths[net] // 2
        canvas.rect("metal3", x0, y - half, x1, y + half)
    for t in lower:
        y = bottom + channel.centres[t.net]
        canvas.via1(t.x, t.y)
        canvas.rect("metal2", t.x - 150, t.y - 180, t.x + 150, y + 250)
        canvas.via2(t.x, y)
    for t in upper:
        y = bottom + channel.centres[t.net]
        if t.layer == "metal1":
            canvas.stack_to_m4(t.x, t.y)
        canvas.rect("metal4", t.x - 200, y - 250, t.x + 200, t.y + 200)
        canvas.via3(t.x, y)


def pins(canvas, channel, ports, left, bottom):
    for index, name in enumerate(ports, start=1):
        y, half = bottom + channel.centres[name], channel.widths[name] // 2
        canvas.pin(name, index, "metal3", left, y - half, left + 600, y + half)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def sort_devices(design):
    groups = {"n": [], "p": [], "res": [], "cap": []}
    for device in design.devices:
        if device.is_mos:
            groups[MOS_KINDS[device.kind]].append(device)
        elif device.kind == "res_xhigh_po":
            groups["res"].append(device)
        elif device.kind == "cap_mim_m3_1":
            groups["cap"].append(device)
        else:
            raise LayoutError(f"{device.name}: no layout for kind {device.kind}")

    substrate = {d.pins["b"] for d in groups["n"] + groups["res"]}
    well = {d.pins["b"] for d in groups["p"]}
    if len(substrate) > 1:
        raise LayoutError(f"NMOS and resistor bodies share the substrate but name {sorted(substrate)}")
    if len(well) > 1:
        raise LayoutError(f"PMOS bodies share one n-well but name {sorted(well)}")
    if groups["res"] and not groups["n"]:
        raise LayoutError("resistors need the NMOS group's p-tap ring to tie the substrate")
    return groups


def draw(design):
    lower_items, upper_items = plan_rows(sort_devices(design))
    supplies = {item.net for item in lower_items + upper_items if isinstance(item, Group)}
    canvas = Canvas()
    lower_top = max([item.height for item in lower_items] + [0])
    lower = place_row(canvas, lower_items, lower_top, True)

    # Terminal x does not depend on the row's height, so a trial placement
    # of the upper row sizes the channel.
    trial = place_row(Canvas(), upper_items, 0, False)
    left = -CHANNEL_EDGE
    channel = plan_channel(lower + trial, design.ports, left, supplies, design.logic_nets)

    upper = place_row(canvas, upper_items, lower_top + channel.height, False)
    route(canvas, lower, upper, channel, left, lower_top)
    pins(canvas, channel, design.ports, left, lower_top)

    x0, y0, _, _ = canvas.bounds()
    return canvas.shifted(-x0, -y0)


def script(design):
    canvas = draw(design)
    lines = [
        "# " + "-" * 78,
        f"# {design.cell}.tcl : Magic layout written by vireo-sizer layout",
        "# " + "-" * 78,
        "",
        "units internal",
        "snap internal",
        "drc off",
        f"load {design.cell} -silent",
        "",
        "proc r {layer x0 y0 x1 y1} {",
        "    box values $x0 $y0 $x1 $y1",
        "    paint $layer",
        "}",
    ]
    for title, rects in canvas.sections:
        lines += ["", f"# {title}"]
        lines += [f"r {r.layer} {r.x0 // GRID} {r.y0 // GRID} {r.x1 // GRID} {r.y1 // GRID}" for r in rects]

    lines += ["", "# ports"]
    for name, index, r in canvas.pins:
        lines += [f"r {r.layer} {r.x0 // GRID} {r.y0 // GRID} {r.x1 // GRID} {r.y1 // GRID}",
                  f"label {name} c {r.layer}",
                  f"port make {index}"]

    # The GDS is written ahead of the DRC run. Once `drc check` has run,
    # Magic 8.3 leaves the URPM implant out of the GDS and the resistors
    # extract as res_generic_po.
    lines += [
        "",
        "# write, then check",
        f"save {design.cell}",
        f"gds write {design.cell}.gds",
        "select top cell",
        "drc style drc(full)",
        "drc check",
        "drc catchup",
        "set errors [drc list count total]",
        "puts \"vireo drc $errors\"",
        "foreach {why boxes} [drc listall why] {",
        "    puts \"vireo rule [llength $boxes] at [lindex $boxes 0] : $why\"",
        "}",
        "puts \"vireo done\"",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Device comparison
# ------------------------------------------------------------------------------
# Devices are measured back from the shapes painted in each device section
# of the script, so a device the generator drops or misdraws is caught
# before Magic runs.

RES_CODES = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def drawn_devices(text):
    sections = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("# "):
            name = words[2] if len(words) == 4 and words[1] == "device" else None
            if name:
                sections.setdefault(name, [])
        elif name and words and words[0] == "r":
            sections[name].append(Rect(words[1], *(int(value) * GRID for value in words[2:6])))
    return {name: measure(name, rects) for name, rects in sections.items()}


def measure(name, rects):
    def um(value):
        return round(value / 1000, 4)

    diffs = [r for r in rects if r.layer in ("ndiff", "pdiff")]
    bodies = [r for r in rects if r.layer == "xpolyres"]
    caps = [r for r in rects if r.layer == "mimcap"]
    if diffs:
        kind = "nfet_01v8" if diffs[0].layer == "ndiff" else "pfet_01v8"
        channels = {r.layer for r in rects if r.layer in LOW_VT.values()}
        if channels:
            kind = one({name for name, layer in LOW_VT.items() if layer in channels})
        widths, lengths, fingers = set(), set(), 0
        for diff in diffs:
            widths.add(um(diff.y1 - diff.y0))
            for poly in rects:
                if (poly.layer == "poly" and poly.x0 > diff.x0 and poly.x1 < diff.x1
                        and poly.y0 < diff.y0 and poly.y1 > diff.y1):
                    lengths.add(um(poly.x1 - poly.x0))
                    fingers += 1
        return {"model": f"sky130_fd_pr__{kind}", "w": one(widths), "l": one(lengths), "nf": fingers}
    if len(bodies) == 1:
        body = bodies[0]
        heads = [r for r in rects if r.layer == "xpc"]
        across = any(head.x1 == body.x0 or head.x0 == body.x1 for head in heads)
        width, length = (body.y1 - body.y0, body.x1 - body.x0) if across else (body.x1 - body.x0, body.y1 - body.y0)
        code = {value: key for key, value in RES_CODES.items()}.get(um(width), f"w{um(width)}")
        return {"model": f"sky130_fd_pr__res_xhigh_po_{code}", "w": um(width), "l": um(length + RES_DRAWN), "nf": 1}
    if len(caps) == 1:
        cap = caps[0]
        return {"model": "sky130_fd_pr__cap_mim_m3_1", "w": um(cap.x1 - cap.x0), "l": um(cap.y1 - cap.y0), "nf": 1}
    return {"model": "unknown", "w": None, "l": None, "nf": 0}


def one(values):
    return next(iter(values)) if len(values) == 1 else tuple(sorted(values))


def netlist_devices(text):
    """Devices of a rendered schematic: name, model and sizes."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise LayoutError(f"schematic line names no kit device: {line}")
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        model = models[0]
        if model.startswith("sky130_fd_pr__res_xhigh_po_"):
            w = RES_CODES.get(model.rsplit("_", 1)[1])
        else:
            w = float(sizes["w"]) if "w" in sizes else None
        found[words[0][1:]] = {"model": model, "w": w, "l": float(sizes["l"]) if "l" in sizes else None,
                               "nf": int(sizes.get("m", 1))}
    return found


def design_devices(design):
    found = {}
    for device in design.devices:
        found[device.name] = {"model": device.model, "w": device.w, "l": device.l,
                              "nf": device.nf if device.is_mos else 1}
    return found


def compare_devices(schematic, drawn):
    """Differences between two device tables, one line each; empty when equal."""
    differences = []
    for name in sorted(set(schematic) | set(drawn)):
        if name not in drawn:
            differences.append(f"{name}: in the schematic, not in the layout")
        elif name not in schematic:
            differences.append(f"{name}: in the layout, not in the schematic")
        else:
            for key in ("model", "w", "l", "nf"):
                want, got = schematic[name][key], drawn[name][key]
                if not same(want, got):
                    differences.append(f"{name}: {key} {want} in the schematic, {got} in the layout")
    return differences


def same(want, got):
    if isinstance(want, float) and isinstance(got, float):
        return abs(want - got) < 1e-6
    return want == got


# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"no Magic startup file at {path}")
    return path


def check_tools():
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH; the layout stage needs Magic 8.3")
    magicrc()


def run_magic(text, folder, cell, outputs):
    """Run a Magic script in folder; raise on a crash, a DRC error or a missing output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in outputs:
        Path(path).unlink(missing_ok=True)
    tcl = folder / f"{cell}.tcl"
    tcl.write_text(text)
    log = folder / "magic.log"

    # Magic reads its console from stdin after a script error, so stdin is
    # closed to make it exit rather than wait.
    with open(log, "w") as out:
        status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), tcl.name],
                                cwd=folder, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
    report = log.read_text()
    if status.returncode != 0:
        raise LayoutError(f"magic exited with {status.returncode}, see {log}")
    found = re.search(r"^vireo drc (\d+)", report, re.M)
    if not found or "vireo done" not in report:
        raise LayoutError(f"magic stopped before the end of {tcl.name}, see {log}")
    if int(found.group(1)) > 0:
        rules = "\n".join(re.findall(r"^vireo rule (.*)$", report, re.M))
        raise LayoutError(f"Magic DRC found {found.group(1)} errors in {cell} (see {log}):\n{rules}")
    for path in outputs:
        if not Path(path).is_file():
            raise LayoutError(f"magic wrote no {path}")
    return log


def build(design, outputs):
    """Lay out a design through Magic and stage its GDS, .mag, script and log."""
    check_tools()
    cell = design.cell
    text = script(design)
    differences = compare_devices(design_devices(design), drawn_devices(text))
    if differences:
        raise LayoutError("the layout script does not hold the described devices:\n" + "\n".join(differences))

    # Magic runs in a folder of its own, so a failed run keeps the last good
    # GDS and .mag in place. The folder of a failed run is left for its log.
    folder = Path(tempfile.mkdtemp(prefix=f"vireo-layout-{cell}-"))
    run_magic(text, folder, cell, [folder / f"{cell}.gds", folder / f"{cell}.mag"])
    for name, file in (("script", f"{cell}.tcl"), ("log", "magic.log"),
                       ("mag", f"{cell}.mag"), ("gds", f"{cell}.gds")):
        outputs.adopt(name, folder / file, cell=cell)
    shutil.rmtree(folder, ignore_errors=True)
    return outputs.path("gds", cell=cell)
