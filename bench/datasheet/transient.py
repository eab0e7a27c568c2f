#!/usr/bin/env python3
"""Datasheet full-scale step"""

import sys
from pathlib import Path

import numpy

import runs

COLUMNS = ["time", "iout_ua"]
STEP_AT = 30e-6
BEFORE = (28e-6, 30e-6)
AFTER = (38e-6, 40e-6)
SETTLE_BAND = 0.01


def level(time, current, window):
    """Time average of the current over a window, by the trapezoid rule."""
    inside = (time >= window[0]) & (time <= window[1])
    if numpy.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points from {window[0]:g} to {window[1]:g} s")
    return float(numpy.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def measure(time, current, step_at=STEP_AT, before=BEFORE, after=AFTER, band=SETTLE_BAND):
    """Step size, overshoot, 10 to 90% rise and settling to 1% of the step, from step_at."""
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("the times do not rise")
    start, end = level(time, current, before), level(time, current, after)
    step = end - start
    if step == 0:
        raise ValueError("the output does not step")

    # Normalise the step to rise from 0 to 1
    first = max(int(numpy.searchsorted(time, step_at, side="right")) - 1, 0)
    moment, share = time[first:], (current[first:] - start) / step
    if moment.size < 3:
        raise ValueError("the waveform stops at the step")

    # Find the first rises through 10% and 90%
    rises = {fraction: [at for at, direction in runs.crossing(moment, share, fraction) if direction > 0]
             for fraction in (0.1, 0.9)}
    if not rises[0.1] or not rises[0.9]:
        raise ValueError("the output does not rise through 10% and 90% of its step")
    rise = rises[0.9][0] - rises[0.1][0]

    # Find the last exit from the band
    exits = [at for edge in (1 - band, 1 + band) for at, _ in runs.crossing(moment, share, edge)]
    settled = (max(exits) if exits else moment[0]) - step_at
    return {"before_ua": start, "after_ua": end, "step_ua": step,
            "overshoot_pct": 100 * max(0.0, float(numpy.max(share)) - 1),
            "rise_ns": 1e9 * rise, "settling_ns": 1e9 * settled}


def read(folders):
    return {corner: runs.read_wrdata(folder / "transient.txt", COLUMNS) for corner, folder in folders.items()}


def plot(curves, path):
    pyplot = runs.pyplot()
    drawing, axes = pyplot.subplots()
    for corner, curve in curves.items():
        axes.plot(1e6 * curve["time"], curve["iout_ua"], color=runs.COLOURS.get(corner), label=corner)
    axes.set_xlim(29.5, 32)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("Iout (uA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right")
    return runs.save(drawing, path)


def render(figures, source, command, commit, png):
    rows = [[corner, f"{values['before_ua']:.3f}", f"{values['step_ua']:.3f}", f"{values['overshoot_pct']:.2f}",
             f"{values['rise_ns']:.0f}", f"{values['settling_ns']:.0f}"] for corner, values in figures.items()]
    caption = (f"Output current for a 20 uA differential step at 30 us after a supply ramp, at the three corners,"
               f" from ``{command}`` of commit {commit}, {source}.")
    lines = [runs.generated("transient.py", command, commit), ""] + runs.figure(png, caption) + [""]
    lines += runs.list_table(["corner", "output before the step (uA)", "step (uA)", "overshoot (%)",
                              "rise, 10 to 90% (ns)", "settling to 1% (ns)"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = runs.page_parser(__doc__, "the bench's folder of corner runs")
    args = parser.parse_args(argv)

    # Read each corner's waveform
    print(f"transient: reading {args.folder}")
    folders = runs.corner_folders(args.folder)
    curves = read(folders)
    source = runs.one_source(folders.values())

    # Measure and draw
    figures = {corner: measure(curve["time"], curve["iout_ua"]) for corner, curve in curves.items()}
    for corner, values in figures.items():
        print(f"transient: {corner} step {values['step_ua']:.3f} uA, overshoot {values['overshoot_pct']:.2f}%,"
              f" rise {values['rise_ns']:.0f} ns, settling {values['settling_ns']:.0f} ns")
    size = plot(curves, args.png)

    # Write the figure's page
    args.rst.write_text(render(figures, source, args.command, args.commit, args.png.name))
    print(f"transient: wrote {args.png} ({size} bytes) and {args.rst}, {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
