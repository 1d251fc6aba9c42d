#!/usr/bin/env python3
"""Layout of ltadc_core: residue amplifiers A and B, hold switches and rail followers."""

import pathlib
import sys
from dataclasses import dataclass, field

import klayout.db as db

import devices as dev
from devices import Island, Terminal

TOP = "ltadc_core"
PORTS = "INAP INAN INBP INBN RAP RAN RBP RBN TRKH SPD IBIAS PBIAS PCAS PFOL VDD VSS".split()
PATHS = ["AP", "AN", "BP", "BN"]

# Sizes (um)
PAIR_W, PAIR_L, PAIR_UNITS = 25, 7.5, 6       # two fingers a unit, six units a side: 300 um
TAIL_W, TAIL_L = 13, 12                       # two fingers: 26 um
FOLD_W, FOLD_L = 42, 14                       # one finger a segment, eight segments a stack
CASCODE_W, CASCODE_L = 5, 1                   # two islands a side: 10 um
SWITCH_W, SWITCH_L = 2, 0.15
SPEED_SWITCH_W, SPEED_SWITCH_L = 7, 0.5       # folding stacks: long, so an open switch barely leaks
HOLD_SP_W, HOLD_SP_L = 2, 0.35
INV_NW, INV_PW, INV_L = 0.42, 0.84, 0.15
FOLLOWER_W, FOLLOWER_L = 30, 2                # one finger a unit, six units a rail: 180 um
SOURCE_W, SOURCE_L = 24, 4                    # two fingers a unit, two units a rail: 96 um
RES_W, RES_SEGMENT, RES_BARS = 0.69, 430, 4   # each 430 um segment drawn as four bars in series
RES_DUMMIES = 2

# Channels and spines
TRACK_PITCH, TRACK_WIDTH = 0.65, 0.33        # the track is the via2 pad
DROP_WIDTH = 0.26
SPINE_PITCH, SPINE_WIDTH = 0.6, 0.4
LINK_PITCH = 0.8
CHANNEL_MARGIN = 0.9
BAND_SPACE = 0.6
LINKS = 12                                    # link columns a channel, beside the bands

SWITCHED = {"TRK", "TRKH", "TRKH_B", "FAST", "FAST_B", "SPD"}


def matched(net):
    """Nets of one path, which see the same neighbours as their twins in the other three."""
    return ":" not in net and role(net) != net


def gate_input(path):
    # the device whose drain is FOLDP has its gate on INN
    return "IN" + path[0] + ("N" if path[1] == "P" else "P")


def centroid_order(count):
    """Paths in the order AP BP AN BN BN AN BP AP ..., count entries."""
    base = ["AP", "BP", "AN", "BN"]
    order = []
    while len(order) < count:
        order += base if (len(order) // 4) % 2 == 0 else base[::-1]
    return order[:count]


@dataclass
class Band:
    name: str
    cell: db.Cell
    box: db.DBox
    terminals: list
    y: float = 0.0           # offset of the band's cell in the top cell

    def top(self):
        return self.box.top + self.y

    def bottom(self):
        return self.box.bottom + self.y


# Device bands

def mos_band(layout, name, islands, supply, direction, dummy=None):
    cell = layout.create_cell(name)
    if dummy is not None:
        islands = [dummy] + islands + [dummy]
    terminals, box = dev.island_row(cell, 0.0, 0.0, islands, supply, direction)
    return Band(name, cell, box, terminals)


def side_by_side(layout, name, parts, align, gap=4.0):
    """One band of several arrays left to right, their bottoms or tops in line."""
    cell = layout.create_cell(name)
    terminals = []
    box = db.DBox()
    x = 0.0
    for part in parts:
        dx = x - part.box.left
        dy = -part.box.bottom if align == "bottom" else -part.box.top
        cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(dx, dy)))
        terminals += [Terminal(t.net, t.x + dx, t.y + dy, t.direction, t.layer) for t in part.terminals]
        box += part.box.moved(dx, dy)
        x = box.right + gap
    return Band(name, cell, box, terminals)


def dummy_island(kind, w, l, net):
    return Island(kind, w, l, [net], [net, net])


