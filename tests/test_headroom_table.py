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
HEADER = ["corner", "least (mV)", "device", "state", "bias (mV)", "CDTA1 (mV)", "CDTA2 (mV)", "followers (mV)",
          "enable (mV)"]


def log(case, corner):
    return CASES / case / corner / "spec" / "headroom" / corner / "run.log"


def run(case, corners, output, cases=CASES):
    return subprocess.run([sys.executable, str(SCRIPT), str(cases / case), str(output), "--corners", corners,
                           "--command", "make headroom", "--commit", "abc1234"], capture_output=True, text=True)


def both_corners():
    return [("tt", headroom_table.read_log(log("runs", "tt"))),
            ("ss_cold", headroom_table.read_log(log("runs", "ss_cold")))]


def test_dc_least_margin_names_its_device_and_state():
    print("known DC least margins at tt and ss_cold")
    header, body = headroom_table.table(both_corners(), headroom_table.DC)
    assert header == HEADER
    assert body[0] == ["tt", "112", "xcdta2.xdifferencer.xmp5", "+20 uA", "300", "320", "112", "140", "450"]
    assert body[1] == ["ss_cold", "-40", "xcdta1.xmirrors.xmpxbc", "rest", "101", "-40", "290", "310", "300"]


def test_sine_least_margins_name_their_device_and_state():
    print("known least margins under the 1 and 2 MHz sines")
    header, body = headroom_table.table(both_corners(), ("1 MHz sine",))
    assert header == HEADER
    assert body[0] == ["tt", "95", "xcdta1.xmirrors.xmpxbc", "1 MHz sine", "305", "95", "150", "180", "470"]
    assert body[1] == ["ss_cold", "85", "xenable.xmns3", "1 MHz sine", "250", "200", "210", "220", "85"]
    header, body = headroom_table.table(both_corners(), ("2 MHz sine",))
    assert body[0] == ["tt", "60", "xcdta1.xmirrors.xmpxbc", "2 MHz sine", "306", "60", "130", "175", "90"]
    assert body[1] == ["ss_cold", "-10", "xcdta2.xdifferencer.xmp5", "2 MHz sine", "240", "150", "-10", "230", "86"]


def test_switch_line_is_read():
    print("the on-state of a switch")
    margins = headroom_table.read_log(log("runs", "tt"))
    assert (90.0, "xenable.xmns3", "2 MHz sine") in margins
    assert (140.0, "xfollowera.xmn1", "-20 uA") in margins


def test_worst_does_not_depend_on_line_order(tmp_path):
    print("the log's lines in both orders")
    for corner in ("tt", "ss_cold"):
        lines = log("runs", corner).read_text().splitlines()
        reordered = tmp_path / "reversed" / corner / "spec" / "headroom" / corner / "run.log"
        reordered.parent.mkdir(parents=True)
        reordered.write_text("\n".join(reversed(lines)) + "\n")
    forward = [headroom_table.table(both_corners(), states) for states in (headroom_table.DC, headroom_table.AC)]
    backward = [headroom_table.table([(corner, headroom_table.read_log(
        tmp_path / "reversed" / corner / "spec" / "headroom" / corner / "run.log")) for corner in ("tt", "ss_cold")],
        states) for states in (headroom_table.DC, headroom_table.AC)]
    assert forward == backward


def test_corner_order_follows_the_list_in_both_orders(tmp_path):
    print("corners in both orders")
    for corners in ("tt,ss_cold", "ss_cold,tt"):
        output = tmp_path / "headroom.rst"
        result = run("runs", corners, output)
        assert result.returncode == 0, result.stderr
        text = output.read_text()
        rows = [line.split("- ")[1] for line in text.splitlines() if line.startswith("   * - ")]
        assert rows == (["corner"] + corners.split(",")) * 3
        assert "DC least -40 mV at ss_cold (xcdta1.xmirrors.xmpxbc, rest)" in result.stdout
        assert "1 MHz least 85 mV at ss_cold (xenable.xmns3, 1 MHz sine)" in result.stdout
        assert "2 MHz least -10 mV at ss_cold (xcdta2.xdifferencer.xmp5, 2 MHz sine)" in result.stdout
        assert "at commit abc1234, on the schematic" in text


@pytest.mark.parametrize("case", ["garbled", "garbled_switch", "garbled_number", "short_state", "no_sine",
                                  "wrong_least", "wrong_ac_least", "no_ac_least"])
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
