#!/usr/bin/env python3
# Bohlin model record plots

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


class RecordError(Exception):
    pass


def read_csv(path, columns):
    """Rows of a records CSV with exactly the named columns, all finite."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != ",".join(columns):
        raise RecordError(f"{path}: the header is not {','.join(columns)}")
    try:
        data = np.array([[float(word) for word in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: rows do not match the header")
    return data


def thd_curves(data):
    """THD against peak current, one curve a frequency, each sorted by amplitude."""
    curves = {}
    for frequency in np.unique(data[:, 0]):
        rows = data[data[:, 0] == frequency]
        rows = rows[np.argsort(rows[:, 1])]
        curves[frequency] = (rows[:, 1], rows[:, 2])
    return curves


def plot_thd(data, caption, output):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for frequency, (peak, thd) in thd_curves(data).items():
        axes.plot(peak * 1e6, thd, marker="o", label=f"{frequency / 1e3:g} kHz")
    axes.axhline(-40, color="black", linestyle="--", linewidth=0.8, label="thd row limit (100 kHz, 20 uA)")
    axes.set_xlabel("differential input, peak (uA)")
    axes.set_ylabel("THD (dB)")
    axes.set_title(caption, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_spectrum(data, caption, output):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    shown = (data[:, 0] > 0) & (data[:, 0] <= 2e6)
    axes.plot(data[shown, 0] / 1e3, np.maximum(data[shown, 1], -160), linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("output, dB below the fundamental")
    axes.set_ylim(-160, 5)
    axes.set_title(caption, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the model's THD map and spectrum")
    parser.add_argument("folder", help="run folder of the model_records bench")
    parser.add_argument("--run", required=True, help="the run, named in each caption")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    folder, out = Path(arguments.folder), Path(arguments.out)
    try:
        print(f"plot_records: reading {folder}")
        thd = read_csv(folder / "model_thd_map.csv", ["frequency_hz", "peak_a", "thd_db"])
        spectrum = read_csv(folder / "model_spectrum.csv", ["frequency_hz", "dbc"])
    except RecordError as error:
        print(f"plot_records: {error}", file=sys.stderr)
        return 1
    plot_thd(thd, f"THD against input, Verilog-A model, {arguments.run}", out / "model_thd.png")
    plot_spectrum(spectrum, f"Output spectrum, 20 uA peak at 100 kHz, Verilog-A model, {arguments.run}",
                  out / "model_spectrum.png")
    print(f"plot_records: wrote {out / 'model_thd.png'} and {out / 'model_spectrum.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
