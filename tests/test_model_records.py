# Model record plots

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import plot_records  # noqa: E402
from plot_records import RecordError  # noqa: E402

COLUMNS = ["frequency_hz", "peak_a", "thd_db"]


def test_thd_curves_sort_each_frequency_by_amplitude():
    print("model records: THD curves from an unordered map")
    curves = plot_records.thd_curves(plot_records.read_csv(CASES / "model_thd_map.csv", COLUMNS))
    assert sorted(curves) == [100e3, 1e6]
    peak, thd = curves[100e3]
    assert list(peak) == [5e-6, 1e-5, 2e-5]
    assert list(thd) == [-77.6, -65.4, -52.7]
    peak, thd = curves[1e6]
    assert list(peak) == [5e-6, 2e-5]
    assert list(thd) == [-67.0, -43.0]


def test_thd_curves_in_reverse_order():
    data = plot_records.read_csv(CASES / "model_thd_map.csv", COLUMNS)[::-1]
    _, thd = plot_records.thd_curves(data)[100e3]
    assert list(thd) == [-77.6, -65.4, -52.7]


@pytest.mark.parametrize("name", ["model_thd_map_garbled.csv", "model_thd_map_wrong_header.csv",
                                  "model_thd_map_missing.csv"])
def test_bad_records_fail(name):
    with pytest.raises(RecordError):
        plot_records.read_csv(CASES / name, COLUMNS)


def test_plots_are_written(tmp_path):
    data = plot_records.read_csv(CASES / "model_thd_map.csv", COLUMNS)
    plot_records.plot_thd(data, "test", tmp_path / "thd.png")
    spectrum = np.column_stack([np.arange(0, 2e6, 25e3), np.where(np.arange(80) == 4, 0.0, -120.0)])
    plot_records.plot_spectrum(spectrum, "test", tmp_path / "spectrum.png")
    assert (tmp_path / "thd.png").stat().st_size > 1000
    assert (tmp_path / "spectrum.png").stat().st_size > 1000


def test_fragment_names_the_run_and_orders_the_table(tmp_path):
    data = plot_records.read_csv(CASES / "model_thd_map.csv", COLUMNS)
    text = plot_records.fragment(data, "signoff sim X of commit abc1234", tmp_path / "a.png", tmp_path / "b.png")
    assert "signoff sim X of commit abc1234" in text
    rows = text.split("   * - ")[1:]
    assert rows[0].split()[:4] == ["frequency", "(kHz)", "-", "5"]
    assert rows[1].split() == ["100", "-", "-77.6", "-", "-65.4", "-", "-52.7"]
    assert rows[2].split() == ["1000", "-", "-67.0", "-", "not", "run", "-", "-43.0"]
