import math
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from sourdine import decks, model
from sourdine.model import ModelError, ReadPath, Spread

CASES = Path(__file__).parent / "cases"


def read_path(**changes):
    # taps 0.1 ns apart, the deck at code 1 senses 1.0 ns after the start; 10 uA on 40 fF is
    # 250 mV/ns, and a charge of 8 fC at sense enable is 200 mV, so the lag is 50 mV
    values = dict(taps=[1e-9 + 0.1e-9 * code for code in range(8)], code=1, sense=2e-9, start=1e-9,
                  charge=8e-15, current=10e-6, line=30e-15, coupling=10e-15,
                  cell=Spread(10e-6, 0.4e-6, 64), offset=Spread(0.004, 0.011, 32))
    values.update(changes)
    return ReadPath(**values)


# statistics

def test_confidence_bounds_of_a_known_spread():
    spread = Spread(0.0, 1.0, 16)
    assert spread.sigma_bound() == pytest.approx(math.sqrt(15 / stats.chi2.ppf(0.10, 15)), rel=1e-9)
    assert spread.sigma_bound() == pytest.approx(1.3248, abs=1e-4)
    low, high = spread.mean_bounds()
    assert (low, high) == pytest.approx((-0.33515, 0.33515), abs=1e-5)


def test_spread_of_samples():
    spread = Spread.of([1.0, 2.0, 3.0, 4.0])
    assert (spread.mean, spread.count) == (2.5, 4)
    assert spread.sigma == pytest.approx(np.std([1, 2, 3, 4], ddof=1))


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan, 2.0], []])
def test_spread_refuses_short_or_garbled_samples(values):
    with pytest.raises(ModelError):
        Spread.of(values)


# differential

def test_linear_development_at_every_code():
    path = read_path()
    assert path.capacitance == pytest.approx(40e-15)
    assert path.slew == pytest.approx(250e6)
    assert path.differential(1) == pytest.approx(0.200, abs=1e-6)
    assert path.lag == pytest.approx(0.050, abs=1e-6)
    # one tap earlier is 25 mV less, six taps later 150 mV more
    assert path.differential(0) == pytest.approx(0.175, abs=1e-6)
    assert path.differential(7) == pytest.approx(0.350, abs=1e-6)


def test_coupling_adds_to_the_line():
    # a pair coupled by 10 fF splits as if the line were 10 fF larger, not smaller
    uncoupled = read_path(line=40e-15, coupling=0.0)
    assert read_path().differential(1) == pytest.approx(uncoupled.differential(1))
    assert read_path(line=30e-15, coupling=0.0).differential(1) == pytest.approx(8e-15 / 30e-15)


def test_sense_time_follows_the_taps_from_the_deck_code():
    path = read_path(code=3, taps=[1e-9 + 0.2e-9 * code for code in range(8)])
    assert path.sense_time(3) == pytest.approx(2e-9)
    assert path.sense_time(0) == pytest.approx(1.4e-9)
    assert path.window(5) == pytest.approx(1.4e-9)


@pytest.mark.parametrize("changes", [dict(taps=[1e-9] * 7), dict(taps=[1e-9] * 7 + [math.nan]), dict(code=8),
                                     dict(current=0.0), dict(line=-1e-15)])
def test_read_path_refuses_bad_parameters(changes):
    with pytest.raises(ModelError):
        read_path(**changes)


# error rate

def test_gaussian_tail_at_six_sigma():
    # a differential of 6 sigma and no mean offset: each read fails with the tail beyond z = 6
    expected = math.log10(256 * 2 * stats.norm.sf(6.0))
    assert model.log10_march_errors(0.06, 0.0, 0.0, 0.01) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(-6.2966, abs=1e-3)


