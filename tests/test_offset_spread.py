"""Tests of the offset spread script."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("offset_spread", ROOT / "bench" / "offset_spread.py")
offset_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_spread)

CASES = ROOT / "tests" / "cases"


def test_known_spread_at_one_corner():
    print("three samples at tt beside one at ff_hot")
    figures = offset_spread.spread(offset_spread.read_samples(CASES / "offset_runs", "tt"))
    assert figures["count"] == 3
    assert math.isclose(figures["sigma"], math.sqrt(0.07), rel_tol=1e-9)
    assert math.isclose(figures["mean"], 0.0, abs_tol=1e-12)
    assert (figures["worst_sample"], figures["worst"]) == (2, -0.3)


@pytest.mark.parametrize("samples, worst", [
    ({1: (0.5, 1.0), 2: (-0.3, 1.0)}, (1, 0.5)),
    ({1: (-0.5, 1.0), 2: (0.3, 1.0)}, (1, -0.5)),
    ({1: (0.3, 1.0), 2: (-0.5, 1.0)}, (2, -0.5)),
    ({1: (-0.3, 1.0), 2: (0.5, 1.0)}, (2, 0.5)),
])
def test_worst_is_largest_magnitude_in_either_order(samples, worst):
    print(f"worst of {samples}")
    figures = offset_spread.spread(samples)
    assert (figures["worst_sample"], figures["worst"]) == worst


def test_table_names_its_run():
    print("rendered table")
    text = offset_spread.render({"count": 3, "sigma": 0.2646, "mean": 0.0, "worst_sample": 2, "worst": -0.3},
                                "tt", "signoff sim", "abc1234")
    assert "of commit abc1234" in text and "0.265" in text and "-0.300 (sample 2)" in text


@pytest.mark.parametrize("folder", ["offset_garbled", "offset_missing", "no_such_folder"])
def test_bad_runs_fail(folder):
    print(f"runs in {folder}")
    with pytest.raises(ValueError):
        offset_spread.read_samples(CASES / folder, "tt")
