#!/usr/bin/env python3
"""Datasheet AC response"""

import sys
from pathlib import Path

import numpy

import runs

COLUMNS = ["frequency", "gain_db", "phase_deg"]
STOPBAND_HZ = 10e6


def measure(frequency, gain_db, phase_deg):
    """Low-frequency gain, f3db, peaking, phase at f3db and gain at 10 MHz of one curve."""
    frequency, gain_db, phase_deg = (numpy.asarray(values, float) for values in (frequency, gain_db, phase_deg))
    if numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("the frequencies do not rise")
    low = gain_db[0]

    # Take the last fall through -3 dB
    falls = [at for at, direction in runs.crossing(numpy.log10(frequency), gain_db, low - 10 * numpy.log10(2))
             if direction < 0]
    if not falls:
        raise ValueError("the gain never falls 3 dB below its low-frequency value")
    f3db = 10 ** falls[-1]

    # Read phase and stop band on a log axis
    phase = float(numpy.interp(numpy.log10(f3db), numpy.log10(frequency), phase_deg))
    if not frequency[0] <= STOPBAND_HZ <= frequency[-1]:
        raise ValueError("the curve does not reach 10 MHz")
    stopband = float(numpy.interp(numpy.log10(STOPBAND_HZ), numpy.log10(frequency), gain_db))
    return {"gain_db": float(low), "f3db_mhz": f3db / 1e6, "peak_db": float(numpy.max(gain_db) - low),
            "phase_at_f3db_deg": phase - float(phase_deg[0]), "stopband_db": float(stopband - low)}


def read(folders):
    return {corner: runs.read_wrdata(folder / "response.txt", COLUMNS) for corner, folder in folders.items()}


def plot(curves, path):
    pyplot = runs.pyplot()
    drawing, (upper, lower) = pyplot.subplots(2, 1, sharex=True, height_ratios=[3, 2])
    for corner, curve in curves.items():
        upper.semilogx(curve["frequency"], curve["gain_db"], color=runs.COLOURS.get(corner), label=corner)
        lower.semilogx(curve["frequency"], curve["phase_deg"], color=runs.COLOURS.get(corner))
    upper.set_ylim(-80, 5)
    upper.set_ylabel("Iout/Iin (dB)")
    upper.legend(loc="lower left")
    lower.set_ylabel("phase (degrees)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    return runs.save(drawing, path)


def render(figures, source, command, commit, png):
    rows = [[corner, runs.number(values["f3db_mhz"]), f"{values['peak_db']:.3f}",
             f"{values['phase_at_f3db_deg']:.1f}", f"{values['gain_db']:.3f}", f"{values['stopband_db']:.1f}"]
            for corner, values in figures.items()]
    caption = (f"Iout/Iin at the three corners, from ``{command}`` of commit {commit}, {source}.")
    lines = [runs.generated("response.py", command, commit), ""] + runs.figure(png, caption) + [""]
    lines += runs.list_table(["corner", "f3db (MHz)", "peaking (dB)", "phase at f3db (degrees)",
                              "gain at 1 kHz (dB)", "at 10 MHz, re 1 kHz (dB)"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = runs.page_parser(__doc__, "the bench's folder of corner runs")
    args = parser.parse_args(argv)

    # Read each corner's curve
    print(f"response: reading {args.folder}")
    folders = runs.corner_folders(args.folder)
    curves = read(folders)
    source = runs.one_source(folders.values())

    # Measure and draw
    figures = {corner: measure(curve["frequency"], curve["gain_db"], curve["phase_deg"])
               for corner, curve in curves.items()}
    for corner, values in figures.items():
        print(f"response: {corner} f3db {values['f3db_mhz']:.4g} MHz, peaking {values['peak_db']:.3f} dB,"
              f" phase at f3db {values['phase_at_f3db_deg']:.1f} degrees, 10 MHz {values['stopband_db']:.1f} dB")
    size = plot(curves, args.png)

    # Write the figure's page
    args.rst.write_text(render(figures, source, args.command, args.commit, args.png.name))
    print(f"response: wrote {args.png} ({size} bytes) and {args.rst}, {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
