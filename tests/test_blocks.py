"""Tests of the block testbench runner's corner substitution."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run", ROOT / "bench" / "block" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CASES = ROOT / "tests" / "cases"


def test_slow_cold_corner():
    print("block bench at ss_cold")
    text = run.prepare(CASES / "block_bench.sp", "ss_cold", 0)
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text and "res_nom" not in text
    assert ".temp -40\n" in text and ".param vsupply=3.0\n" in text


def test_fast_hot_corner():
    print("block bench at ff_hot")
    text = run.prepare(CASES / "block_bench.sp", "ff_hot", 0)
    assert "parameters_fet_ff.spice" in text and "parameters_cap_low.spice" in text
    assert "res_low__cap_low.spice" in text and "fet_ss" not in text
    assert ".temp 125\n" in text and ".param vsupply=3.6\n" in text


def test_mismatch_sample_takes_its_seed():
    print("mismatch sample 7 at tt")
    text = run.prepare(CASES / "block_bench.sp", "tt", 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7\n" in text
    assert "parameters_res_nom.spice" in text
    assert f".include {(CASES / 'cell.spice').resolve()}" in text


def test_deck_without_model_section_fails():
    print("a block bench with no .lib line")
    with pytest.raises(SystemExit):
        run.prepare(CASES / "block_bench_no_lib.sp", "tt", 0)


def test_unknown_corner_fails():
    print("a corner that is not locked")
    with pytest.raises(KeyError):
        run.prepare(CASES / "block_bench.sp", "nokit", 0)
