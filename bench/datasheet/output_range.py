#!/usr/bin/env python3
"""Datasheet output range and compliance"""

import argparse
import sys
from pathlib import Path

import numpy

import runs

RANGE_COLUMNS = ["i-sweep", "iout_ua", "vout_v"]
COMPLIANCE_COLUMNS = ["time", "iout_ua", "vout_v"]
FULL_SCALE_UA = 20.0
TOLERANCE = 0.01


def loaded(sweep, iout_ua, vout_v, full_scale=FULL_SCALE_UA):
    """V(iout) - V(vret) across the standard load at full-scale input both ways, and the load it implies."""
    sweep, iout_ua, vout_v = (numpy.asarray(values, float) for values in (sweep, iout_ua, vout_v))

    # The swept source moves both inputs, so it is half the differential input.
    differential = 2e6 * sweep
    if numpy.any(numpy.diff(differential) <= 0):
        raise ValueError("the input sweep does not rise")
    if differential[0] > -full_scale or differential[-1] < full_scale:
        raise ValueError(f"the sweep does not reach {full_scale:g} uA both ways")
    plus, minus = (float(numpy.interp(level, differential, vout_v)) for level in (full_scale, -full_scale))
    slope = numpy.polyfit(iout_ua, vout_v, 1)[0]
    return {"plus_v": plus, "minus_v": minus, "load_kohm": 1e3 * float(slope)}


def compliance(vout_v, iout_ua, tolerance=TOLERANCE):
    """The span of V(iout) - V(vret) around 0 V in which the current stays within tolerance of its value at 0 V."""
    vout_v, iout_ua = numpy.asarray(vout_v, float), numpy.asarray(iout_ua, float)
    if numpy.any(numpy.diff(vout_v) <= 0):
        raise ValueError("the forced voltage does not rise")
    if not vout_v[0] < 0 < vout_v[-1]:
        raise ValueError("the sweep does not span 0 V")
    at_zero = float(numpy.interp(0.0, vout_v, iout_ua))
    if at_zero == 0:
        raise ValueError("no output current at 0 V")
    error = numpy.abs(iout_ua / at_zero - 1) - tolerance

    # Walk out from 0 V both ways
    low, high = float(vout_v[0]), float(vout_v[-1])
    below, above = numpy.nonzero((vout_v < 0) & (error > 0))[0], numpy.nonzero((vout_v > 0) & (error > 0))[0]
    if below.size:
        index = below[-1]
        low = float(numpy.interp(0.0, [error[index + 1], error[index]], [vout_v[index + 1], vout_v[index]]))
    if above.size:
        index = above[0]
        high = float(numpy.interp(0.0, [error[index - 1], error[index]], [vout_v[index - 1], vout_v[index]]))
    return {"at_zero_ua": at_zero, "low_v": low, "high_v": high,
            "low_reached": bool(below.size), "high_reached": bool(above.size)}


def narrowest(spans):
    """The range held by every span: the highest low edge and the lowest high edge."""
    low = max(spans, key=lambda span: span["low_v"])
    high = min(spans, key=lambda span: span["high_v"])
    return {"low_v": low["low_v"], "high_v": high["high_v"],
            "low_reached": low["low_reached"], "high_reached": high["high_reached"]}


def span_text(span):
    low = f"{span['low_v']:.2f}" if span["low_reached"] else f"below {span['low_v']:.2f}"
    high = f"{span['high_v']:.2f}" if span["high_reached"] else f"above {span['high_v']:.2f}"
    return f"{low} to {high}"


def render(ranges, spans, range_command, compliance_command, commit, sources):
    load_rows = [[corner, f"{values['load_kohm']:.2f}", f"{values['plus_v']:.3f}", f"{values['minus_v']:.3f}"]
                 for corner, values in ranges.items()]
    held = {corner: narrowest(list(sides.values())) for corner, sides in spans.items()}
    span_rows = [[corner, span_text(sides["plus"]), span_text(sides["minus"]), span_text(held[corner])]
                 for corner, sides in spans.items()]
    lines = [runs.generated("output_range.py", f"{range_command} and {compliance_command}", commit), "",
             f"With the standard load, from ``{range_command}`` of commit {commit}, {sources['range']}:", ""]
    lines += runs.list_table(["corner", "load (kOhm)", "at +20 uA (V)", "at -20 uA (V)"], load_rows)
    lines += ["", f"Compliance, from ``{compliance_command}`` of commit {commit}, {sources['compliance']}."
                  " Each span is the V(iout) - V(vret) over which the output current stays within 1% of its"
                  " value at 0 V:", ""]
    lines += runs.list_table(["corner", "at +20 uA (V)", "at -20 uA (V)", "at both (V)"], span_rows)
    lines += ["", f"Over the three corners, both signs hold from {span_text(narrowest(list(held.values())))} V."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range_folder", type=Path, help="the output_range bench's folder of corner runs")
    parser.add_argument("compliance_folder", type=Path, help="the compliance bench's folder of corner runs")
    parser.add_argument("--rst", type=Path, required=True)
    parser.add_argument("--range-command", required=True)
    parser.add_argument("--compliance-command", required=True)
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    # Read both benches at every corner
    print(f"output_range: reading {args.range_folder} and {args.compliance_folder}")
    range_folders = runs.corner_folders(args.range_folder)
    compliance_folders = runs.corner_folders(args.compliance_folder)
    sources = {"range": runs.one_source(range_folders.values()),
               "compliance": runs.one_source(compliance_folders.values())}

    # Measure the loaded swing and each side's compliance
    ranges, spans = {}, {}
    for corner, folder in range_folders.items():
        curve = runs.read_wrdata(folder / "output_range.txt", RANGE_COLUMNS)
        ranges[corner] = loaded(curve["i-sweep"], curve["iout_ua"], curve["vout_v"])
        print(f"output_range: {corner} load {ranges[corner]['load_kohm']:.1f} kOhm,"
              f" {ranges[corner]['plus_v']:.3f} V at +20 uA, {ranges[corner]['minus_v']:.3f} V at -20 uA")
    for corner, folder in compliance_folders.items():
        spans[corner] = {}
        for side in ("plus", "minus"):
            curve = runs.read_wrdata(folder / f"compliance_{side}.txt", COMPLIANCE_COLUMNS)
            spans[corner][side] = compliance(curve["vout_v"], curve["iout_ua"])
            found = spans[corner][side]
            print(f"output_range: {corner} {side} {found['at_zero_ua']:.3f} uA at 0 V, held within 1% from"
                  f" {found['low_v']:.3f} to {found['high_v']:.3f} V")

    # Write the tables
    args.rst.write_text(render(ranges, spans, args.range_command, args.compliance_command, args.commit, sources))
    print(f"output_range: wrote {args.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
