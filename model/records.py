#!/usr/bin/env python3
# Bohlin model records

import sys

import numpy as np

import characterise
from characterise import BenchError

# THD map: differential peak currents and frequencies, all within the fitted swing of z
AMPLITUDES = [2.5e-6, 5e-6, 10e-6, 15e-6, 20e-6]
FREQUENCIES = [10e3, 30e3, 100e3, 300e3, 1e6]
SETTLE = 20e-6
PERIODS = 4
POINTS_PER_PERIOD = 2000

# long spectrum at full scale
SPECTRUM_FREQUENCY = 100e3
SPECTRUM_PERIODS = 64


def record(folder, includes, name, peak, frequency, periods):
    """One transient of the model filter driven by a sine; returns time and output current."""
    step = min(10e-9, 1 / frequency / POINTS_PER_PERIOD)
    fields = {"half_peak": f"{peak / 2:.9g}", "frequency": f"{frequency:.9g}", "step": f"{step:.9g}",
              "stop": f"{SETTLE + periods / frequency + 2 * step:.9g}", "record": f"{name}.txt"}
    characterise.run_deck(folder, "records.sp", includes, fields, output=f"{name}.sp")
    table = characterise.read_table(folder / f"{name}.txt")
    return table["time"], table["i(vmeas)"]


def main():
    environment = characterise.run_environment("records")
    if not environment:
        return 2
    folder, includes = environment
    try:
        characterise.fit_model(folder, includes)

        # sweep amplitude and frequency for the THD map
        rows = []
        for frequency in FREQUENCIES:
            for peak in AMPLITUDES:
                name = f"thd_{frequency / 1e3:g}k_{peak * 1e6:g}u"
                time, current = record(folder, includes, name, peak, frequency, PERIODS)
                thd = characterise.thd_db(time, current, frequency, SETTLE, PERIODS)
                print(f"records: {frequency / 1e3:g} kHz, {peak * 1e6:g} uA peak: THD {thd:.2f} dB", flush=True)
                rows.append((frequency, peak, thd))
        np.savetxt(folder / "model_thd_map.csv", rows, delimiter=",", header="frequency_hz,peak_a,thd_db", comments="")

        # take the long spectrum at full scale
        time, current = record(folder, includes, "spectrum", 20e-6, SPECTRUM_FREQUENCY, SPECTRUM_PERIODS)
        stop = SETTLE + SPECTRUM_PERIODS / SPECTRUM_FREQUENCY
        spectrum = characterise.spectrum_of(time, current, SETTLE, stop, points=SPECTRUM_PERIODS * 256)
        bins = np.arange(len(spectrum)) * SPECTRUM_FREQUENCY / SPECTRUM_PERIODS
        relative = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[SPECTRUM_PERIODS])
        np.savetxt(folder / "model_spectrum.csv", np.column_stack([bins, relative]), delimiter=",",
                   header="frequency_hz,dbc", comments="")
    except BenchError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    thd = {(frequency, peak): value for frequency, peak, value in rows}
    print(f"worst_thd_db = {max(thd.values()):.6g}")
    print(f"thd_100k_20u_db = {thd[(100e3, 20e-6)]:.6g}")
    print(f"spectrum_hd2_dbc = {relative[2 * SPECTRUM_PERIODS]:.6g}")
    print(f"spectrum_hd3_dbc = {relative[3 * SPECTRUM_PERIODS]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
