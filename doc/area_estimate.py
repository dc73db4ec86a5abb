#!/usr/bin/env python3
"""Area estimate of the cells not drawn yet, scaled from the drawn core's ratio of drawn to device area."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNDRAWN = {"ptat": 1, "startup": 1, "comparator": 1, "ladder": 1, "buffer": 1, "level_up": 8}
NPN13G2_UM2 = 6.7 * 7.1
MOS_SPACE_UM = 0.6
MOS_DIFFUSION_UM = 0.8
PASSIVE_SPACE_UM = 1.0
SIZE = re.compile(r"\b(w|l|ng)\s*=\s*([0-9.]+)(u?)", re.IGNORECASE)
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd", "cap_cmim")


def device_area_um2(line):
    """Footprint of one instance line with its diffusions and spacing, or the npn13G2 cell's; 0 for any other line."""
    fields = line.lower().split()
    if not fields or not fields[0].startswith("x"):
        return 0.0
    if "npn13g2" in fields:
        return NPN13G2_UM2
    if not any(device in fields for device in DEVICES):
        return 0.0
    sizes = {name.lower(): float(value) for name, value, _ in SIZE.findall(line)}
    if "w" not in sizes or "l" not in sizes:
        raise ValueError(f"no w or l in: {line.strip()}")
    width, length = sizes["w"], sizes["l"]
    if any(device in fields for device in DEVICES[:4]):
        # Fingers side by side, each source and drain 0.8 um long, 0.6 um of spacing across
        fingers = int(sizes.get("ng", 1))
        return (width / fingers + MOS_SPACE_UM) * (fingers * length + (fingers + 1) * MOS_DIFFUSION_UM)
    return (width + PASSIVE_SPACE_UM) * (length + PASSIVE_SPACE_UM)


def cell_area_um2(text):
    return sum(device_area_um2(line) for line in text.splitlines())


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core-area-um2", type=float, required=True, help="drawn core area (core.area_um2)")
    options = parser.parse_args(arguments)

    core_devices = cell_area_um2((ROOT / "circuits" / "core.spice").read_text())
    if core_devices <= 0:
        sys.exit("area_estimate: the core holds no devices")
    ratio = options.core_area_um2 / core_devices
    print(f"core: device area {core_devices:.0f} um2, drawn {options.core_area_um2:.0f} um2, ratio {ratio:.2f}")

    total = 0.0
    for cell, count in UNDRAWN.items():
        devices = cell_area_um2((ROOT / "circuits" / f"{cell}.spice").read_text()) * count
        total += devices * ratio
        print(f"{cell} x{count}: device area {devices:.0f} um2, estimate {devices * ratio:.0f} um2")
    print(f"undrawn cells: estimate {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
