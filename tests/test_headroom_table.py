"""Tests of the headroom table."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "block" / "headroom_table.py"
spec = importlib.util.spec_from_file_location("headroom_table", SCRIPT)
headroom_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom_table)

CASES = ROOT / "tests" / "cases" / "headroom"


def log(case, corner):
    return CASES / case / corner / "spec" / "headroom" / corner / "run.log"


def run(case, corners, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(output), "--corners", corners,
                           "--command", "make headroom", "--commit", "abc1234"], capture_output=True, text=True)


def test_least_margin_names_its_device_and_state():
    print("known least margins at tt and ss_cold")
    header, body = headroom_table.table([("tt", headroom_table.read_log(log("runs", "tt"))),
                                         ("ss_cold", headroom_table.read_log(log("runs", "ss_cold")))])
    assert header == ["corner", "least (mV)", "device", "state", "bias (mV)", "CDTA1 (mV)", "CDTA2 (mV)",
                      "followers (mV)"]
    assert body[0] == ["tt", "112", "xcdta2.xdifferencer.xmp5", "+20 uA", "300", "320", "112", "140"]
    assert body[1] == ["ss_cold", "-40", "xcdta1.xmirrors.xmpxbc", "rest", "101", "-40", "290", "310"]


def test_corner_order_follows_the_list_in_both_orders(tmp_path):
    print("corners in both orders")
    for corners in ("tt,ss_cold", "ss_cold,tt"):
        output = tmp_path / "headroom.rst"
        result = run("runs", corners, output)
        assert result.returncode == 0, result.stderr
        text = output.read_text()
        rows = [line.split("- ")[1] for line in text.splitlines() if line.startswith("   * - ")][1:]
        assert rows == corners.split(",")
        assert "least -40 mV at ss_cold (xcdta1.xmirrors.xmpxbc, rest)" in result.stdout
        assert "at commit abc1234, on the schematic" in text


def test_state_minus_full_scale_is_read():
    print("the -20 uA state")
    margins = headroom_table.read_log(log("runs", "tt"))
    assert (140.0, "xfollowera.xmn1", "-20 uA") in margins


@pytest.mark.parametrize("case", ["garbled", "short_state", "wrong_least"])
def test_bad_logs_fail(case, tmp_path):
    print(f"case {case} must fail")
    with pytest.raises(ValueError):
        headroom_table.read_log(log(case, "tt"))
    result = run(case, "tt", tmp_path / "headroom.rst")
    assert result.returncode == 1
    assert not (tmp_path / "headroom.rst").exists()


def test_missing_corner_fails(tmp_path):
    print("a corner with no run must fail")
    result = run("runs", "tt,ff_hot", tmp_path / "headroom.rst")
    assert result.returncode == 1
    assert "ff_hot" in result.stderr
