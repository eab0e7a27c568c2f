"""Tests of the datasheet's output range and compliance."""

import itertools
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "datasheet"))
import output_range
import runs

CASES = ROOT / "tests" / "cases"
RANGES = CASES / "datasheet_output_range"
SPANS = CASES / "datasheet_compliance"

# Generated cases: plateau edges and curvature of each side, and the load
KNOWN = {"tt": {"plus": (-0.6, 0.5, 3.0), "minus": (-0.4, 0.7, 2.0)},
         "ss_cold": {"plus": (-0.3, 0.45, 4.0), "minus": (-0.5, 0.35, 4.0)},
         "ff_hot": {"plus": (-0.8, None, 1.0), "minus": (-0.7, 0.9, 1.0)}}
LOAD_KOHM = {"tt": 29.0, "ss_cold": 31.5, "ff_hot": 26.0}


def span(corner, side):
    curve = runs.read_wrdata(SPANS / corner / f"compliance_{side}.txt", output_range.COMPLIANCE_COLUMNS)
    return output_range.compliance(curve["vout_v"], curve["iout_ua"])


@pytest.mark.parametrize("corner", list(LOAD_KOHM))
def test_standard_load(corner):
    print(f"{corner}: {LOAD_KOHM[corner]} kOhm")
    curve = runs.read_wrdata(RANGES / corner / "output_range.txt", output_range.RANGE_COLUMNS)
    figures = output_range.loaded(curve["i-sweep"], curve["iout_ua"], curve["vout_v"])
    assert figures["load_kohm"] == pytest.approx(LOAD_KOHM[corner], rel=1e-6)
    assert figures["plus_v"] == pytest.approx((20 * 0.998 + 0.05) * LOAD_KOHM[corner] / 1e3, rel=1e-6)
    assert figures["minus_v"] == pytest.approx((-20 * 0.998 + 0.05) * LOAD_KOHM[corner] / 1e3, rel=1e-6)


def test_short_sweep_fails():
    print("a sweep to 15 uA differential")
    sweep = numpy.linspace(-7.5e-6, 7.5e-6, 16)
    with pytest.raises(ValueError, match="20 uA"):
        output_range.loaded(sweep, 2e6 * sweep, 2e6 * sweep * 0.03)


@pytest.mark.parametrize("corner, side", [(corner, side) for corner in KNOWN for side in ("plus", "minus")])
def test_known_compliance(corner, side):
    low, high, curvature = KNOWN[corner][side]
    reach = numpy.sqrt(0.01 / curvature)
    print(f"{corner} {side}: flat from {low} to {high} V, 1% at {reach:.4f} V past each edge")
    found = span(corner, side)
    assert found["at_zero_ua"] == pytest.approx(20 if side == "plus" else -20)
    assert found["low_v"] == pytest.approx(low - reach, abs=2e-3) and found["low_reached"]
    if high is None:
        assert found["high_v"] == pytest.approx(1.8) and not found["high_reached"]
    else:
        assert found["high_v"] == pytest.approx(high + reach, abs=2e-3) and found["high_reached"]


def test_nearest_exit_counts():
    print("a current 5% out of the band from 0.31 to 0.6 V and back in above")
    forced = numpy.linspace(-1, 1, 201)
    current = numpy.where((forced > 0.305) & (forced < 0.605), 21.0, 20.0)
    found = output_range.compliance(forced, current)
    assert found["high_v"] == pytest.approx(0.30 + 0.01 * 0.01 / 0.05, abs=1e-9)


@pytest.mark.parametrize("corner, low, high", [
    ("tt", -0.4 - numpy.sqrt(0.005), 0.5 + numpy.sqrt(0.01 / 3)),
    ("ss_cold", -0.35, 0.40),
])
def test_narrowest_in_either_order(corner, low, high):
    print(f"{corner}: both sides, in both orders")
    sides = [span(corner, "plus"), span(corner, "minus")]
    for order in itertools.permutations(sides):
        held = output_range.narrowest(list(order))
        assert held["low_v"] == pytest.approx(low, abs=2e-3)
        assert held["high_v"] == pytest.approx(high, abs=2e-3)


def test_sweep_that_misses_zero_fails():
    print("a sweep from 0.1 to 1 V")
    forced = numpy.linspace(0.1, 1, 10)
    with pytest.raises(ValueError, match="0 V"):
        output_range.compliance(forced, numpy.ones(10))


def test_tables_name_their_runs(tmp_path):
    print("output_range.py on the generated corners")
    rst = tmp_path / "range.rst"
    assert output_range.main([str(RANGES), str(SPANS), "--rst", str(rst), "--range-command", "signoff sim range",
                              "--compliance-command", "signoff sim compliance", "--commit", "abc1234"]) == 0
    text = rst.read_text()
    assert "``signoff sim range`` of commit abc1234, extracted core" in text
    assert "``signoff sim compliance`` of commit abc1234, extracted core" in text
    assert "   * - ff_hot\n     - -0.90 to above 1.80\n     - -0.80 to 1.00\n     - -0.80 to 1.00" in text
    assert "both signs hold from -0.35 to 0.40 V." in text


def test_missing_side_fails(tmp_path):
    print("compliance runs without their minus side")
    for corner in runs.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "compliance_plus.txt").write_bytes((SPANS / corner / "compliance_plus.txt").read_bytes())
        (tmp_path / corner / "cells.spice").write_bytes((SPANS / corner / "cells.spice").read_bytes())
    with pytest.raises(ValueError, match="no such file"):
        output_range.main([str(RANGES), str(tmp_path), "--rst", str(tmp_path / "range.rst"), "--range-command", "a",
                           "--compliance-command", "b", "--commit", "abc1234"])
