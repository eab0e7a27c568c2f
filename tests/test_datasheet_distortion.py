"""Tests of the datasheet's THD measurement."""

import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "datasheet"))
import distortion

CASES = ROOT / "tests" / "cases"
WAVEFORMS = CASES / "datasheet_distortion"
GARBLED = CASES / "datasheet_garbled"

# Generated cases: output peak and the harmonics that THD counts (the 10th is left out)
KNOWN = {5: (5.0, [5.0e-4, 1.0e-3]), 10: (9.95, [0.02, 0.04, 0.005]), 40: (39.0, [0.4, 1.1, 0.3])}


def test_amplitudes_in_numeric_order():
    print("files for 5, 10 and 40 uA")
    assert list(distortion.read(WAVEFORMS)) == [5.0, 10.0, 40.0]


@pytest.mark.parametrize("amplitude", list(KNOWN))
def test_known_harmonics(amplitude):
    peak, harmonics = KNOWN[amplitude]
    expected = 20 * numpy.log10(numpy.sqrt(numpy.sum(numpy.square(harmonics))) / peak)
    print(f"{amplitude} uA: THD {expected:.2f} dB")
    figures = distortion.measure(distortion.read(WAVEFORMS))[amplitude]
    assert figures["thd_db"] == pytest.approx(expected, abs=0.05)
    assert figures["output_ua"] == pytest.approx(peak, rel=1e-4)
    assert figures["periods"] == 4


def test_uneven_record_uses_whole_periods():
    print("2.7 periods of an even record with a 2nd harmonic at -40 dB")
    time = numpy.linspace(0, 2.7e-5, 2701)
    current = 3.0 + 10 * numpy.sin(2 * numpy.pi * 1e5 * time) + 0.1 * numpy.sin(4 * numpy.pi * 1e5 * time + 1)
    found = distortion.spectrum(time, current)
    assert found["periods"] == 2
    assert found["thd_db"] == pytest.approx(-40, abs=0.01)
    assert found["peak"] == pytest.approx(10, rel=1e-5)


def test_whole_periods_end_at_the_last_point():
    print("a start-up kick in the first half period of 4.5")
    time = numpy.linspace(0, 4.5e-5, 4501)
    current = 10 * numpy.sin(2 * numpy.pi * 1e5 * time) + 0.1 * numpy.sin(6 * numpy.pi * 1e5 * time)
    current += numpy.where(time < 4e-6, 5.0, 0.0)
    found = distortion.spectrum(time, current)
    assert found["periods"] == 4
    assert found["thd_db"] == pytest.approx(-40, abs=0.01)


def test_short_record_fails():
    print("half a period")
    time = numpy.linspace(0, 5e-6, 101)
    with pytest.raises(ValueError, match="period"):
        distortion.spectrum(time, numpy.sin(2 * numpy.pi * 1e5 * time))


@pytest.mark.parametrize("folder", ["distortion_word", "distortion_name", "no_such_folder"])
def test_bad_runs_fail(folder):
    print(f"runs in {folder}")
    with pytest.raises(ValueError):
        distortion.read(GARBLED / folder)


def test_page_names_its_run(tmp_path):
    print("distortion.py on the generated amplitudes")
    png, rst = tmp_path / "thd.png", tmp_path / "thd.rst"
    assert distortion.main([str(WAVEFORMS), "--png", str(png), "--rst", str(rst), "--command", "signoff sim thd",
                            "--commit", "abc1234"]) == 0
    text = rst.read_text()
    assert "``signoff sim thd`` of commit abc1234, extracted core" in text
    assert "   * - 10\n     - 9.950\n     - -46.9" in text
    data = png.read_bytes()
    assert len(data) < 100_000
    assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (640, 420)
