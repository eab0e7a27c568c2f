"""Tests of the schematic typeout."""

import importlib.util
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("typeout", ROOT / "xschem" / "typeout.py")
typeout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(typeout)

CASES = ROOT / "tests" / "cases"


def test_junctions_single_finger():
    print("junctions of one 10 um finger")
    assert typeout.junctions(10, 1) == {"ad": "2.9", "as": "2.9", "pd": "20.58", "ps": "20.58", "nrd": "0.029", "nrs": "0.029"}


def test_junctions_two_fingers_share_the_drain():
    print("junctions of two 5 um fingers")
    found = typeout.junctions(10, 2)
    assert (found["ad"], found["as"]) == ("1.45", "2.9")
    assert (found["pd"], found["ps"]) == ("10.58", "21.16")


def test_device_without_reason_fails():
    print("a device with no reason")
    table = tomllib.loads((CASES / "no_reason.toml").read_text())
    with pytest.raises(KeyError):
        typeout.schematic(table | {"cell": "no_reason"})


def test_garbled_table_fails():
    print("a garbled table")
    with pytest.raises(tomllib.TOMLDecodeError):
        tomllib.loads((CASES / "garbled.toml").read_text())


def test_device_without_net_fails():
    print("a device with a pin left out")
    table = tomllib.loads((CASES / "open_pin.toml").read_text())
    with pytest.raises(KeyError):
        typeout.schematic(table | {"cell": "open_pin"})


@pytest.mark.parametrize("table", sorted((ROOT / "xschem").glob("*.toml")), ids=lambda path: path.stem)
def test_committed_schematic_is_current(table):
    print(f"typeout of {table.name} against the committed schematic")
    expected = typeout.schematic(tomllib.loads(table.read_text()) | {"cell": table.stem})
    assert table.with_suffix(".sch").read_text() == expected


def test_netlist_pin_order(tmp_path):
    print("xschem netlist of a small table")
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    source = CASES / "pin_order.toml"
    table = tomllib.loads(source.read_text())
    (tmp_path / "pin_order.sch").write_text(typeout.schematic(table | {"cell": "pin_order"}))
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1; set undo_type memory",
                    "-o", str(tmp_path), "-N", "pin_order.spice", str(tmp_path / "pin_order.sch")],
                   env=os.environ | {"HOME": str(tmp_path / "home")}, capture_output=True)
    # xschem exits non-zero on nets with a single pin, which this case has by design
    text = (tmp_path / "pin_order.spice").read_text().replace("\n+", " ")
    lines = {line.split()[0]: line.split() for line in text.split("\n") if line[:1] and line[0] in "XC"}
    assert lines["XMN"][1:6] == ["drain_n", "gate_n", "source_n", "body_n", "sky130_fd_pr__nfet_g5v0d10v5"]
    assert lines["XMP"][1:6] == ["drain_p", "gate_p", "source_p", "body_p", "sky130_fd_pr__pfet_g5v0d10v5"]
    assert lines["XC1"][1:4] == ["top", "bottom", "sky130_fd_pr__cap_mim_m3_1"]
    assert "W=3" in lines["XMN"] and "L=0.5" in lines["XMN"] and "nf=1" in lines["XMN"]
    assert "ad=0.87" in lines["XMN"] and "ps=6.58" in lines["XMN"]
    assert lines["Cwire_drain_n"][1:4] == ["drain_n", "vss", "7f"]
    assert text.split("\n")[1].split()[:6] == [".subckt", "pin_order", "drain_n", "gate_p", "top", "vss"]
