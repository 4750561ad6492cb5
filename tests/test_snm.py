import os

import numpy as np
import pytest

from sourdine import snm

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2


def linear_inverter(x, trip, half_width, high=VDD):
    # full swing over trip +- half_width, flat outside
    return np.clip(high * (trip + half_width - x) / (2 * half_width), 0.0, high)


def write_curves(folder, trip_q_to_qb, trip_qb_to_q, half_width, points=241, high_q_to_qb=VDD):
    forced = np.linspace(0.0, VDD, points)
    curves = {
        snm.FORCE_Q_FILE: linear_inverter(forced, trip_q_to_qb, half_width, high_q_to_qb),
        snm.FORCE_QB_FILE: linear_inverter(forced, trip_qb_to_q, half_width),
    }
    for name, response in curves.items():
        with open(os.path.join(folder, name), "w") as handle:
            for x, y in zip(forced, response):
                handle.write(f" {x:.10e}  {y:.10e} \n")


def test_symmetric_linear_inverters(tmp_path):
    # square corner at the inverter's input low level: vdd/2 - half_width
    write_curves(tmp_path, 0.6, 0.6, 0.2)
    value, upper_left, lower_right = snm.read_snm(tmp_path)
    assert value == pytest.approx(0.4, abs=2e-3)
    assert upper_left == pytest.approx(0.4, abs=2e-3)
    assert lower_right == pytest.approx(0.4, abs=2e-3)


def test_near_ideal_inverters_reach_half_supply(tmp_path):
    write_curves(tmp_path, 0.6, 0.6, 0.005, points=1201)
    value, _, _ = snm.read_snm(tmp_path)
    assert value == pytest.approx(0.595, abs=2e-3)


@pytest.mark.parametrize(
    "trip_q_to_qb, trip_qb_to_q, upper_left, lower_right",
    [
        # with a + b = vdd each square fills a corner of its lobe:
        # upper left min(a - h, vdd - b - h), lower right min(vdd - a - h, b - h)
        (0.5, 0.7, 0.4, 0.6),
        (0.7, 0.5, 0.6, 0.4),
    ],
)
def test_unequal_lobes_pick_the_smaller(tmp_path, trip_q_to_qb, trip_qb_to_q, upper_left, lower_right):
    write_curves(tmp_path, trip_q_to_qb, trip_qb_to_q, 0.1)
    value, measured_upper_left, measured_lower_right = snm.read_snm(tmp_path)
    assert measured_upper_left == pytest.approx(upper_left, abs=2e-3)
    assert measured_lower_right == pytest.approx(lower_right, abs=2e-3)
    assert value == pytest.approx(min(upper_left, lower_right), abs=2e-3)


def test_monostable_cell_has_no_margin(tmp_path):
    # qb never rises above 0.5 V, so the curves cross once and the upper-left lobe is gone
    write_curves(tmp_path, 0.6, 0.6, 0.1, high_q_to_qb=0.5)
    value, upper_left, lower_right = snm.read_snm(tmp_path)
    assert upper_left == 0.0
    assert lower_right > 0.1
    assert value == 0.0


def test_simulated_curves_parse(capsys):
    # curves written by the snm bench at tt, nominal devices
    assert snm.main([os.path.join(CASES, "snm_tt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "read_snm_mv = 341.78" in lines


def test_missing_file_fails(capsys):
    with pytest.raises(snm.CurveError, match="no such file"):
        snm.read_snm(os.path.join(CASES, "snm_missing"))
    assert snm.main([os.path.join(CASES, "snm_missing")]) == 1
    assert "read_snm_mv" not in capsys.readouterr().out


def test_garbled_file_fails(capsys):
    with pytest.raises(snm.CurveError, match="not a number"):
        snm.read_snm(os.path.join(CASES, "snm_garbled"))
    assert snm.main([os.path.join(CASES, "snm_garbled")]) == 1
    assert "read_snm_mv" not in capsys.readouterr().out


def test_short_file_fails(tmp_path):
    write_curves(tmp_path, 0.6, 0.6, 0.2, points=5)
    with pytest.raises(snm.CurveError, match="points"):
        snm.read_snm(tmp_path)


def test_sweep_out_of_order_fails(tmp_path):
    write_curves(tmp_path, 0.6, 0.6, 0.2)
    path = tmp_path / snm.FORCE_Q_FILE
    lines = path.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(snm.CurveError, match="increasing"):
        snm.read_snm(tmp_path)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        snm.main([])
    assert exit_info.value.code != 0
