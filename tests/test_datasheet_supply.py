"""Tests of the datasheet's supply sensitivity."""

import itertools
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "datasheet"))
import runs
import supply

CASES = ROOT / "tests" / "cases"
CURVES = CASES / "datasheet_supply"

# Generated cases: nA/V at low frequency, zero and pole
KNOWN = {"tt": (50.0, 100e3, 10e6), "ss_cold": (80.0, 1e6, 10e6), "ff_hot": (30.0, 20e3, 10e6)}


def sensitivity(frequency, low, zero, pole):
    return low * numpy.sqrt(1 + (frequency / zero) ** 2) / numpy.sqrt(1 + (frequency / pole) ** 2)


def measured():
    curves = supply.read(runs.corner_folders(CURVES))
    return {corner: supply.measure(curve["frequency"], curve["supply_na"]) for corner, curve in curves.items()}


@pytest.mark.parametrize("corner", list(KNOWN))
def test_known_sensitivity(corner):
    low, zero, pole = KNOWN[corner]
    print(f"{corner}: {low:g} nA/V, zero {zero:g} Hz")
    figures = measured()[corner]
    for name, at in (("dc", 1e3), ("1mhz", 1e6)):
        expected = sensitivity(at, low, zero, pole)
        assert figures[f"{name}_na"] == pytest.approx(expected, rel=1e-3)
        assert figures[f"{name}_db"] == pytest.approx(20 * numpy.log10(expected / 1e3), abs=0.01)


def test_between_grid_points():
    print("a curve read between its points")
    frequency = numpy.logspace(2, 7, 6)
    figures = supply.measure(frequency, 10 * frequency / frequency[0])
    assert figures["dc_na"] == pytest.approx(100)
    assert figures["1mhz_na"] == pytest.approx(1e5)


@pytest.mark.parametrize("order", list(itertools.permutations(KNOWN)))
def test_largest_in_any_order(order):
    print(f"corners in the order {order}")
    figures = measured()
    assert supply.worst({corner: figures[corner] for corner in order}) == {"dc": "ss_cold", "1mhz": "ff_hot"}


def test_bad_curves_fail():
    print("a zero, a short curve and falling frequencies")
    frequency = numpy.logspace(3, 8, 11)
    with pytest.raises(ValueError, match="positive"):
        supply.measure(frequency, numpy.where(frequency > 1e5, 0.0, 1.0))
    with pytest.raises(ValueError, match="reach"):
        supply.measure(frequency[:4], numpy.ones(4))
    with pytest.raises(ValueError, match="rise"):
        supply.measure(frequency[::-1], numpy.ones(11))


def test_missing_curve_fails(tmp_path):
    print("corner folders without supply.txt")
    for corner in runs.CORNERS:
        (tmp_path / corner).mkdir()
    with pytest.raises(ValueError, match="no such file"):
        supply.read(runs.corner_folders(tmp_path))


def test_table_names_its_run(tmp_path):
    print("supply.py on the generated corners")
    rst = tmp_path / "supply.rst"
    assert supply.main([str(CURVES), "--rst", str(rst), "--command", "signoff sim supply", "--commit", "abc1234"]) == 0
    text = rst.read_text()
    assert "``signoff sim supply`` of commit abc1234, extracted core" in text
    assert "The largest is 80 nA/V at 1 kHz (ss_cold) and 1490 nA/V at 1 MHz (ff_hot)." in text
