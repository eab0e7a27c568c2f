"""Tests of the datasheet's run reader."""

import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "datasheet"))
import runs

CASES = ROOT / "tests" / "cases"
GARBLED = CASES / "datasheet_garbled"
COLUMNS = ["frequency", "gain_db", "phase_deg"]


def test_columns_by_name():
    print("generated AC curve at tt")
    curve = runs.read_wrdata(CASES / "datasheet_response" / "tt" / "response.txt", COLUMNS)
    assert list(curve) == COLUMNS
    assert curve["frequency"].size == 201
    assert curve["frequency"][0] == pytest.approx(1e3) and curve["frequency"][-1] == pytest.approx(1e8)


@pytest.mark.parametrize("name", ["word.txt", "header.txt", "short.txt", "empty.txt", "nan.txt", "no_such_file.txt"])
def test_bad_files_fail(name):
    print(f"garbled or missing {name}")
    with pytest.raises(ValueError):
        runs.read_wrdata(GARBLED / name, COLUMNS)


def test_missing_corner_fails(tmp_path):
    print("runs at tt and ss_cold only")
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
    with pytest.raises(ValueError, match="ff_hot"):
        runs.corner_folders(tmp_path)


def test_source_of_a_run(tmp_path):
    print("extracted and schematic cells")
    assert runs.source(CASES / "datasheet_response" / "tt") == "extracted core"
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n* quad\n* mirrors\n")
    assert runs.source(tmp_path) == "schematic"
    with pytest.raises(ValueError, match="mix"):
        runs.one_source([tmp_path, CASES / "datasheet_response" / "tt"])
    with pytest.raises(ValueError):
        runs.source(tmp_path / "nowhere")


def test_crossings_and_their_direction():
    print("a triangle through 0.5 twice")
    x = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = numpy.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert runs.crossing(x, y, 0.5) == [(0.5, 1), (3.5, -1)]
    assert runs.crossing(x, -y, -1.5) == [(1.5, -1), (2.5, 1)]
    assert runs.crossing(x, y, 3.0) == []
