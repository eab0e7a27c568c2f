"""Tests of the datasheet's step measurement."""

import sys
from pathlib import Path

import numpy
import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "datasheet"))
import runs
import transient

CASES = ROOT / "tests" / "cases"
WAVEFORMS = CASES / "datasheet_transient"


def measured(corner):
    values = runs.read_wrdata(WAVEFORMS / corner / "transient.txt", transient.COLUMNS)
    return transient.measure(values["time"], values["iout_ua"])


def underdamped(zeta, f0):
    omega = 2 * numpy.pi * f0
    damped = omega * numpy.sqrt(1 - zeta ** 2)
    return lambda t: 1 - numpy.exp(-zeta * omega * t) * (numpy.cos(damped * t)
                                                          + zeta / numpy.sqrt(1 - zeta ** 2) * numpy.sin(damped * t))


@pytest.mark.parametrize("corner, before, step, zeta, f0", [
    ("tt", 1.0, 20.0, 0.5, 2e6),
    ("ff_hot", 0.3, -20.0, 0.7, 2.2e6),
])
def test_known_second_order_step(corner, before, step, zeta, f0):
    overshoot = 100 * numpy.exp(-numpy.pi * zeta / numpy.sqrt(1 - zeta ** 2))
    share = underdamped(zeta, f0)
    rise = (optimize.brentq(lambda t: share(t) - 0.9, 1e-12, 0.5 / f0)
            - optimize.brentq(lambda t: share(t) - 0.1, 1e-12, 0.5 / f0))
    print(f"{corner}: {step:g} uA step, zeta {zeta}, overshoot {overshoot:.3f}%, rise {1e9 * rise:.1f} ns")
    figures = measured(corner)
    assert figures["before_ua"] == pytest.approx(before, abs=1e-3)
    assert figures["step_ua"] == pytest.approx(step, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.05)
    assert figures["rise_ns"] == pytest.approx(1e9 * rise, abs=2)


def test_known_first_order_step():
    tau = 100e-9
    print(f"ss_cold: first order, tau {1e9 * tau:g} ns")
    figures = measured("ss_cold")
    assert figures["step_ua"] == pytest.approx(20.0, abs=1e-3)
    assert figures["overshoot_pct"] == 0
    assert figures["rise_ns"] == pytest.approx(1e9 * tau * numpy.log(9), abs=1)
    assert figures["settling_ns"] == pytest.approx(1e9 * tau * numpy.log(100), abs=1)


def test_settling_is_the_last_exit_from_the_band():
    print("a step that rings out of the 1% band once more at 2 us")
    time = numpy.linspace(25e-6, 40e-6, 15001)
    after = numpy.clip(time - 30e-6, 0, None)
    current = 20 * (1 - numpy.exp(-after / 100e-9))
    current += 0.5 * numpy.exp(-((time - 32e-6) / 50e-9) ** 2)
    figures = transient.measure(time, current)
    assert figures["settling_ns"] == pytest.approx(2000 + 50 * numpy.sqrt(numpy.log(2.5)), abs=2)
    assert figures["rise_ns"] == pytest.approx(100 * numpy.log(9), abs=1)


def test_flat_output_fails():
    print("an output that does not step")
    time = numpy.linspace(25e-6, 40e-6, 101)
    with pytest.raises(ValueError, match="step"):
        transient.measure(time, numpy.ones(101))


def test_short_waveform_fails():
    print("a waveform that ends before the settled window")
    time = numpy.linspace(25e-6, 35e-6, 101)
    with pytest.raises(ValueError):
        transient.measure(time, numpy.where(time > 30e-6, 20.0, 0.0))


def test_page_names_its_run(tmp_path):
    print("transient.py on the generated corners")
    png, rst = tmp_path / "step.png", tmp_path / "step.rst"
    assert transient.main([str(WAVEFORMS), "--png", str(png), "--rst", str(rst), "--command", "signoff sim step",
                           "--commit", "abc1234"]) == 0
    text = rst.read_text()
    assert "``signoff sim step`` of commit abc1234, extracted core" in text
    assert "   * - ff_hot\n     - 0.300\n     - -20.000\n     - 4.59" in text
    data = png.read_bytes()
    assert len(data) < 100_000
    assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (640, 420)


def test_missing_run_fails(tmp_path):
    print("a corner folder without its waveform")
    for corner in runs.CORNERS:
        (tmp_path / corner).mkdir()
    with pytest.raises(ValueError, match="no such file"):
        transient.read(runs.corner_folders(tmp_path))
