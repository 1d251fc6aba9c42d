"""Device drawing functions for the core's layout, in um on SKY130's layers, returning what the caller wires to."""

import math
from dataclasses import dataclass, field

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "poly_res": (66, 13), "rpm": (86, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
LABEL_PURPOSE = 5
GRID = 0.005

# via stacks: the cut above each conductor, and pads that meet enclosure and minimum area
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
PAD_HALF = {"li": 0.165, "met1": 0.16, "met2": 0.185, "met3": 0.25, "met4": 0.25}

# MOS rows
SD_WIDTH = 0.29        # source/drain strip: licon plus 0.06 to each gate
HEAD_LICON = 0.235     # diffusion edge to the gate's licon (licon.9 + psdm.5a)
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
COLUMN_HALF = 0.13     # met1 columns take a via1 with 0.055 at the sides

# poly resistors
RES_HEAD = 2.08        # licon slot of 2.0 plus poly end cover
RES_SLOT = (0.19, 2.0)
RES_SPACE = 0.48       # poly.9


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def grow(box, dx, dy=None):
    return db.DBox(box.left - dx, box.bottom - (dx if dy is None else dy),
                   box.right + dx, box.top + (dx if dy is None else dy))


def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    count = int((stop - start + space) / (size + space) + 1e-9)
    while count > 0:
        # the first cut goes on the grid, so that every pitch stays exact
        first = math.ceil(((start + stop) / 2 - (count * size + (count - 1) * space) / 2) / GRID - 1e-6) * GRID
        if first + count * size + (count - 1) * space <= stop + 1e-6:
            return [snap(first + index * (size + space)) for index in range(count)]
        count -= 1
    raise ValueError(f"no {size} um cut fits in {stop - start:.3f} um")


def cuts(cell, layer, box, size, space):
    """Fill box with square cuts; box is the area the cuts may take."""
    for x in cut_positions(box.left, box.right, size, space):
        for y in cut_positions(box.bottom, box.top, size, space):
            rect(cell, layer, x, y, x + size, y + size)
    return box


def label(cell, metal, x, y, text):
    number = LAYERS[metal][0]
    cell.shapes(cell.layout().layer(number, LABEL_PURPOSE)).insert(db.DText(text, snap(x), snap(y)))


def via_stack(cell, x, y, bottom, top):
    """Pads and one cut per level from bottom to top conductor, centred on (x, y)."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for level in levels:
        half = PAD_HALF[level]
        pad = rect(cell, level, x - half, y - half, x + half, y + half)
    for level in levels[:-1]:
        layer, size = CUT_ABOVE[level]
        rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return pad


def li_to_met1(cell, box, licon_box=None):
    """li over box with licons (if licon_box is given), mcons and met1 along its long side."""
    if licon_box is not None:
        cuts(cell, "licon", licon_box, 0.17, 0.17)
    rect(cell, "li", box.left, box.bottom, box.right, box.top)
    vertical = box.height() >= box.width()
    inset = (0.0, 0.06) if vertical else (0.06, 0.0)
    area = db.DBox(box.left + inset[0], box.bottom + inset[1], box.right - inset[0], box.top - inset[1])
    cuts(cell, "mcon", area, 0.17, 0.19)
    return rect(cell, "met1", box.left - 0.03, box.bottom - 0.03, box.right + 0.03, box.top + 0.03)


# Taps and guard rings

def tap_strip(cell, box, kind, trim=0.0):
    """A ptap or ntap strip with licon, li, mcon and met1 over all of it; kind is "ptap" or "ntap".

    trim keeps the contacts that far from both ends, where a ring's corner has its own.
    """
    rect(cell, "tap", box.left, box.bottom, box.right, box.top)
    implant = "psdm" if kind == "ptap" else "nsdm"
    rect(cell, implant, box.left - 0.125, box.bottom - 0.125, box.right + 0.125, box.top + 0.125)
    if kind == "ntap":
        rect(cell, "nwell", box.left - 0.18, box.bottom - 0.18, box.right + 0.18, box.top + 0.18)
    centre = box.center()
    if box.height() >= box.width():
        strip = db.DBox(centre.x - 0.085, box.bottom + trim + 0.12, centre.x + 0.085, box.top - trim - 0.12)
        licons = grow(strip, 0.0, -0.08)
    else:
        strip = db.DBox(box.left + trim + 0.12, centre.y - 0.085, box.right - trim - 0.12, centre.y + 0.085)
        licons = grow(strip, -0.08, 0.0)
    li_to_met1(cell, strip, licons)
    return rect(cell, "met1", box.left, box.bottom, box.right, box.top)


@dataclass
class Ring:
    outer: db.DBox
    sides: list


def guard_ring(cell, inner, kind, width=0.41):
    """A tap ring around inner (an ntap ring also fills its inside with n-well); returns its met1 sides."""
    outer = grow(inner, width)
    x1, y1, x2, y2 = outer.left, outer.bottom, outer.right, outer.top
    sides = [tap_strip(cell, db.DBox(x1, y1, x2, y1 + width), kind),
             tap_strip(cell, db.DBox(x1, y2 - width, x2, y2), kind),
             tap_strip(cell, db.DBox(x1, y1, x1 + width, y2), kind, trim=width + 0.2),
             tap_strip(cell, db.DBox(x2 - width, y1, x2, y2), kind, trim=width + 0.2)]
    if kind == "ntap":
        rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    return Ring(outer, sides)


# MOS finger rows

MOS_KINDS = {"nfet_01v8": ("nsdm", False), "pfet_01v8": ("psdm", False), "pfet_01v8_lvt": ("psdm", True)}


@dataclass
class Row:
    box: db.DBox
    gate_tracks: dict = field(default_factory=dict)
    diff_tracks: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)


def mos_row(cell, kind, x, y, w, l, gate_nets, diff_nets, dummies=False):
    """One row of fingers with the diffusion's lower left corner at (x, y).

    gate_nets has one net per finger and diff_nets one per strip (one more). Each net gets a met2
    track: gates above the row, strips below it, so a net on both gets two tracks that the caller
    joins. A dummy finger at each end has its gate and outer strip on the net of the strip beside
    it, so that it is shorted. The row has no body tie, and its diffusion must lie within 15 um
    of the caller's taps (LU.2, LU.3).
    """
    implant, low_vt = MOS_KINDS[kind]
    gates, strips = list(gate_nets), list(diff_nets)
    if len(strips) != len(gates) + 1:
        raise ValueError("a row needs one more strip than fingers")
    dummy = [False] * len(gates)
    if dummies:
        gates, strips = [strips[0]] + gates + [strips[-1]], [strips[0]] + strips + [strips[-1]]
        dummy = [True] + dummy + [True]

    head = max(l, 0.27)
    sd = max(SD_WIDTH, snap(head + 0.23 - l))
    pitch = l + sd
    length = len(gates) * pitch + sd
    diff = rect(cell, "diff", x, y, x + length, y + w)
    rect(cell, implant, diff.left - 0.125, diff.bottom - 0.125, diff.right + 0.125, diff.top + 0.125)
    if kind.startswith("pfet"):
        rect(cell, "nwell", diff.left - 0.18, diff.bottom - 0.18, diff.right + 0.18, diff.top + 0.18)
    if low_vt:
        rect(cell, "lvtn", x + sd - 0.18, y - 0.18, x + length - sd + 0.18, y + w + 0.18)

    below = _tracks(strips, y - 0.7, -TRACK_PITCH)
    above = _tracks([net for net, spare in zip(gates, dummy) if not spare], y + w + 1.1, TRACK_PITCH)
    strip_x = [x + index * pitch + sd / 2 for index in range(len(strips))]
    columns = [_strip(cell, centre, y, w, below[net]) for centre, net in zip(strip_x, strips)]
    heads, licons = [], []
    for index, net in enumerate(gates):
        left = x + sd + index * pitch
        head_met1, head_licons = _gate(cell, left, y, w, l, head)
        heads.append(head_met1)
        licons.append(head_licons)
        if dummy[index]:
            column = columns[0] if index == 0 else columns[-1]
            rect(cell, "met1", column.left, column.bottom, column.right, heads[-1].top)
            rect(cell, "met1", min(column.left, heads[-1].left), heads[-1].bottom,
                 max(column.right, heads[-1].right), heads[-1].top)
        else:
            _riser(cell, left + l / 2, heads[-1], above[net])
    _head_npc(cell, heads, licons, y, w)

    span = (x - 0.1, x + length + 0.1)
    row = Row(grow(diff, 0.18), gates=heads)
    row.diff_tracks = {net: _track(cell, span, centre) for net, centre in below.items()}
    row.gate_tracks = {net: _track(cell, span, centre) for net, centre in above.items()}
    for track in [*row.diff_tracks.values(), *row.gate_tracks.values()]:
        row.box += track
    return row


def _tracks(nets, first, step):
    centres = {}
    for net in nets:
        centres.setdefault(net, first + len(centres) * step)
    return centres


def _track(cell, span, centre):
    return rect(cell, "met2", span[0], centre - TRACK_WIDTH / 2, span[1], centre + TRACK_WIDTH / 2)


def _strip_contacts(cell, centre, y, w):
    """licon, li and mcon down one source/drain strip; returns the mcon bottoms."""
    licons = db.DBox(centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06)
    rows = cut_positions(licons.bottom, licons.top, 0.17, 0.17)
    li = db.DBox(licons.left, rows[0] - 0.08, licons.right, rows[-1] + 0.17 + 0.08)
    cuts(cell, "licon", licons, 0.17, 0.17)
    rect(cell, "li", li.left, li.bottom, li.right, li.top)
    # mcons stop 0.12 below the diffusion's edge to keep the column's met1 clear of the gate heads
    mcons = cut_positions(li.bottom, min(li.top, y + w - 0.12), 0.17, 0.19)
    for bottom in mcons:
        rect(cell, "mcon", li.left, bottom, li.right, bottom + 0.17)
    return mcons


def _strip(cell, centre, y, w, track):
    """Contacts down one source/drain strip, and its met1 column down to its track."""
    mcons = _strip_contacts(cell, centre, y, w)
    rect(cell, "via", centre - 0.075, track - 0.075, centre + 0.075, track + 0.075)
    return rect(cell, "met1", centre - COLUMN_HALF, track - TRACK_WIDTH / 2, centre + COLUMN_HALF, mcons[-1] + 0.17 + 0.06)


def _gate(cell, left, y, w, l, head):
    """One poly finger with its contact head above the diffusion; returns the head's met1 and licons."""
    centre = left + l / 2
    rect(cell, "poly", left, y - 0.13, left + l, y + w + 0.485)
    rect(cell, "poly", centre - head / 2, y + w + HEAD_LICON - 0.08, centre + head / 2, y + w + 0.485)
    contacts = db.DBox(centre - head / 2 + 0.05, y + w + HEAD_LICON, centre + head / 2 - 0.05, y + w + HEAD_LICON + 0.17)
    cuts(cell, "licon", contacts, 0.17, 0.17)
    licon_x = cut_positions(contacts.left, contacts.right, 0.17, 0.17)
    licons = db.DBox(licon_x[0], contacts.bottom, licon_x[-1] + 0.17, contacts.top)
    li = rect(cell, "li", licons.left - 0.08, licons.bottom, licons.right + 0.08, licons.top)
    mcon_x = cut_positions(li.left, li.right, 0.17, 0.19)
    for x in mcon_x:
        rect(cell, "mcon", x, li.bottom, x + 0.17, li.top)
    return rect(cell, "met1", mcon_x[0] - 0.06, li.bottom - 0.03, mcon_x[-1] + 0.17 + 0.06, li.top + 0.03), licons


def _head_npc(cell, heads, licons, y, w):
    """One npc band over a row of gate heads, 0.1 past their outer met1 and their outer licons (licon.15)."""
    left = min(heads[0].left, licons[0].left) - 0.1
    right = max(heads[-1].right, licons[-1].right) + 0.1
    rect(cell, "npc", left, y + w + 0.135, right, y + w + 0.505)


def _riser(cell, centre, head, track):
    rect(cell, "met1", centre - COLUMN_HALF, head.bottom, centre + COLUMN_HALF, track + TRACK_WIDTH / 2)
    rect(cell, "via", centre - 0.075, track - 0.075, centre + 0.075, track + 0.075)


# High-resistance poly

@dataclass
class ResistorArray:
    box: db.DBox
    ends: tuple
    dummies: list
    heads: list


def res_high_po(cell, x, y, length, bars, width=0.69, dummies=True):
    """Vertical res_high_po bars joined in series by met1 at alternate ends, lower left body corner at (x, y).

    Returns the chain's two end heads, the dummy bars' met1 (both heads and a strap over the bar,
    for the caller to tie to ground) and the (bottom, top) heads of every working bar.
    """
    dummies = int(dummies)
    count = bars + 2 * dummies
    pitch = width + RES_SPACE
    heads = [res_bar(cell, x + index * pitch, y, length, width) for index in range(count)]
    real = heads[dummies:dummies + bars]
    for index in range(bars - 1):
        end = 1 if index % 2 == 0 else 0
        first, second = real[index][end], real[index + 1][end]
        rect(cell, "met1", first.left, first.bottom, second.right, first.top)
    spares = [heads[0], heads[-1]] if dummies else []
    spare_boxes = [rect(cell, "met1", bottom.left, bottom.bottom, top.right, top.top) for bottom, top in spares]

    poly = db.DBox(x, y - RES_HEAD, x + count * pitch - RES_SPACE, y + length + RES_HEAD)
    rect(cell, "npc", poly.left - 0.095, poly.bottom - 0.095, poly.right + 0.095, poly.top + 0.095)
    rect(cell, "psdm", poly.left - 0.11, poly.bottom - 0.11, poly.right + 0.11, poly.top + 0.11)
    outline = rect(cell, "rpm", poly.left - 0.29, poly.bottom - 0.2, poly.right + 0.29, poly.top + 0.2)
    last = bars - 1
    ends = (real[0][0], real[last][0 if last % 2 else 1])
    return ResistorArray(outline, ends, spare_boxes, real)


def res_bar(cell, left, y, length, width):
    """One bar with its body marked; returns the met1 of its (bottom, top) heads."""
    rect(cell, "poly", left, y - RES_HEAD, left + width, y + length + RES_HEAD)
    rect(cell, "poly_res", left, y, left + width, y + length)
    heads = []
    slots = cut_positions(left + 0.16, left + width - 0.16, RES_SLOT[0], 0.52)
    for start in (y - RES_SLOT[1], y + length):
        for slot in slots:
            rect(cell, "licon", slot, start, slot + RES_SLOT[0], start + RES_SLOT[1])
        li = rect(cell, "li", left, start - 0.08, left + width, start + RES_SLOT[1] + 0.08)
        area = db.DBox(li.left + 0.03, li.bottom + 0.085, li.right - 0.03, li.top - 0.085)
        cuts(cell, "mcon", area, 0.17, 0.19)
        heads.append(rect(cell, "met1", left + 0.05, li.bottom + 0.025, left + width - 0.05, li.top - 0.025))
    return heads


# MIM capacitors

@dataclass
class Capacitor:
    box: db.DBox
    top: db.DBox
    bottom: db.DBox


def cap_mim(cell, x, y, w, l, tab=1.3):
    """cap_mim_m3_1 of w x l (capm) at (x, y); the met3 bottom plate runs out by tab on the right.

    Returns the met4 top plate and the met3 tab.
    """
    capm = rect(cell, "capm", x, y, x + w, y + l)
    plate = rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2 + tab, y + l + 0.2)
    top = rect(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    cuts(cell, "via3", grow(capm, -0.35), 0.2, 0.2)
    tab_box = db.DBox(x + w + 0.7, plate.bottom, plate.right, plate.top)
    return Capacitor(plate, top, tab_box)


# Rows of islands

@dataclass
class Terminal:
    net: str
    x: float
    y: float
    direction: str     # "up" or "down": the side of the row its wire leaves by
    layer: str = "met1"


@dataclass
class Island:
    kind: str
    w: float
    l: float
    gates: list
    strips: list


def island_row(cell, x, y, islands, supply, direction, gap=1.1):
    """Islands of fingers side by side with a tap strip between every two and at both ends.

    Every island is its own diffusion, so neighbours need no common strip net, and the taps
    keep every diffusion within a few um of a tap whatever its width (LU.2, LU.3). Returns the
    terminals (a via1 place on met1 for every strip, gate and tap) and the row's box.
    """
    terminals = []
    left = x
    heights = [island.w for island in islands]
    pfet = islands[0].kind.startswith("pfet")
    for index, island in enumerate(islands):
        tap_height = max(1.0, heights[index], heights[index - 1] if index else 0.0)
        terminals.append(_row_tap(cell, left, y, tap_height, gap, pfet, supply, direction))
        left += gap
        right, found = _island(cell, left, y, island, direction)
        terminals += found
        left = right
    terminals.append(_row_tap(cell, left, y, max(1.0, heights[-1]), gap, pfet, supply, direction))
    box = db.DBox(x - 0.2, y - 0.5, left + gap + 0.2, y + max(heights) + 0.75)
    if pfet:
        rect(cell, "nwell", box.left, y - 0.4, box.right, y + max(max(heights), 1.0) + 0.4)
    return terminals, box


def _row_tap(cell, left, y, height, gap, pfet, supply, direction):
    box = db.DBox(left + 0.3, y, left + gap - 0.3, y + height)
    rect(cell, "tap", box.left, box.bottom, box.right, box.top)
    rect(cell, "nsdm" if pfet else "psdm", left + 0.125, y - 0.125, left + gap - 0.125, y + height + 0.125)
    centre = box.center().x
    strip = db.DBox(centre - 0.085, box.bottom + 0.12, centre + 0.085, box.top - 0.12)
    li_to_met1(cell, strip, grow(strip, 0.0, -0.08))
    metal = rect(cell, "met1", box.left, box.bottom, box.right, box.top)
    via_y = metal.bottom + 0.16 if direction == "down" else metal.top - 0.16
    return Terminal(supply, centre, via_y, direction)


def _island(cell, x, y, island, direction):
    """One diffusion with its fingers; returns its right edge and its terminals."""
    implant, low_vt = MOS_KINDS[island.kind]
    w, l = island.w, island.l
    head = max(l, 0.27)
    # strips wide enough that gate and strip wires stay 0.475 apart
    sd = snap(max(SD_WIDTH, 0.95 - l, head + 0.23 - l))
    pitch = l + sd
    length = len(island.gates) * pitch + sd
    diff = rect(cell, "diff", x, y, x + length, y + w)
    rect(cell, implant, diff.left - 0.125, diff.bottom - 0.125, diff.right + 0.125, diff.top + 0.125)
    if low_vt:
        rect(cell, "lvtn", x + sd - 0.18, y - 0.18, x + length - sd + 0.18, y + w + 0.18)
    terminals = []
    for index, net in enumerate(island.strips):
        centre = x + index * pitch + sd / 2
        terminals.append(_island_strip(cell, centre, y, w, net, direction))
    heads, licons = [], []
    for index, net in enumerate(island.gates):
        left = x + sd + index * pitch
        head_met1, head_licons = _gate(cell, left, y, w, l, head)
        heads.append(head_met1)
        licons.append(head_licons)
        centre, middle = left + l / 2, heads[-1].center().y
        rect(cell, "met1", centre - 0.16, middle - 0.16, centre + 0.16, middle + 0.16)
        terminals.append(Terminal(net, centre, middle, direction))
    _head_npc(cell, heads, licons, y, w)
    return x + length, terminals


def _island_strip(cell, centre, y, w, net, direction):
    mcons = _strip_contacts(cell, centre, y, w)
    bottom, top = mcons[0] - 0.06, mcons[-1] + 0.17 + 0.06
    # a short column grows away from the gate heads until it holds a via
    if top - bottom < 0.5:
        bottom = top - 0.5
    rect(cell, "met1", centre - COLUMN_HALF, bottom, centre + COLUMN_HALF, top)
    via_y = bottom + 0.16 if direction == "down" else top - 0.16
    return Terminal(net, centre, via_y, direction)