def fold_nodes(path):
    """Nodes along one stack: VDD, n1..n4, then n5..n8, FOLD (node 4 splits into n4 and n5)."""
    local = [f"jf:{path}:{index}" for index in range(1, 8)]
    return ["VDD", local[0], f"F2_{path}", local[2], f"F4_{path}", local[4], local[5], local[6], f"FOLD_{path}"]


def fold_segments(path, k):
    nodes = fold_nodes(path)
    if k == 4:
        return f"F5_{path}", nodes[5]
    return nodes[k], nodes[k + 1]


def build_bands(layout):
    bands = []

    # folding sources, two rows mirrored
    for row, segments, direction in (("fold_upper", [0, 1, 2, 3], "down"), ("fold_lower", [4, 5, 6, 7], "up")):
        order = centroid_order(16)
        if row == "fold_lower":
            order = order[::-1]
        islands = []
        for slot, path in enumerate(order):
            k = segments[slot // 4]
            first, second = fold_segments(path, k)
            islands.append(Island("pfet_01v8", FOLD_W, FOLD_L, ["PBIAS"], [first, second]))
        bands.append(mos_band(layout, row, islands, "VDD", direction,
                              dummy_island("pfet_01v8", FOLD_W, FOLD_L, "VDD")))

    # cascodes
    islands = [Island("pfet_01v8_lvt", CASCODE_W, CASCODE_L, ["PCAS"], [f"FOLD_{p}", f"O{p}"])
               for p in centroid_order(8)]
    cascode = mos_band(layout, "cascode", islands, "VDD", "down",
                       dummy_island("pfet_01v8_lvt", CASCODE_W, CASCODE_L, "VDD"))

    # PMOS switches and inverter halves
    islands = [Island("pfet_01v8", INV_PW, INV_L, ["TRKH"], ["TRKH_B", "VDD"]),
               Island("pfet_01v8", INV_PW, INV_L, ["TRKH_B"], ["TRK", "VDD"]),
               Island("pfet_01v8", INV_PW, INV_L, ["SPD"], ["FAST_B", "VDD"]),
               Island("pfet_01v8", INV_PW, INV_L, ["FAST_B"], ["FAST", "VDD"])]
    for p in PATHS:
        islands += [Island("pfet_01v8", SPEED_SWITCH_W, SPEED_SWITCH_L, ["FAST_B"], [f"FOLD_{p}", f"F2_{p}"]),
                    Island("pfet_01v8", SPEED_SWITCH_W, SPEED_SWITCH_L, ["FAST_B"], [f"F4_{p}", "VDD"]),
                    Island("pfet_01v8", SPEED_SWITCH_W, SPEED_SWITCH_L, ["FAST"], [f"F5_{p}", f"F4_{p}"]),
                    Island("pfet_01v8", SWITCH_W, SWITCH_L, ["FAST_B"], [f"O{p}", f"L4_{p}"])]
    pswitch = mos_band(layout, "pswitch", islands, "VDD", "down")
    bands.append(side_by_side(layout, "pmos_middle", [cascode, pswitch], "bottom"))

    # Hold switches, followers and follower sources. Both hold switches sit at the left end of
    # the follower array, so that every hold node is one short track in the channel above and
    # the outputs reach them straight from the spines. Each switch is two gates on one island,
    # with the middle strip pulled to the rail while holding.
    islands = [Island("nfet_01v8", SWITCH_W, SWITCH_L, ["TRK", "TRK"], [f"O{p}", f"MID_{p}", f"HOLD_{p}"]) for p in PATHS]
    nhold = mos_band(layout, "nhold", islands, "VSS", "up")
    followers = []
    for slot, p in enumerate(centroid_order(24)):
        strips = ["VSS", f"R{p}"] if (slot // 4) % 2 == 0 else [f"R{p}", "VSS"]
        followers.append(Island("pfet_01v8_lvt", FOLLOWER_W, FOLLOWER_L, [f"HOLD_{p}"], strips))
    spare = dummy_island("pfet_01v8_lvt", FOLLOWER_W, FOLLOWER_L, "VDD")
    islands = [Island("pfet_01v8_lvt", HOLD_SP_W, HOLD_SP_L, ["TRKH_B", "TRKH_B"], [f"O{p}", f"MID_{p}", f"HOLD_{p}"])
               for p in PATHS]
    islands += [Island("pfet_01v8_lvt", HOLD_SP_W, HOLD_SP_L, ["TRK"], [f"MID_{p}", f"R{p}"]) for p in PATHS]
    follower = mos_band(layout, "follower", islands + [spare] + followers + [spare], "VDD", "up")
    islands = [Island("pfet_01v8", SOURCE_W, SOURCE_L, ["PFOL", "PFOL"], ["VDD", f"R{p}", "VDD"])
               for p in centroid_order(8)]
    source = mos_band(layout, "source", islands, "VDD", "up",
                      dummy_island("pfet_01v8", SOURCE_W, SOURCE_L, "VDD"))
    bands.append(side_by_side(layout, "rails", [nhold, follower, source], "top"))

    # NMOS switches and inverter halves
    islands = [Island("nfet_01v8", INV_NW, INV_L, ["TRKH"], ["TRKH_B", "VSS"]),
               Island("nfet_01v8", INV_NW, INV_L, ["TRKH_B"], ["TRK", "VSS"]),
               Island("nfet_01v8", INV_NW, INV_L, ["SPD"], ["FAST_B", "VSS"]),
               Island("nfet_01v8", INV_NW, INV_L, ["FAST_B"], ["FAST", "VSS"])]
    for p in PATHS:
        islands += [Island("nfet_01v8", SWITCH_W, SWITCH_L, ["FAST"], [f"L2_{p}", "VSS"]),
                    Island("nfet_01v8", SWITCH_W, SWITCH_L, ["FAST"], [f"O{p}", f"L4_{p}"]),
                    Island("nfet_01v8", SWITCH_W, SWITCH_L, ["FAST_B"], [f"L4_{p}", f"L5_{p}"])]
    nswitch = mos_band(layout, "nswitch", islands, "VSS", "down")
    islands = [Island("nfet_01v8", TAIL_W, TAIL_L, ["IBIAS", "IBIAS"], ["VSS", f"TAIL_{amp}", "VSS"]) for amp in "AB"]
    tail = mos_band(layout, "tail", islands, "VSS", "down", dummy_island("nfet_01v8", TAIL_W, TAIL_L, "VSS"))
    bands.append(side_by_side(layout, "nmos_middle", [nswitch, tail], "bottom"))

    bands.append(resistor_band(layout))

    # input pairs, two rows mirrored
    order = centroid_order(2 * PAIR_UNITS)
    for row, direction in (("pair_upper", "down"), ("pair_lower", "up")):
        islands = [Island("nfet_01v8", PAIR_W, PAIR_L, [gate_input(p)] * 2, [f"TAIL_{p[0]}", f"FOLD_{p}", f"TAIL_{p[0]}"])
                   for p in order]
        bands.append(mos_band(layout, row, islands, "VSS", direction,
                              dummy_island("nfet_01v8", PAIR_W, PAIR_L, "VSS")))
        order = order[::-1]
    return bands


# Load resistors

def load_nodes(path):
    """Node at the start of each of the 32 bars and after the last; bar 16 starts at n5, not n4."""
    bars = RES_BARS * 8
    nodes = [f"O{path}"] + [f"jr:{path}:{index}" for index in range(1, bars)] + ["VSS"]
    nodes[2 * RES_BARS] = f"L2_{path}"
    nodes[4 * RES_BARS] = f"L4_{path}"
    return nodes


def resistor_band(layout):
    """Bars of the four loads interleaved one by one (AP AN BP BN BN BP AN AP ...), dummy bars at both edges.

    Bar j of a load runs from its node j to node j+1, and consecutive bars are joined at the top
    after an odd bar and at the bottom after an even one, so that every node with a switch
    (OUT, n2, n4, n5 and the grounded end) is at the top.
    """
    cell = layout.create_cell("loads")
    bars = RES_BARS * 8
    length = RES_SEGMENT / RES_BARS
    order = ["AP", "AN", "BP", "BN"]
    body = [(order[index % 4] if (index // 4) % 2 == 0 else order[3 - index % 4], index // 4) for index in range(4 * bars)]
    slots = ["dummy"] * RES_DUMMIES + body + ["dummy"] * RES_DUMMIES
    pitch = RES_W + dev.RES_SPACE
    terminals = []
    for index, slot in enumerate(slots):
        left = index * pitch
        bottom, top = dev.res_bar(cell, left, 0.0, length, RES_W)
        centre = left + RES_W / 2
        if slot == "dummy":
            dev.rect(cell, "met1", bottom.left, bottom.bottom, top.right, top.top)
            terminals.append(Terminal("VSS", centre, top.top - 0.3, "up"))
            continue
        path, bar = slot
        nodes = load_nodes(path)
        start, end = nodes[bar], nodes[bar + 1]
        if bar == 4 * RES_BARS:
            start = f"L5_{path}"
        up, down = (start, end) if bar % 2 == 0 else (end, start)
        terminals.append(Terminal(up, centre, top.top - 0.3, "up"))
        terminals.append(Terminal(down, centre, bottom.bottom + 0.3, "down"))
    right = len(slots) * pitch - dev.RES_SPACE
    poly = db.DBox(0.0, -dev.RES_HEAD, right, length + dev.RES_HEAD)
    dev.rect(cell, "npc", poly.left - 0.095, poly.bottom - 0.095, poly.right + 0.095, poly.top + 0.095)
    dev.rect(cell, "psdm", poly.left - 0.11, poly.bottom - 0.11, poly.right + 0.11, poly.top + 0.11)
    outline = dev.rect(cell, "rpm", poly.left - 0.29, poly.bottom - 0.2, poly.right + 0.29, poly.top + 0.2)
    return Band("loads", cell, dev.grow(outline, 0.3), terminals)


# Channels and spines

@dataclass
class Channel:
    top: float
    levels: list = field(default_factory=list)     # (key, [nets]) from the top down
    drops: list = field(default_factory=list)      # (terminal, level index)
    split: int = 0                                 # first level of the lower group

    def level_y(self, index):
        return self.top - CHANNEL_MARGIN - TRACK_PITCH / 2 - index * TRACK_PITCH

    def height(self):
        return 2 * CHANNEL_MARGIN + len(self.levels) * TRACK_PITCH


def level_key(net, spined):
    if ":" in net and net not in spined:
        return net.rsplit(":", 1)[0]
    return net


def order_group(nets, lower):
    """Switched nets, a VSS shield, the rest, then every net of one path between shields.

    "|" is a shield level, a VSS track with no drops, and "~" an empty level. A hold node has
    no capacitor but the follower gates, so it keeps an empty level on each side between it and
    its shields. The lower group is the mirror image, so that the path nets of both groups meet
    in the middle of the channel.
    """
    nets = sorted(set(nets), key=lambda net: (net.split(":")[0], net))
    switched = [net for net in nets if net in SWITCHED]
    path_nets = [net for net in nets if matched(net)]
    rest = [net for net in nets if net not in SWITCHED and not matched(net) and net != "VSS"]
    group = switched + (["VSS"] if switched or "VSS" in nets else []) + rest
    for net in path_nets:
        if group and group[-1] not in ("VSS", "|"):
            group.append("|")
        group += ["~", net, "~", "|"] if net.startswith("HOLD_") else [net]
    if path_nets:
        group.append("|")
    return group[::-1] if lower else group


def plan_channel(upper, lower, spined):
    channel = Channel(0.0)
    for group_terminals, is_lower in ((upper, False), (lower, True)):
        first = len(channel.levels)
        keys = []
        for net in order_group([t.net for t in group_terminals], is_lower):
            if net == "|":
                if keys and keys[-1].startswith("|"):
                    continue
                keys.append(f"|{first + len(keys)}")
                continue
            if net == "~":
                keys.append(f"~{first + len(keys)}")
                continue
            key = level_key(net, spined)
            if key not in keys:
                keys.append(key)
        if keys and channel.levels and keys[0].startswith("|") and channel.levels[-1][0].startswith("|"):
            keys = keys[1:]
        channel.levels += [(key, ["VSS"] if key.startswith("|") else []) for key in keys]
        for terminal in group_terminals:
            index = first + keys.index(level_key(terminal.net, spined))
            if terminal.net not in channel.levels[index][1]:
                channel.levels[index][1].append(terminal.net)
            channel.drops.append((terminal, index))
        if not is_lower:
            channel.split = len(channel.levels)
    return channel


def role(net):
    """A net's name with its path taken out, so that the four paths' nets compare."""
    for path in PATHS:
        if path in net:
            return net.replace(path, "*")
    if net.startswith("TAIL_"):
        return "TAIL_*"
    if net.startswith("IN") and len(net) == 4:
        return "IN*"
    return net


def channel_nets(bands):
    """Nets of the channel below each band except the last."""
    found = []
    for upper, lower in zip(bands, bands[1:]):
        nets = {t.net for t in upper.terminals if t.direction == "down"}
        nets |= {t.net for t in lower.terminals if t.direction == "up"}
        found.append(nets)
    return found


def spine_columns(spined, spans):
    """Columns of spines from the left; nets whose spans do not overlap share a column.

    Every column of one path's nets lies between two VSS columns, so that the four paths' spines
    see the same neighbours.
    """
    def pack(nets):
        columns = []
        for net in sorted(nets, key=lambda net: (-spans[net][1], net)):
            for column in columns:
                if all(spans[net][1] + 2.0 < spans[other][0] or spans[other][1] + 2.0 < spans[net][0] for other in column):
                    column.append(net)
                    break
            else:
                columns.append([net])
        return columns

    switched = [net for net in spined if net in SWITCHED]
    path_nets = [net for net in spined if matched(net)]
    rest = [net for net in spined if net not in SWITCHED and not matched(net) and net not in ("VSS", "VDD")]
    columns = [["VDD"]] + pack(switched) + [["VSS"]]
    for column in pack(path_nets):
        columns += [column, ["VSS"]]
    return columns + pack(rest)


def draw_drop(cell, terminal, track_y):
    x, y = terminal.x, terminal.y
    dev.rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    dev.rect(cell, "met2", x - DROP_WIDTH / 2, min(y, track_y) - 0.16, x + DROP_WIDTH / 2, max(y, track_y) + 0.16)
    track_via(cell, x, track_y)


def track_via(cell, x, y):
    """via2 from a met2 wire onto a track, which is its met3 pad."""
    dev.rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    dev.rect(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def draw_track(cell, left, right, y):
    dev.rect(cell, "met3", left - 0.25, y - TRACK_WIDTH / 2, right + 0.25, y + TRACK_WIDTH / 2)


def build():
    """Bands of devices stacked from the top down, with a channel of met3 tracks between each two.

    Every terminal drops to its net's track on met2. Nets that meet
    in more than one channel, and the ports, are joined by met2 spines in the margin on the
    left, where the ports are labelled.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    bands = build_bands(layout)

    # nets in more than one channel, and every port, get a spine
    per_channel = channel_nets(bands)
    seen = {}
    for index, nets in enumerate(per_channel):
        for net in nets:
            seen.setdefault(net, set()).add(index)
    spined = {net for net, channels in seen.items() if len(channels) > 1} | set(PORTS)
    missing = set(PORTS) - set(seen)
    if missing:
        raise SystemExit(f"ports with no terminal: {sorted(missing)}")

    # stack the bands and channels from the top down
    channels = []
    y = 0.0
    for index, band in enumerate(bands):
        band.y = y - band.box.top
        y = band.bottom() - BAND_SPACE
        if index + 1 < len(bands):
            upper = [t for t in band.terminals if t.direction == "down"]
            lower = [t for t in bands[index + 1].terminals if t.direction == "up"]
            channel = plan_channel(upper, lower, spined)
            channel.top = y
            channels.append(channel)
            y -= channel.height() + BAND_SPACE
    for band in bands:
        top.insert(db.DCellInstArray(band.cell.cell_index(), db.DTrans(0.0, band.y)))
    for index, channel in enumerate(channels):
        upper_count = sum(1 for t in bands[index].terminals if t.direction == "down")
        channel.drops = [(moved(t, bands[index] if number < upper_count else bands[index + 1]), level)
                         for number, (t, level) in enumerate(channel.drops)]

    # spines in the margin, then a link column for local nets on two levels of a channel
    spans = {}
    for channel in channels:
        for level, (key, nets) in enumerate(channel.levels):
            for net in nets:
                y = channel.level_y(level)
                lo, hi = spans.get(net, (y, y))
                spans[net] = (min(lo, y), max(hi, y))
    columns = spine_columns(spined, spans)
    left_edge = min(band.box.left for band in bands)
    spine_x = {}
    for index, column in enumerate(columns):
        x = left_edge - 2.0 - LINKS * LINK_PITCH - (len(columns) - index) * SPINE_PITCH
        for net in column:
            spine_x.setdefault(net, []).append(x)

    reach = {"VSS": []}
    for channel in channels:
        # matched nets of the four paths start and end at the same places in each half of the channel
        ends, starts = {}, {}
        for terminal, level in channel.drops:
            key = (role(terminal.net), level >= channel.split)
            ends[key] = max(ends.get(key, terminal.x), terminal.x)
            starts[key] = min(starts.get(key, terminal.x), terminal.x)
        if not channel.drops:
            continue
        right = max(ends.values())
        local_levels = {}
        for level, (key, nets) in enumerate(channel.levels):
            y = channel.level_y(level)
            if key.startswith("~"):
                continue
            if key.startswith("|"):
                reach["VSS"].append(y)
                draw_track(top, min(spine_x["VSS"]), right, y)
                for x in spine_x["VSS"]:
                    track_via(top, x, y)
                continue
            for net in nets:
                xs = [t.x for t, index in channel.drops if index == level and t.net == net]
                half = (role(net), level >= channel.split)
                end = ends[half] if matched(net) else max(xs)
                if net in spined:
                    reach.setdefault(net, []).append(y)
                    draw_track(top, min(spine_x[net]), end, y)
                    for x in spine_x[net]:
                        track_via(top, x, y)
                else:
                    start = starts[half] if matched(net) else min(xs)
                    local_levels.setdefault(net, []).append((level, start, end))
        link = 0
        for net, entries in local_levels.items():
            if len(entries) == 1:
                _, lo, hi = entries[0]
                draw_track(top, lo, hi, channel.level_y(entries[0][0]))
                continue
            x = left_edge - 2.0 - (link + 1) * LINK_PITCH
            link += 1
            if link > LINKS:
                raise SystemExit(f"too many links in one channel: {list(local_levels)}")
            ys = [channel.level_y(level) for level, _, _ in entries]
            for level, lo, hi in entries:
                draw_track(top, x, hi, channel.level_y(level))
                track_via(top, x, channel.level_y(level))
            dev.rect(top, "met2", x - SPINE_WIDTH / 2, min(ys) - 0.2, x + SPINE_WIDTH / 2, max(ys) + 0.2)
        check_levels(channel)
        for terminal, level in channel.drops:
            draw_drop(top, terminal, channel.level_y(level))

    for net, xs in spine_x.items():
        ys = reach[net]
        for x in xs:
            dev.rect(top, "met2", x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3)
        if net in PORTS:
            dev.label(top, "met2", xs[0], max(ys), net)

    top.flatten(-1, True)
    return layout


def moved(terminal, band):
    return Terminal(terminal.net, terminal.x, terminal.y + band.y, terminal.direction, terminal.layer)


def check_levels(channel):
    """Nets sharing a level must not overlap along it."""
    for level, (key, nets) in enumerate(channel.levels):
        if key.startswith("|"):
            continue
        spans = sorted((min(xs), max(xs), net) for net in nets
                       for xs in [[t.x for t, index in channel.drops if index == level and t.net == net]])
        for (lo1, hi1, net1), (lo2, hi2, net2) in zip(spans, spans[1:]):
            if lo2 - hi1 < 0.5 + 0.3:
                raise SystemExit(f"{net1} and {net2} overlap on level {key}")


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{TOP}.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write(str(target))
    print(f"wrote {target}")
