#!/usr/bin/env python3
"""Type out xschem schematics from the device tables beside them."""

import math
import sys
import tomllib
from pathlib import Path

SYMBOLS = {
    "nfet": "sky130_fd_pr/nfet_g5v0d10v5.sym",
    "pfet": "sky130_fd_pr/pfet_g5v0d10v5.sym",
    "mim": "sky130_fd_pr/cap_mim_m3_1.sym",
    "res": "sky130_fd_pr/res_high_po.sym",
    "wire": "capa.sym",
}

# Pin offsets of each symbol, and the direction a stub wire leaves it
PINS = {
    "nfet": {"d": (20, -30, 0, -20), "g": (-20, 0, -30, 0), "s": (20, 30, 0, 20), "b": (20, 0, 40, 0)},
    "pfet": {"d": (20, 30, 0, 20), "g": (-20, 0, -30, 0), "s": (20, -30, 0, -20), "b": (20, 0, 40, 0)},
    "mim": {"top": (0, -30, 0, -20), "bottom": (0, 30, 0, 20)},
    "res": {"p": (0, -30, 0, -20), "m": (0, 30, 0, 20), "b": (-20, 0, -30, 0)},
    "wire": {"net": (0, -30, 0, -20), "ground": (0, 30, 0, 20)},
}

COLUMNS = 4
PITCH_X, PITCH_Y = 420, 220


def junctions(width, fingers):
    """Drain and source areas and perimeters, by the kit symbols' own formulas."""
    per = width / fingers
    drain, source = math.floor((fingers + 1) / 2), math.floor((fingers + 2) / 2)
    return {
        "ad": f"{drain * per * 0.29:.6g}", "as": f"{source * per * 0.29:.6g}",
        "pd": f"{2 * drain * (per + 0.29):.6g}", "ps": f"{2 * source * (per + 0.29):.6g}",
        "nrd": f"{0.29 / width:.6g}", "nrs": f"{0.29 / width:.6g}",
    }


def properties(kind, device):
    name = device["name"]
    if kind in ("nfet", "pfet"):
        width, fingers = float(device["w"]), int(device.get("nf", 1))
        fields = {"name": name, "W": f"{width:g}", "L": f"{float(device['l']):g}", "nf": str(fingers),
                  "mult": str(device.get("mult", 1)), **junctions(width, fingers),
                  "sa": "0", "sb": "0", "sd": "0", "model": f"{kind}_g5v0d10v5", "spiceprefix": "X"}
    elif kind == "mim":
        fields = {"name": name, "model": "cap_mim_m3_1", "W": f"{device['w']:g}", "L": f"{device['l']:g}",
                  "MF": str(device.get("mult", 1)), "spiceprefix": "X"}
    elif kind == "res":
        fields = {"name": name, "W": f"{device['w']:g}", "L": f"{device['l']:g}", "model": "res_high_po",
                  "spiceprefix": "X", "mult": str(device.get("mult", 1))}
    else:
        fields = {"name": name, "value": f"{device['ff']:g}f", "m": "1"}
    return " ".join(f"{key}={value}" for key, value in fields.items())


def schematic(table):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    note = f"{table['title']} (typed out by xschem/typeout.py from {table['cell']}.toml)"
    lines.append(f"T {{{note}}} 0 -300 0 0 0.5 0.5 {{}}")

    # place the ports
    for index, port in enumerate(table["ports"]):
        lines.append(f"C {{iopin.sym}} {index * 120} -180 0 0 {{name=p{index + 1} lab={port}}}")

    # place each device with labelled stubs and its reason
    items = [(kind, device) for kind in ("nfet", "pfet", "mim", "res") for device in table.get(kind, [])]
    items += [("wire", {"name": f"Cwire_{load['net']}", "net": load["net"], "ground": table.get("ground", "vss"),
                        "ff": load["ff"], "why": load["why"]}) for load in table.get("wire", [])]
    for index, (kind, device) in enumerate(items):
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{properties(kind, device)}}}")
        for pin, (dx, dy, sx, sy) in PINS[kind].items():
            net = device[pin]
            px, py = x + dx, y + dy
            lines.append(f"N {px} {py} {px + sx} {py + sy} {{lab={net}}}")
            rotation = 2 if sx < 0 else (3 if sy < 0 else (1 if sy > 0 else 0))
            lines.append(f"C {{lab_pin.sym}} {px + sx} {py + sy} {rotation} 0 {{name=l{index}_{pin} lab={net}}}")
        reason = device["why"].replace("{", "(").replace("}", ")")
        lines.append(f"T {{{reason}}} {x + 70} {y + 40} 0 0 0.2 0.2 {{layer=8}}")
    return "\n".join(lines) + "\n"


def main(paths):
    for path in map(Path, paths):
        table = tomllib.loads(path.read_text())
        table["cell"] = path.stem
        out = path.with_suffix(".sch")
        out.write_text(schematic(table))
        print(f"typeout: {path} -> {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
