# Model bench fits

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from characterise import BenchError  # noqa: E402


def second_order(frequency, f0, q):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def poles(frequency, fg, count):
    return (1 + 1j * frequency / fg) ** -count


FREQUENCY = np.logspace(3, 8, 401)


# f3db of known responses
def test_f3db_of_butterworth_is_f0():
    print("model fit: f3db of a Butterworth response")
    assert characterise.f3db(FREQUENCY, second_order(FREQUENCY, 2e6, 1 / np.sqrt(2))) == pytest.approx(2e6, rel=2e-3)


def test_f3db_of_low_q_response():
    # Q = 0.5 is two real poles at f0, whose -3 dB point is 0.6436 f0
    found = characterise.f3db(FREQUENCY, second_order(FREQUENCY, 2e6, 0.5))
    assert found == pytest.approx(0.6436 * 2e6, rel=2e-3)


def test_f3db_takes_the_last_fall_past_a_peak():
    response = second_order(FREQUENCY, 2e6, 2.0)
    assert characterise.f3db(FREQUENCY, response) > 2e6


def test_f3db_of_flat_response_fails():
    with pytest.raises(BenchError):
        characterise.f3db(FREQUENCY, np.ones_like(FREQUENCY, dtype=complex))


# pole fit on known lags
def test_pole_fit_recovers_two_poles():
    print("model fit: two equal poles at 12 MHz, xp and an inverted xn")
    to_xp = 1e-4 * poles(FREQUENCY, 12e6, 2)
    to_xn = -1e-4 * poles(FREQUENCY, 12e6, 2)
    fg, rms = characterise.fit_pole(FREQUENCY, [to_xp, to_xn], 1e6, 3e6, poles=2)
    assert fg == pytest.approx(12e6, rel=1e-3)
    assert rms < 0.01


def test_pole_fit_one_pole():
    fg, _ = characterise.fit_pole(FREQUENCY, [poles(FREQUENCY, 40e6, 1)], 1e6, 3e6, poles=1)
    assert fg == pytest.approx(40e6, rel=1e-3)


def test_pole_fit_splits_unequal_lags():
    # two outputs at 8 and 16 MHz land between them, and the residual shows the spread
    fg, rms = characterise.fit_pole(FREQUENCY, [poles(FREQUENCY, 8e6, 2), poles(FREQUENCY, 16e6, 2)], 1e6, 3e6, poles=2)
    assert 8e6 < fg < 16e6
    assert rms > 1


def test_pole_fit_needs_points_in_band():
    with pytest.raises(BenchError):
        characterise.fit_pole(FREQUENCY[:10], [poles(FREQUENCY[:10], 12e6, 2)], 1e6, 3e6, poles=2)


def test_magnitude_error_sign():
    # a response that falls more slowly than the model reads as a negative error
    response = poles(FREQUENCY, 12e6, 2)
    assert characterise.magnitude_error(FREQUENCY, response, 12e6, 2e6) == pytest.approx(0, abs=0.05)
    assert characterise.magnitude_error(FREQUENCY, response, 6e6, 2e6) < -5
    assert characterise.magnitude_error(FREQUENCY, response, 24e6, 2e6) > 1


# cubic fit on a known polynomial
def test_cubic_fit():
    print("model fit: cubic of a known transfer")
    sweep = np.arange(0.85, 1.35 + 1e-9, 0.005)
    offset = sweep - 1.1
    current = 2e-7 + 1.04e-4 * offset + 3e-6 * offset ** 2 - 7.2e-5 * offset ** 3
    linear, cubic = characterise.fit_cubic(sweep, current)
    assert linear == pytest.approx(1.04e-4, rel=1e-6)
    assert cubic == pytest.approx(-7.2e-5, rel=1e-6)
    linear, cubic = characterise.fit_cubic(sweep, -current)
    assert linear < 0 and cubic > 0


def test_cubic_fit_needs_points():
    with pytest.raises(BenchError):
        characterise.fit_cubic(np.linspace(0.9, 1.3, 5), np.zeros(5))


# THD of known harmonics
def test_thd_of_known_harmonics():
    print("model fit: THD of a sine with 1% third and 0.5% second harmonic")
    time = np.linspace(0, 60e-6, 6001)
    phase = 2 * np.pi * 100e3 * (time - 20e-6)
    current = 20e-6 + 20e-6 * np.sin(phase) + 0.2e-6 * np.sin(3 * phase + 0.3) + 0.1e-6 * np.cos(2 * phase)
    expected = 20 * np.log10(np.sqrt(0.01 ** 2 + 0.005 ** 2))
    assert characterise.thd_db(time, current) == pytest.approx(expected, abs=0.05)


def test_thd_needs_the_whole_window():
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(BenchError):
        characterise.thd_db(time, np.sin(2 * np.pi * 100e3 * time))


def test_thd_of_dead_output_fails():
    time = np.linspace(0, 60e-6, 6001)
    with pytest.raises(BenchError):
        characterise.thd_db(time, np.zeros_like(time))


# wrdata tables
def test_read_table_pairs_complex_columns():
    print("model fit: reading wrdata tables")
    table = characterise.read_table(CASES / "model_wrdata_ac.txt")
    assert table["frequency"][1] == pytest.approx(2000)
    assert table["i(vz1)"][1] == pytest.approx(0.99 - 0.02j)
    assert table["v(p1)"][0] == pytest.approx(1586 + 0.1j)


def test_read_table_real_columns():
    table = characterise.read_table(CASES / "model_wrdata_dc.txt")
    assert table["i(vxp1)"][2] == pytest.approx(-1e-5)
    assert np.isrealobj(table["i(vxn1)"])


@pytest.mark.parametrize("name", ["model_wrdata_garbled.txt", "model_wrdata_short_row.txt", "model_wrdata_missing.txt"])
def test_read_table_rejects_bad_input(name):
    with pytest.raises(BenchError):
        characterise.read_table(CASES / name)


# the filter netlist with its CDTAs swapped for the model
def test_filter_lines_swaps_both_cdtas():
    print("model fit: model filter from spice/bohlin.spice")
    ports, lines = characterise.filter_lines(ROOT / "spice" / "bohlin.spice")
    assert ports == ["inp", "inn", "iout", "vret", "vrefin", "ibias", "en", "ready", "vdd", "vss"]
    models = [line.split() for line in lines if line.startswith("n")]
    assert [words[-1] for words in models] == ["cdta1", "cdta2"]
    assert models[0][1:8] == ["inp", "inn", "z1", "xp1", "z1", "vrq", "vss"]
    assert models[1][1:8] == ["xp1", "open2", "z2", "iout", "z1", "vrq", "vss"]
    assert sum("sky130_fd_pr__cap_mim_m3_1" in line for line in lines) == 9


def test_filter_lines_rejects_unknown_block():
    with pytest.raises(BenchError):
        characterise.filter_lines(CASES / "model_filter_unknown_block.spice")


def test_filter_lines_needs_both_cdtas():
    with pytest.raises(BenchError):
        characterise.filter_lines(CASES / "model_filter_one_cdta.spice")
