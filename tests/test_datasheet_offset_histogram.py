"""Tests of the datasheet's offset histogram."""

import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "datasheet"))
import offset_histogram

CASES = ROOT / "tests" / "cases"
SAMPLES = CASES / "datasheet_offset"
OFFSETS = [0.12, -0.31, 0.27, 0.05, -0.4]


def test_summary_of_the_long_run():
    print("datasheet_offset_200.rst")
    summary = offset_histogram.read_summary(CASES / "datasheet_offset_200.rst")
    assert summary == {"corner": "tt", "count": 200, "sigma": 0.294, "mean": 0.020, "commit": "abc1234",
                       "command": "signoff sim signoff/bohlin.toml offset --corner tt --samples 200"}


def test_project_summary_reads():
    print("doc/offset_200.rst")
    summary = offset_histogram.read_summary(ROOT / "doc" / "offset_200.rst")
    assert summary["corner"] == "tt" and summary["count"] == 200 and 0 < summary["sigma"] < 1


@pytest.mark.parametrize("name", ["datasheet_offset_200_garbled.rst", "datasheet_offset_200_unnamed.rst",
                                  "no_such_summary.rst"])
def test_bad_summaries_fail(name):
    print(f"summary {name}")
    with pytest.raises(ValueError):
        offset_histogram.read_summary(CASES / name)


def test_histogram_page(tmp_path):
    print("offset_histogram.py on five generated samples")
    png, rst = tmp_path / "offset.png", tmp_path / "offset.rst"
    assert offset_histogram.main([str(SAMPLES), str(CASES / "datasheet_offset_200.rst"), "--png", str(png),
                                  "--rst", str(rst), "--command", "signoff run case", "--commit", "def5678"]) == 0
    text = rst.read_text()
    sigma = numpy.std(OFFSETS, ddof=1)
    assert f"   * - 5 locked seeds\n     - {sigma:.3f}\n     - {numpy.mean(OFFSETS):.3f}" in text
    assert "``signoff run case`` of commit def5678, extracted core" in text
    assert "``signoff sim signoff/bohlin.toml offset --corner tt --samples 200`` of commit abc1234" in text
    data = png.read_bytes()
    assert len(data) < 100_000
    assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (640, 420)


def test_long_run_at_another_corner_fails(tmp_path):
    print("a long run at ss_cold")
    with pytest.raises(ValueError, match="not tt"):
        offset_histogram.main([str(SAMPLES), str(CASES / "datasheet_offset_200_cold.rst"), "--png",
                               str(tmp_path / "a.png"), "--rst", str(tmp_path / "a.rst"), "--command", "c",
                               "--commit", "abc1234"])


def test_missing_samples_fail(tmp_path):
    print("an empty sample folder")
    with pytest.raises(ValueError):
        offset_histogram.main([str(tmp_path), str(CASES / "datasheet_offset_200.rst"), "--png",
                               str(tmp_path / "a.png"), "--rst", str(tmp_path / "a.rst"), "--command", "c",
                               "--commit", "abc1234"])
