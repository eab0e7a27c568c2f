"""Tests of the block testbench runner's corner substitution."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run", ROOT / "bench" / "block" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("corner, present, absent, lines", [
    ("ss_cold", ["parameters_fet_ss.spice", "parameters_res_high.spice", "res_high__cap_high.spice"],
     "res_nom", [".temp -40\n", ".param vsupply=3.0\n"]),
    ("ff_hot", ["parameters_fet_ff.spice", "parameters_cap_low.spice", "res_low__cap_low.spice"],
     "fet_ss", [".temp 125\n", ".param vsupply=3.6\n"]),
])
def test_corner_sets_models_temperature_and_supply(corner, present, absent, lines):
    print(f"block bench at {corner}")
    text = run.prepare(CASES / "block_bench.sp", corner, 0)
    assert all(name in text for name in present) and absent not in text
    assert all(line in text for line in lines)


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
