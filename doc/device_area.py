#!/usr/bin/env python3
# =============================================================================
# device_area.py : drawn device area of quadsrc from the netlists
# =============================================================================
"""Sums gate, capacitor and resistor areas of the built netlists.

Run after make all. The figure is the area of the devices alone, without
spacing, wells or routing, so it is a floor for the macro's area."""

import re
import sys
from pathlib import Path

NETLISTS = Path(__file__).resolve().parent.parent / "build" / "netlist"

# leaf instances in the whole macro
INSTANCES = {"gm_a": 1, "gm_b": 1, "gm_c": 1, "bias": 1, "trimdac": 1,
             "core": 1, "outmirror": 1, "agc": 1, "buffer": 2,
             "levelshift": 8, "vref": 1}

RES_WIDTH = 0.35     # um, res_high_po_0p35
RES_HEADS = 1.5      # um2, both contact heads of one resistor

# The drawn gm_a measures 1840 um2 (57.9 um by 31.8 um, layout/gm_a.tcl).
# Its own ratio of drawn area to device area scales the other transistors
# and resistors, and capacitor arrays take 15% for spacing.
GM_A_DRAWN = 1840.0  # um2
CAP_SPACING = 1.15


def cell_area(path):
    devices = capacitors = 0.0
    for line in path.read_text().splitlines():
        match = re.match(r"^X\S+\s.*?(sky130_fd_pr__\S+)\s+(.*)$", line)
        if not match:
            continue
        device, params = match.groups()
        values = {key.lower(): value for key, value in
                  re.findall(r"(\w+)=(\S+)", params)}
        if "res_high" in device:
            devices += float(values["l"]) * RES_WIDTH + RES_HEADS
            continue
        area = float(values["w"]) * float(values["l"])
        devices += area
        # MIM capacitors and MOS capacitors of 20 x 20 um or more
        if "cap_mim" in device or area >= 400:
            capacitors += area
    return devices, capacitors


def main():
    total = caps = 0.0
    areas = {}
    for cell, count in INSTANCES.items():
        path = NETLISTS / f"{cell}.spice"
        if not path.exists():
            sys.exit(f"device_area: {path} is missing, run make all first")
        devices, capacitors = cell_area(path)
        areas[cell] = devices
        total += count * devices
        caps += count * capacitors
    density = GM_A_DRAWN / areas["gm_a"]
    estimate = CAP_SPACING * caps + density * (total - caps)
    print(f"device_area_um2 = {total:.0f}")
    print(f"capacitor_area_um2 = {caps:.0f}")
    print(f"gm_a_device_area_um2 = {areas['gm_a']:.0f}")
    print(f"gm_a_drawn_over_devices = {density:.2f}")
    print(f"macro_estimate_um2 = {estimate:.0f}")


if __name__ == "__main__":
    main()
