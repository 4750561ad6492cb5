import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import wire_caps  # noqa: E402

NAMES = ("bl", "blb", "wl", "nwl")


def netlist(tmp_path, extra=(), base="1e-15"):
    lines = ["* array, extracted", ".subckt array"]
    count = 0
    for name in NAMES:
        for index in range(16):
            lines.append(f"Cw{count} {name}{index} vss {base}")
            count += 1
    lines += list(extra)
    lines.append(".ends array")
    path = tmp_path / "array.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_coupling_counts_on_both_lines(tmp_path):
    groups = wire_caps.line_caps(netlist(tmp_path, ["Cc bl3 wl0 2.5f"]))
    assert groups["bl"][3] == pytest.approx(3.5)
    assert groups["wl"][0] == pytest.approx(3.5)
    assert groups["bl"][2] == pytest.approx(1.0)
    assert groups["nwl"][0] == pytest.approx(1.0)


@pytest.mark.parametrize("big, small", [(0, 15), (15, 0)])
def test_largest_line_in_either_order(tmp_path, big, small):
    extra = [f"Ca nwl{big} vdd 4e-15", f"Cb nwl{small} vdd 2e-15"]
    groups = wire_caps.line_caps(netlist(tmp_path, extra))
    assert max(groups["nwl"]) == pytest.approx(5.0)
    assert groups["nwl"][small] == pytest.approx(3.0)


def test_units(tmp_path):
    groups = wire_caps.line_caps(netlist(tmp_path, ["Cx blb1 vss 0.002p", "Cy blb2 vss 500a"]))
    assert groups["blb"][1] == pytest.approx(3.0)
    assert groups["blb"][2] == pytest.approx(1.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wire_caps.NetlistError):
        wire_caps.line_caps(str(tmp_path / "absent.spice"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(wire_caps.NetlistError):
        wire_caps.line_caps(netlist(tmp_path, ["Cbad bl1 vss 3x-15"]))


def test_short_line_fails(tmp_path):
    with pytest.raises(wire_caps.NetlistError):
        wire_caps.line_caps(netlist(tmp_path, ["Cbad bl1 vss"]))


def test_missing_line_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text("Cw0 bl0 vss 1f\n")
    with pytest.raises(wire_caps.NetlistError):
        wire_caps.line_caps(str(path))


def test_command_line(tmp_path):
    good = subprocess.run(
        [sys.executable, os.path.join(ROOT, "layout", "wire_caps.py"), netlist(tmp_path)],
        capture_output=True,
        text=True,
    )
    assert good.returncode == 0
    assert "bl_max_ff = 1.000" in good.stdout
    bad = subprocess.run(
        [sys.executable, os.path.join(ROOT, "layout", "wire_caps.py"), str(tmp_path / "absent")],
        capture_output=True,
        text=True,
    )
    assert bad.returncode == 2
