import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import background  # noqa: E402


def test_each_node_gets_one_source_pulling_to_its_value():
    lines = background.held([".ic v(x.a_q)=0 v(x.a_qb)={vdd}", ".save v(x.a_q)"])
    assert lines[0] == background.HOLD_SOURCE
    assert lines[1] == "bbackground_hold_1 x.a_q 0 i = v(background_hold)*(v(x.a_q)-0)*0.1"
    assert lines[2] == "bbackground_hold_2 x.a_qb 0 i = v(background_hold)*(v(x.a_qb)-{vdd})*0.1"
    assert lines[3] == ".save v(x.a_q)"
    assert len(lines) == 4


def test_hold_line_falls_to_zero_before_reset_ends():
    # the pwl's last point must be 0, so that the sources draw nothing after the hold
    points = background.HOLD_SOURCE.split("pwl(")[1].rstrip(")").split()
    assert points[-1] == "0"
    assert float(points[-2].rstrip("n")) < 2.0


def test_garbled_ic_line_fails():
    with pytest.raises(ValueError):
        background.held([".ic v(x.a_q) 0"])
    with pytest.raises(ValueError):
        background.held([".ic v(x.a_q)=0 v(x.b_q)"])


def test_generated_files_carry_no_ic_line():
    for name in ("macro", "power", "reset"):
        with open(os.path.join(ROOT, "benches", f"{name}_background.inc")) as handle:
            text = handle.read()
        assert ".ic " not in text
        assert background.HOLD_SOURCE in text
