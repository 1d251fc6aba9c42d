#!/usr/bin/env python3
"""Test cell with one instance of each device kind of the core, for DRC and LVS of layout/devices.py."""

import pathlib
import sys

import klayout.db as db

import devices as dev

TOP = "ltadc_layout_devices"


def label_tracks(cell, row):
    for net, track in {**row.diff_tracks, **row.gate_tracks}.items():
        dev.label(cell, "met2", track.left + 0.5, track.center().y, net)


def nfets(cell):
    # two matched devices of two fingers each, shorted dummies at both ends
    pair = dev.mos_row(cell, "nfet_01v8", 2.0, 3.5, 10, 7.5, ["NGA", "NGA", "NGB", "NGB"],
                       ["NS", "NDA", "NS", "NDB", "NS"], dummies=True)
    switch = dev.mos_row(cell, "nfet_01v8", 53.0, 4.0, 2, 0.15, ["SG"], ["SS", "SD"])
    for row in (pair, switch):
        label_tracks(cell, row)


def pfets(cell):
    long = dev.mos_row(cell, "pfet_01v8", 3.0, 22.0, 10, 20, ["PG"], ["PS", "PD"])
    fast = dev.mos_row(cell, "pfet_01v8_lvt", 26.5, 22.0, 10, 1, ["LG"], ["LS", "LD"])
    switch = dev.mos_row(cell, "pfet_01v8", 31.0, 22.0, 0.84, 0.15, ["TG"], ["TS", "TD"])
    for row in (long, fast, switch):
        label_tracks(cell, row)
    ring = dev.guard_ring(cell, db.DBox(1.5, 19.3, 33.5, 34.3), "ntap")
    bottom = ring.sides[0]
    dev.label(cell, "met1", bottom.center().x, bottom.center().y, "VDD")
    return ring


def resistors(cell, ground):
    chain = dev.res_high_po(cell, 63.0, 5.0, 20, 4)
    first, last = chain.ends
    dev.label(cell, "met1", first.center().x, first.center().y, "RA")
    top = dev.via_stack(cell, last.center().x, last.center().y, "met1", "met4")
    dev.label(cell, "met4", top.center().x, top.center().y, "RB")

    # dummy bars to the ring through one met2 line over their top heads
    heads = [spare for spare in chain.dummies]
    y = chain.heads[0][1].center().y
    for spare in heads:
        dev.via_stack(cell, spare.center().x, y, "met1", "met2")
    dev.via_stack(cell, ground.center().x, y, "met1", "met2")
    dev.rect(cell, "met2", heads[0].center().x, y - 0.2, ground.center().x, y + 0.2)
    return chain


def capacitor(cell):
    cap = dev.cap_mim(cell, 52.0, 12.0, 7, 7)
    dev.label(cell, "met4", cap.top.center().x, cap.top.center().y, "CT")
    dev.label(cell, "met3", cap.bottom.center().x, cap.bottom.center().y, "CB")
    return cap


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    nfets(cell)
    pfets(cell)
    capacitor(cell)
    ring = dev.guard_ring(cell, db.DBox(-0.5, 0.0, 72.0, 36.0), "ptap")
    resistors(cell, ring.sides[3])
    bottom = ring.sides[0]
    dev.label(cell, "met1", bottom.center().x, bottom.center().y, "VSS")
    return layout


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{TOP}.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write(str(target))
    print(f"wrote {target}")
