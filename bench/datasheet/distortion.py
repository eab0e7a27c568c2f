#!/usr/bin/env python3
"""Datasheet THD against amplitude"""

import re
import sys
from pathlib import Path

import numpy
from scipy import interpolate

import runs

COLUMNS = ["time", "iout_ua"]
FREQUENCY = 100e3
HARMONICS = range(2, 10)
POINTS_PER_PERIOD = 1024
FILE = re.compile(r"^distortion_(?P<amplitude>\d+(?:\.\d+)?)ua\.txt$")


def spectrum(time, current, frequency=FREQUENCY, harmonics=HARMONICS):
    """THD and fundamental peak over the longest whole number of periods that ends at the last point."""
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("the times do not rise")
    periods = int(numpy.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)))
    if periods < 1:
        raise ValueError("the waveform is shorter than one period")

    # The simulator's steps are uneven, so the whole periods are resampled on an even grid.
    count = periods * POINTS_PER_PERIOD
    grid = time[-1] - periods / frequency + numpy.arange(count) / (count * frequency / periods)
    bins = numpy.fft.rfft(interpolate.CubicSpline(time, current)(grid)) / count

    # Read harmonic n at bin n times the periods
    if max(harmonics) * periods >= bins.size:
        raise ValueError("the resampled record is too short for the highest harmonic")
    fundamental = abs(bins[periods])
    if fundamental == 0:
        raise ValueError("no output at the fundamental")
    distortion = numpy.sqrt(sum(abs(bins[order * periods]) ** 2 for order in harmonics))
    return {"periods": periods, "peak": 2 * fundamental,
            "thd_db": float(20 * numpy.log10(distortion / fundamental)) if distortion > 0 else -numpy.inf}


def read(folder):
    """Each amplitude's waveform, by the peak differential input in its file name."""
    folder = Path(folder)
    found = {}
    for path in sorted(folder.glob("distortion_*")):
        match = FILE.match(path.name)
        if not match:
            raise ValueError(f"{path}: not a distortion_<amplitude>ua.txt file")
        found[float(match["amplitude"])] = runs.read_wrdata(path, COLUMNS)
    if len(found) < 2:
        raise ValueError(f"{folder}: fewer than two amplitudes")
    return dict(sorted(found.items()))


def measure(waveforms):
    figures = {}
    for amplitude, waveform in waveforms.items():
        found = spectrum(waveform["time"], waveform["iout_ua"])
        figures[amplitude] = {"thd_db": found["thd_db"], "output_ua": float(found["peak"]), "periods": found["periods"]}
    return figures


def plot(figures, path):
    pyplot = runs.pyplot()
    drawing, axes = pyplot.subplots()
    amplitudes = list(figures)
    axes.plot(amplitudes, [figures[amplitude]["thd_db"] for amplitude in amplitudes], "o-", color=runs.COLOURS["tt"],
              label="tt, 100 kHz")
    axes.set_xlabel("input, peak differential (uA)")
    axes.set_ylabel("THD (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    return runs.save(drawing, path)


def render(figures, source, command, commit, png):
    rows = [[runs.number(amplitude), f"{values['output_ua']:.3f}", f"{values['thd_db']:.1f}"]
            for amplitude, values in figures.items()]
    caption = (f"THD of the output current against the peak differential input at 100 kHz and tt, harmonics 2"
               f" to 9, from ``{command}`` of commit {commit}, {source}.")
    lines = [runs.generated("distortion.py", command, commit), ""] + runs.figure(png, caption) + [""]
    lines += runs.list_table(["input, peak differential (uA)", "output, peak (uA)", "THD (dB)"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = runs.page_parser(__doc__, "the bench's run folder at its corner")
    args = parser.parse_args(argv)

    # Read every amplitude
    print(f"distortion: reading {args.folder}")
    waveforms = read(args.folder)
    source = runs.source(args.folder)

    # Measure and draw
    figures = measure(waveforms)
    for amplitude, values in figures.items():
        print(f"distortion: {amplitude:g} uA peak in, {values['output_ua']:.3f} uA out,"
              f" THD {values['thd_db']:.1f} dB over {values['periods']} periods")
    size = plot(figures, args.png)

    # Write the figure's page
    args.rst.write_text(render(figures, source, args.command, args.commit, args.png.name))
    print(f"distortion: wrote {args.png} ({size} bytes) and {args.rst}, {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
