#!/usr/bin/env python3
"""Datasheet supply sensitivity"""

import sys
from pathlib import Path

import numpy

import runs

COLUMNS = ["frequency", "supply_na"]
POINTS = {"dc": 1e3, "1mhz": 1e6}


def measure(frequency, supply_na):
    """Output current per volt of supply at 1 kHz and 1 MHz, in nA/V and dB re 1 uA/V."""
    frequency, supply_na = numpy.asarray(frequency, float), numpy.asarray(supply_na, float)
    if numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("the frequencies do not rise")
    if numpy.any(supply_na <= 0):
        raise ValueError("a sensitivity is not positive")
    figures = {}
    for name, at in POINTS.items():
        if not frequency[0] <= at <= frequency[-1]:
            raise ValueError(f"the curve does not reach {at:g} Hz")
        value = 10 ** float(numpy.interp(numpy.log10(at), numpy.log10(frequency), numpy.log10(supply_na)))
        figures[f"{name}_na"] = value
        figures[f"{name}_db"] = float(20 * numpy.log10(value / 1e3))
    return figures


def worst(figures):
    """The corner with the largest sensitivity at each point."""
    return {name: max(figures, key=lambda corner: figures[corner][f"{name}_na"]) for name in POINTS}


def read(folders):
    return {corner: runs.read_wrdata(folder / "supply.txt", COLUMNS) for corner, folder in folders.items()}


def significant(value):
    return numpy.format_float_positional(value, precision=3, unique=False, fractional=False, trim="-")


def render(figures, source, command, commit):
    largest = worst(figures)
    rows = [[corner, significant(values["dc_na"]), f"{values['dc_db']:.1f}", significant(values["1mhz_na"]),
             f"{values['1mhz_db']:.1f}"] for corner, values in figures.items()]
    lines = [runs.generated("supply.py", command, commit), "",
             f"From ``{command}`` of commit {commit}, {source}.", ""]
    lines += runs.list_table(["corner", "at 1 kHz (nA/V)", "at 1 kHz (dB re 1 uA/V)", "at 1 MHz (nA/V)",
                              "at 1 MHz (dB re 1 uA/V)"], rows)
    lines += ["", f"The largest is {significant(figures[largest['dc']]['dc_na'])} nA/V at 1 kHz ({largest['dc']}) and"
              f" {significant(figures[largest['1mhz']]['1mhz_na'])} nA/V at 1 MHz ({largest['1mhz']})."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = runs.page_parser(__doc__, "the bench's folder of corner runs", png=False)
    args = parser.parse_args(argv)

    # Read each corner's curve
    print(f"supply: reading {args.folder}")
    folders = runs.corner_folders(args.folder)
    curves = read(folders)
    source = runs.one_source(folders.values())

    # Measure at 1 kHz and 1 MHz
    figures = {corner: measure(curve["frequency"], curve["supply_na"]) for corner, curve in curves.items()}
    for corner, values in figures.items():
        print(f"supply: {corner} {values['dc_na']:.3g} nA/V at 1 kHz, {values['1mhz_na']:.3g} nA/V at 1 MHz")
    largest = worst(figures)
    print(f"supply: largest at 1 kHz at {largest['dc']}, at 1 MHz at {largest['1mhz']}")

    # Write the table
    args.rst.write_text(render(figures, source, args.command, args.commit))
    print(f"supply: wrote {args.rst}, {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
