#!/usr/bin/env python3
"""Output error while ready is high, from the event benches' waveforms."""

import argparse
import glob
import math
import os
import sys

import numpy as np

# the first stretch after each rise of ready belongs to the release
RELEASE_WINDOW = 100e-9

# a value just before an event is averaged over this long
REFERENCE_SPAN = 1e-6

# ready reads high only above half the supply and above this level (V)
LOGIC_FLOOR = 1.0


def load(path):
    """Time, output (uA), ready and vdd columns of one wrdata file."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != 4:
        raise ValueError(f"{path}: expected four columns and at least ten rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not a number")
    return table.T


def mean_over(time, value, start, stop):
    """Mean of value over [start, stop), sampled evenly."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"the span {start:g} to {stop:g} s is outside the run")
    grid = np.linspace(start, stop, 200, endpoint=False)
    return float(np.mean(np.interp(grid, time, value)))


def edges(time, high):
    """Times of the rises and falls of a logic trace."""
    change = np.flatnonzero(high[1:] != high[:-1]) + 1
    rises = [time[i] for i in change if high[i]]
    falls = [time[i] for i in change if not high[i]]
    return rises, falls


def valid_error(time, output, ready, vdd, events, settle_span, start=0.0):
    """Largest distance of the output from its reference while ready is high.

    Before each event the reference is the value just before it; once ready has fallen after
    an event, the reference is the settled value (just before the next event, or at the end).
    Samples before start are not counted. Returns the error, the time at which it was found,
    and whether ready ends high.
    """
    high = (ready > 0.5 * vdd) & (ready > LOGIC_FLOOR)
    rises, falls = edges(time, high)

    # set the reference of each stretch between events
    before = [mean_over(time, output, event - REFERENCE_SPAN, event) for event in events]
    final = mean_over(time, output, time[-1] - settle_span, time[-1])
    settled = before[1:] + [final]

    reference = np.full(time.shape, before[0] if events else final)
    for index, event in enumerate(events):
        fallen = [fall for fall in falls if fall >= event]
        stop = fallen[0] if fallen else math.inf
        reference[time >= event] = before[index]
        reference[time >= stop] = settled[index]

    # keep the ready-high samples outside each release window
    counted = high & (time >= start)
    for rise in rises:
        counted &= ~((time >= rise) & (time < rise + RELEASE_WINDOW))

    error = np.abs(output - reference) * counted
    worst = int(np.argmax(error))
    return float(error[worst]), float(time[worst]), bool(high[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--events", default="", help="comma-separated start times of the falling events (s)")
    parser.add_argument("--start", type=float, default=0.0, help="time from which the error is counted (s)")
    parser.add_argument("--settle", type=float, default=2e-6, help="span at the end taken as settled (s)")
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    events = sorted(float(text) for text in args.events.split(",") if text.strip())
    paths = sorted(glob.glob(os.path.join(args.directory, "ready_*.txt")))
    if not paths:
        sys.exit(f"ready_valid: no ready_*.txt in {args.directory}")

    for path in paths:
        label = os.path.basename(path)[len("ready_"):-len(".txt")]
        try:
            time, output, ready, vdd = load(path)
            error, at, ends_high = valid_error(time, output, ready, vdd, events, args.settle, args.start)
        except ValueError as problem:
            sys.exit(f"ready_valid: {problem}")
        if not ends_high:
            print(f"ready_valid: ready is low at the end with {label} of differential input")
            error = 1e3
        print(f"ready_valid: {label} of differential input, worst at {1e6 * at:.3f} us")
        print(f"valid_ua = {error:.4f}")


if __name__ == "__main__":
    main()
