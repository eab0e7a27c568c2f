"""Tests of the ready-high error script."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "ready_valid.py"
spec = importlib.util.spec_from_file_location("ready_valid", SCRIPT)
ready_valid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ready_valid)

CASES = ROOT / "tests" / "cases" / "ready_valid"
VDD = 3.3


def trace(end, ready_high, output):
    """Time, output, ready and vdd sampled every 1 ns, from two functions of time."""
    time = np.arange(0, end, 1e-9)
    ready = np.where([ready_high(t) for t in time], VDD, 0.0)
    return time, np.array([output(t) for t in time]), ready, np.full(time.shape, VDD)


def write(path, columns):
    np.savetxt(path, np.column_stack(columns), header="time io ready vdd", comments="")


def test_release_inside_its_window_is_not_counted():
    print("ready rises at 5 us, the output steps 60 ns later")
    columns = trace(10e-6, lambda t: t > 5e-6, lambda t: 10.0 if t > 5.06e-6 else 0.0)
    error, _, ends_high = ready_valid.valid_error(*columns, [], 2e-6)
    assert ends_high and error == pytest.approx(0.0, abs=1e-9)


def test_late_release_is_counted():
    print("ready rises at 5 us, the output steps 150 ns later")
    columns = trace(10e-6, lambda t: t > 5e-6, lambda t: 10.0 if t > 5.15e-6 else 0.0)
    error, at, _ = ready_valid.valid_error(*columns, [], 2e-6)
    assert error == pytest.approx(10.0) and 5.1e-6 <= at <= 5.15e-6


def test_drift_before_ready_falls_is_read_against_the_value_before_the_event():
    print("output 10 uA, 1.5 uA off from the event at 10 us until ready falls at 10.05 us")
    def output(t):
        if 10e-6 <= t < 10.05e-6:
            return 11.5
        return 0.0 if 10.05e-6 <= t < 20.06e-6 else 10.0
    columns = trace(30e-6, lambda t: t < 10.05e-6 or t > 20e-6, output)
    error, at, _ = ready_valid.valid_error(*columns, [10e-6], 2e-6)
    assert error == pytest.approx(1.5) and 10e-6 <= at < 10.05e-6


def test_reference_after_the_event_is_the_settled_value():
    print("output settles at 9 uA after the event, read against 9 and not the 10 before it")
    def output(t):
        if t < 10e-6:
            return 10.0
        return 0.0 if t < 20.05e-6 else 9.0
    columns = trace(30e-6, lambda t: t < 10e-6 or t > 20e-6, output)
    error, _, _ = ready_valid.valid_error(*columns, [10e-6], 2e-6)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_samples_before_start_are_skipped():
    print("the input's own step at t = 0 with ready high")
    columns = trace(10e-6, lambda t: True, lambda t: 10.0 if t > 0.5e-6 else 0.0)
    assert ready_valid.valid_error(*columns, [], 2e-6)[0] == pytest.approx(10.0)
    assert ready_valid.valid_error(*columns, [], 2e-6, start=1e-6)[0] == pytest.approx(0.0, abs=1e-9)


def test_ready_below_the_logic_floor_reads_low():
    print("ready at 0.5 V on a 0.8 V supply, output off by 5 uA")
    time = np.arange(0, 4e-6, 1e-9)
    columns = (time, np.full(time.shape, 5.0), np.full(time.shape, 0.5), np.full(time.shape, 0.8))
    error, _, ends_high = ready_valid.valid_error(*columns, [], 1e-6)
    assert error == 0.0 and not ends_high


def run(directory, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), "--directory", str(directory), *arguments],
                          capture_output=True, text=True)


def test_each_input_prints_its_figure(tmp_path):
    print("two inputs, one of them ending with ready low")
    write(tmp_path / "ready_0.txt", trace(10e-6, lambda t: t > 5e-6, lambda t: 0.0))
    write(tmp_path / "ready_10u.txt", trace(10e-6, lambda t: 5e-6 < t < 8e-6, lambda t: 0.0))
    result = run(tmp_path)
    assert result.returncode == 0
    figures = [line for line in result.stdout.splitlines() if line.startswith("valid_ua = ")]
    assert figures == ["valid_ua = 0.0000", "valid_ua = 1000.0000"]


@pytest.mark.parametrize("case", ["garbled.txt", "three_columns.txt"])
def test_unreadable_waveform_fails(tmp_path, case):
    print(f"unreadable waveform {case}")
    (tmp_path / "ready_0.txt").write_text((CASES / case).read_text())
    result = run(tmp_path)
    assert result.returncode != 0 and "valid_ua" not in result.stdout


def test_missing_waveforms_fail(tmp_path):
    print("no waveform at all")
    result = run(tmp_path)
    assert result.returncode != 0