def test_each_polarity_takes_the_mean_bound_that_hurts_it():
    # a stored 0 fails above the differential, so a mean of +10 mV leaves it 5 sigma; a stored 1
    # fails below minus the differential, so a mean of -10 mV leaves it 5 sigma as well
    expected = math.log10(256 * 2 * stats.norm.sf(5.0))
    assert model.log10_march_errors(0.06, 0.01, -0.01, 0.01) == pytest.approx(expected, abs=1e-6)
    # the same bounds taken the other way round would leave both at 7 sigma
    assert model.log10_march_errors(0.06, -0.01, 0.01, 0.01) == pytest.approx(math.log10(512 * stats.norm.sf(7.0)),
                                                                             abs=1e-6)


def test_margin_in_sigma_of_the_worse_polarity():
    path = read_path(offset=Spread(0.010, 0.020, 10**6), cell=Spread(10e-6, 1e-12, 10**6))
    # 200 mV against a mean of +10 mV: the stored 0 is the worse side, (200 - 10) / 20 sigma
    assert path.margin(1) == pytest.approx(9.5, abs=0.01)
    assert read_path(offset=Spread(-0.010, 0.020, 10**6), cell=Spread(10e-6, 1e-12, 10**6)).margin(1) == \
        pytest.approx(9.5, abs=0.01)


def test_larger_differential_fewer_errors():
    rates = [model.log10_march_errors(differential, 0.004, 0.004, 0.012) for differential in (0.05, 0.08, 0.11)]
    assert rates[0] > rates[1] > rates[2]


def test_spread_of_differential_from_the_cell_current():
    path = read_path(cell=Spread(10e-6, 0.5e-6, 64))
    bound = Spread(10e-6, 0.5e-6, 64).sigma_bound() / 10e-6
    assert path.differential_sigma(1) == pytest.approx(bound * 0.200, rel=1e-9)
    assert path.differential_sigma(1) == pytest.approx(0.0113, abs=2e-4)


def test_error_free_threshold_at_a_millionth_of_a_march():
    path = read_path(offset=Spread(0.0, 0.010, 1000), cell=Spread(10e-6, 1e-12, 1000))
    # sigma about 10.1 mV at its bound: 200 mV is far past 6 sigma and -50 mV far short
    assert path.error_free(1)
    assert not read_path(charge=-2e-15, offset=Spread(0.0, 0.010, 1000)).error_free(1)


def test_point_estimates_are_not_the_bounds():
    path = read_path(offset=Spread(0.004, 0.011, 8), cell=Spread(10e-6, 0.4e-6, 8))
    point = model.log10_march_errors(0.2, 0.004, 0.004, math.hypot(0.011, 0.04 * 0.2))
    assert path.log10_read_errors(1, bounded=False) == pytest.approx(point, abs=1e-9)
    assert path.log10_read_errors(1) > point + 1


def test_error_free_needs_the_offset_spread():
    with pytest.raises(ModelError):
        model.log10_march_errors(0.1, 0.0, 0.0, 0.0)


# trim procedure

@pytest.mark.parametrize("error_free, code", [
    ([False, False, True, True, True, True, True, True], 3),
    ([True] * 8, 1),
    ([False, True, False, True, True, True, True, True], 2),
    ([True, False, False, False, False, False, False, False], 1),
    ([False] * 7 + [True], 7),
    ([False] * 8, 8),
])
def test_earliest_error_free_code_plus_one(error_free, code):
    assert model.trim_code(error_free) == code


def test_access_adds_the_tap_differences():
    path = read_path()
    times = model.access_times(2.0e-9, path)
    assert times[1] == pytest.approx(2.0e-9)
    assert times[0] == pytest.approx(1.9e-9)
    assert times[7] == pytest.approx(2.6e-9)


# offset search

def comparators(trips):
    trips = np.asarray(trips)
    return lambda levels: trips > np.asarray(levels)


def test_offset_search_finds_known_trip_points():
    trips = [0.0123, -0.0405, 0.0555, -0.0002]
    found = model.search_offsets(comparators(trips), len(trips))
    assert found == pytest.approx(trips, abs=0.5e-3)


