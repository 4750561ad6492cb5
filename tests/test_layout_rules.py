import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rules  # noqa: E402

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return str(path)


def nplus(x, y, width=0.3, height=0.3):
    return [(ACTIV, (x, y, x + width, y + height))]


def tie(x, y):
    # substrate tie, 0.3 um square with a contact
    return [
        (ACTIV, (x, y, x + 0.3, y + 0.3)),
        (PSD, (x - 0.1, y - 0.1, x + 0.4, y + 0.4)),
        (CONT, (x + 0.07, y + 0.07, x + 0.23, y + 0.23)),
    ]


def latchup(tmp_path, shapes):
    return rules.check(write(tmp_path / "case.gds", shapes))["latchup"]


# tie distance (LU.b)


@pytest.mark.parametrize("gap, passes", [(19.99, True), (20.01, False)])
def test_tie_distance_at_the_limit(tmp_path, gap, passes):
    result = latchup(tmp_path, nplus(0, 0) + tie(gap, 0))
    assert (result["violations"] == 0) == passes
    assert result["worst_um"] == pytest.approx(gap, abs=0.02)


@pytest.mark.parametrize("near, far", [(15.0, -25.3), (-15.0, 25.0)])
def test_nearest_of_two_ties_counts(tmp_path, near, far):
    result = latchup(tmp_path, nplus(0, 0) + tie(near, 0) + tie(far, 0))
    assert result["violations"] == 0
    assert result["worst_um"] == pytest.approx(15.0, abs=0.02)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_farthest_area_sets_the_figure(tmp_path, order):
    near = nplus(-10.3, 0)
    far = nplus(25.3, 0)
    areas = near + far if order == "near first" else far + near
    result = latchup(tmp_path, areas + tie(0, 0))
    assert result["violations"] == 1
    assert result["worst_um"] == pytest.approx(25.3, abs=0.02)


def test_every_part_of_a_long_area_counts(tmp_path):
    # one end is 5 um from the tie, the other 35 um
    result = latchup(tmp_path, nplus(0, 0, width=30.0) + tie(-5.3, 0))
    assert result["violations"] == 1
    assert result["worst_um"] == pytest.approx(35.0, abs=0.02)


def test_tie_in_a_well_does_not_count(tmp_path):
    shapes = nplus(0, 0) + tie(5, 0) + [(NWELL, (4.0, -1.0, 6.0, 1.0))]
    result = latchup(tmp_path, shapes)
    assert result["violations"] == 1
    assert result["worst_um"] == float("inf")


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = nplus(0, 0) + [s for s in tie(5, 0) if s[0] != CONT]
    assert latchup(tmp_path, shapes)["violations"] == 1


def test_nplus_in_a_well_is_exempt(tmp_path):
    shapes = nplus(0, 0) + [(NWELL, (-1.0, -1.0, 1.0, 1.0))] + tie(40, 0)
    result = latchup(tmp_path, shapes)
    assert result["nplus_areas"] == 0
    assert result["violations"] == 0


# wide-line spacing


def pair(layer, wide_width, space, run, wide_left):
    wide_x = 0.0 if wide_left else 0.2 + space
    narrow_x = wide_width + space if wide_left else 0.0
    return [
        (layer, (wide_x, 0.0, wide_x + wide_width, run)),
        (layer, (narrow_x, 0.0, narrow_x + 0.2, run)),
    ]


def wide_violations(tmp_path, shapes, rule):
    result = rules.check(write(tmp_path / "case.gds", shapes))
    return {item["rule"]: item["violations"] for item in result["wide"]}[rule]


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize(
    "rule, layer, width, space, run, fails",
    [
        ("M1.e", METAL1, 0.31, 0.22, 2.0, False),
        ("M1.e", METAL1, 0.31, 0.215, 2.0, True),
        ("M1.e", METAL1, 0.30, 0.18, 2.0, False),
        ("M1.e", METAL1, 0.31, 0.2, 1.0, False),
        ("M1.e", METAL1, 0.31, 0.2, 1.05, True),
        ("M2.e", METAL2, 0.40, 0.24, 2.0, False),
        ("M2.e", METAL2, 0.40, 0.235, 2.0, True),
        ("M2.e", METAL2, 0.39, 0.21, 2.0, False),
        ("M5.f", METAL5, 10.01, 0.6, 12.0, False),
        ("M5.f", METAL5, 10.01, 0.595, 12.0, True),
        ("M5.f", METAL5, 10.01, 0.595, 10.0, False),
        ("TM2.bR", TOPMETAL2, 5.01, 5.0, 51.0, False),
        ("TM2.bR", TOPMETAL2, 5.01, 4.99, 51.0, True),
        ("TM2.bR", TOPMETAL2, 5.01, 4.99, 50.0, False),
        ("TM2.bR", TOPMETAL2, 5.0, 4.99, 51.0, False),
    ],
)
def test_wide_line_spacing(tmp_path, rule, layer, width, space, run, fails, wide_left):
    shapes = pair(layer, width, space, run, wide_left)
    assert (wide_violations(tmp_path, shapes, rule) > 0) == fails


def test_other_layers_are_not_judged(tmp_path):
    shapes = pair(METAL2, 0.40, 0.215, 2.0, True)
    assert wide_violations(tmp_path, shapes, "M1.e") == 0


# command line


def run(*args):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "layout", "rules.py"), *args],
        capture_output=True,
        text=True,
    )


def test_clean_layout_exits_zero(tmp_path):
    result = run(write(tmp_path / "clean.gds", nplus(0, 0) + tie(5, 0)))
    assert result.returncode == 0, result.stderr
    assert "violations = 0" in result.stdout


def test_violation_exits_one(tmp_path):
    result = run(write(tmp_path / "far.gds", nplus(0, 0) + tie(30, 0)))
    assert result.returncode == 1
    assert "LU.b" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode == 2
    assert "no layout file" in result.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    result = run(str(path))
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_empty_layout_fails(tmp_path):
    result = run(write(tmp_path / "empty.gds", []))
    assert result.returncode == 2