def test_offset_search_sign():
    # a comparator that reads 1 below its trip point must come out positive
    assert model.search_offsets(comparators([0.02]), 1)[0] == pytest.approx(0.02, abs=0.5e-3)
    assert model.search_offsets(comparators([-0.02]), 1)[0] == pytest.approx(-0.02, abs=0.5e-3)


@pytest.mark.parametrize("trip, within", [(0.07, 0.5e-3), (-0.126, 0.5e-3), (0.6, 1e-3)])
def test_offset_past_the_first_span_is_searched_further_out(trip, within):
    found = model.search_offsets(comparators([0.01, trip]), 2)
    assert found == pytest.approx([0.01, trip], abs=within)


def test_further_search_costs_runs_only_when_needed():
    runs = []

    def counted(levels):
        runs.append(levels)
        return np.array([0.01, -0.02]) > np.asarray(levels)

    model.search_offsets(counted, 2)
    assert len(runs) == model.OFFSET_HALVINGS


@pytest.mark.parametrize("trip", [5.0, -5.0])
def test_comparator_that_never_trips_fails(trip):
    with pytest.raises(ModelError):
        model.search_offsets(comparators([0.01, trip]), 2)


def test_offset_search_needs_a_decision_each():
    with pytest.raises(ModelError):
        model.search_offsets(lambda levels: [True], 2)


def test_decision_reads_dout():
    assert model._decision(1.2, 0.0, 1.2, 1.2, 0) is True
    assert model._decision(0.0, 1.2, 0.0, 1.2, 0) is False


@pytest.mark.parametrize("q, qb, dout", [(0.7, 0.5, 1.2), (1.2, 0.0, 0.6), (1.2, 0.0, 0.0), (-1.0, -1.0, -1.0)])
def test_undecided_or_inconsistent_amplifier_fails(q, qb, dout):
    with pytest.raises(ModelError):
        model._decision(q, qb, dout, 1.2, 3)


# development of the held lines

def development_table(cells=(10e-6, 12e-6), wrong_way=2e-6, sense=2.8e-9):
    """Clock edge at 1 ns, isolation at 1.4 ns, WL at 1.5 ns, the kick through -0.1 V at 1.8 ns;
    each cell draws its current from the kick on, and cell 0's other line draws a wrong-way
    pulse from 1.5 to 1.6 ns."""
    time = np.arange(0, 3.5e-9, 1e-12)
    vdd = 1.2

    def edge(at, rising=True):
        level = np.clip((time - at) / 50e-12 + 0.5, 0, 1)
        return vdd * (level if rising else 1 - level)

    table = {"time": time, "clk": edge(1e-9), "develop_n": edge(1.4e-9, False), "wl": edge(1.5e-9),
             "sae": edge(sense), "nwl": np.interp(time, [1.7e-9, 1.8e-9, 1.9e-9], [vdd, -0.1, -0.25])}
    on = (time >= 1.8e-9).astype(float)
    table["i(vread0)"] = cells[0] * on
    table["i(vreadb0)"] = wrong_way * ((time >= 1.5e-9) & (time < 1.6e-9))
    table["i(vreadb1)"] = cells[1] * on
    table["i(vread1)"] = np.zeros_like(time)
    return table


def test_development_of_a_known_current():
    found = model.development(development_table(), 1.2)
    assert found["sense"] == pytest.approx(1.8e-9, abs=2e-12)
    assert found["start"] == pytest.approx(0.5e-9, abs=2e-12)
    assert found["kick"] == pytest.approx(0.8e-9, abs=2e-12)
    # 10 uA for 1 ns less 0.2 fC drawn the wrong way
    assert found["charge"] == pytest.approx(9.8e-15, rel=2e-3)
    assert found["current"] == pytest.approx(10e-6, rel=2e-3)
    assert found["wrong_way_charge"] == pytest.approx(-0.2e-15, rel=2e-2)
    assert found["cell"] == 0


def test_development_takes_the_worse_cell_in_either_place():
    for cells, worse in (((10e-6, 12e-6), 0), ((12e-6, 10e-6), 1)):
        found = model.development(development_table(cells=cells, wrong_way=0.0), 1.2)
        assert found["cell"] == worse
        assert found["current"] == pytest.approx(10e-6, rel=2e-3)


def test_development_start_is_the_later_of_wordline_and_isolation():
    table = development_table()
    table["develop_n"] = np.interp(table["time"], [0, 1.6e-9, 1.65e-9, 4e-9], [1.2, 1.2, 0, 0])
    assert model.development(table, 1.2)["start"] == pytest.approx(0.625e-9, abs=2e-12)


def test_development_without_sense_enable_fails():
    table = development_table()
    table["sae"] = np.zeros_like(table["time"])
    with pytest.raises(ModelError):
        model.development(table, 1.2)


def test_development_with_a_missing_or_garbled_vector_fails():
    table = development_table()
    del table["i(vreadb1)"]
    with pytest.raises(ModelError):
        model.development(table, 1.2)
    table = development_table()
    table["i(vread0)"][100] = math.nan
    with pytest.raises(ModelError):
        model.development(table, 1.2)


# logs and decks

def test_taps_from_a_delay_log():
    taps = model.taps_from_log((CASES / "model_delay.log").read_text())
    assert taps[0] == pytest.approx(1.23127e-9)
    assert taps[7] == pytest.approx(1.85512e-9)


def test_garbled_delay_log_fails():
    with pytest.raises(decks.DeckError):
        model.taps_from_log((CASES / "model_delay_garbled.log").read_text())


def test_taps_that_do_not_grow_fail():
    text = "\n".join(f"delay_code{code}_ns = {1.0 + 0.1 * code - (0.5 if code == 4 else 0)}" for code in range(8))
    with pytest.raises(ModelError):
        model.taps_from_log(text)


def test_line_from_log():
    line, coupling = model.line_from_log((CASES / "model_line.log").read_text())
    assert line == pytest.approx(38.2617e-15)
    assert coupling == pytest.approx(3.07987e-15)


def test_line_without_a_figure_fails():
    text = (CASES / "model_line.log").read_text().replace("coupling_ff", "coupling")
    with pytest.raises(decks.DeckError):
        model.line_from_log(text)


def test_figures_refuse_a_nan():
    with pytest.raises(decks.DeckError):
        decks.figures("line_ff = nan\n", ["line_ff"])


def test_log_with_an_error_fails():
    with pytest.raises(decks.DeckError):
        decks.check("Doing analysis\nError: no such vector v(sae)\n", "log")
    with pytest.raises(decks.DeckError):
        decks.check("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "log")
    decks.check("Warning: singular matrix:  check node n.x1.nsg13_lv_nmos#NOI\n", "log")


def test_sample_header_from_the_corner_header():
    text = decks.sample_header((CASES / "model_header_tt.spice").read_text(), 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerCAP.lib cap_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear" in text
    assert ".temp 27" in text


def test_sample_header_without_a_mos_section_fails():
    text = "\n".join(line for line in (CASES / "model_header_tt.spice").read_text().splitlines() if "MOSlv" not in line)
    with pytest.raises(decks.DeckError):
        decks.sample_header(text, 1)


def test_template_markers_must_match():
    with pytest.raises(decks.DeckError):
        decks.fill("model_line.sp", {"NODESETS": ""})
    with pytest.raises(decks.DeckError):
        decks.fill("model_line.sp", {"NODESETS": "", "ROOT": "/", "EXTRA": 1})
    assert "@" not in decks.fill("model_line.sp", {"NODESETS": "", "ROOT": "/project"})


def test_signoff_setting_must_be_complete(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.Setting.from_environment({"SIGNOFF_DIR": str(tmp_path)})


def test_committed_code_is_a_trim_code():
    assert 0 <= model.production_code() < 8
