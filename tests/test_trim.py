import re

import numpy as np
import pytest

from sourdine import trim
from sourdine.model import ModelError

VDD = 1.08
STEP = 5e-12
PERIOD = 10e-9
FIRST_EDGE = 5e-9


def ramp(time, start, level_from, level_to, width=50e-12):
    share = np.clip((time - start) / width, 0, 1)
    return level_from + (level_to - level_from) * share


def synthetic(access=3.5e-9, sense=3.2e-9, split=0.12, wrong=(), sense_end=5.0e-9):
    """The trim pattern's sixteen reads: dout takes each word access after its edge, and the line
    of each bit that the word discharges falls by split from 1 ns after the edge to sense enable.
    wrong lists (cycle, bit) pairs whose dout takes the other value."""
    words, cycles, _ = trim.pattern()
    time = np.arange(0, FIRST_EDGE + len(cycles) * PERIOD + STEP, STEP)
    table = {"time": time, "clk": np.zeros_like(time), "xram.sae": np.zeros_like(time)}
    for bit in range(16):
        table[f"dout{bit}"] = np.zeros_like(time)
        table[f"xram.bl{bit}"] = np.full_like(time, VDD)
        table[f"xram.blb{bit}"] = np.full_like(time, VDD)
    previous = [0] * 16
    for cycle, (_, word, _) in enumerate(cycles):
        edge = FIRST_EDGE + cycle * PERIOD
        table["clk"] += ramp(time, edge - 25e-12, 0, VDD) - ramp(time, edge + PERIOD / 2, 0, VDD)
        table["xram.sae"] += ramp(time, edge + sense, 0, VDD) - ramp(time, edge + sense_end, 0, VDD)
        for bit in range(16):
            level = (words[word] >> bit) & 1
            shown = level ^ ((cycle, bit) in wrong)
            table[f"dout{bit}"] += ramp(time, edge + access - 25e-12, 0, (shown - previous[bit]) * VDD)
            previous[bit] = shown
            side = "xram.bl" if level == 0 else "xram.blb"
            fall = ramp(time, edge + 1e-9, 0, split, width=sense - 1e-9)
            table[f"{side}{bit}"] -= fall - ramp(time, edge + 6e-9, 0, split, width=0.1e-9)
    end = FIRST_EDGE + len(cycles) * PERIOD
    changes = [FIRST_EDGE + cycle * PERIOD - trim.TRIM_LEAD_NS * 1e-9 for cycle in range(2, 16, 2)]
    return table, end, changes


def test_pattern_reads_each_bit_both_ways_at_every_code():
    words, cycles, codes = trim.pattern()
    assert codes == [cycle // 2 for cycle in range(16)]
    assert sorted(word for _, word, _ in cycles) == list(range(16))
    for code in range(8):
        read = [words[word] for (_, word, _), each in zip(cycles, codes) if each == code]
        assert len(read) == 2
        assert read[0] | read[1] == 0xFFFF and read[0] & read[1] == 0
    for first, second in zip(cycles, cycles[1:]):
        assert words[first[1]] ^ words[second[1]] == 0xFFFF


def test_trim_pins_hold_each_code_at_its_edges():
    text, edges, end, changes = trim.stimulus_text()
    assert end == pytest.approx(165e-9)
    assert changes == pytest.approx([edges[cycle] - 2.5e-9 for cycle in range(2, 16, 2)])
    pins = {}
    for bit in range(3):
        match = re.search(rf"^vsrc_trim{bit} src_trim{bit} 0 pwl\((.*)\)$", text, re.MULTILINE)
        assert match, f"no pwl source on trim{bit}"
        values = match[1].replace("{vdd}", "1").replace("n", "").split()
        pins[bit] = (np.array(values[0::2], float) * 1e-9, np.array(values[1::2], float))
    for cycle, edge in enumerate(edges):
        code = sum(int(round(np.interp(edge, *pins[bit]))) << bit for bit in range(3))
        assert code == cycle // 2
    assert "xbuf_trim2 trim2 src_trim2 vbench 0 sg13g2_buf_2" in text


def test_background_holds_every_row_at_the_worst_inner_state():
    text = trim.background_text()
    assert "0xaaaa,0x5555" in text
    assert len(re.findall(r"_q 0 i = ", text)) == 256
    assert len(re.findall(r"_(a|ab) 0 i = ", text)) == 512
    # word 1 stores 0x5555: bit 0 holds 1, so its inner node a starts at ground and ab at vdd
    assert re.search(r"xr1c0_a 0 i = .*-0\)\*0\.1$", text, re.MULTILINE)
    assert re.search(r"xr1c0_ab 0 i = .*-\{vdd\}\)\*0\.1$", text, re.MULTILINE)
    # and word 0 stores 0xaaaa, the other way round
    assert re.search(r"xr0c0_a 0 i = .*-\{vdd\}\)\*0\.1$", text, re.MULTILINE)


def test_code_figures_of_right_reads():
    table, end, changes = synthetic()
    rows = trim.code_figures(table, VDD, end, changes)
    assert len(rows) == 8
    for row in rows:
        assert row["read_errors"] == 0
        assert row["access"] == pytest.approx(3.5e-9, abs=10e-12)
        assert row["bl_diff"] == pytest.approx(0.12, abs=2e-3)


def test_wrong_bit_counts_at_its_own_code():
    table, end, changes = synthetic(wrong={(5, 3)})
    rows = trim.code_figures(table, VDD, end, changes)
    assert [row["read_errors"] for row in rows] == [0, 0, 1, 0, 0, 0, 0, 0]


def test_sense_enable_high_when_the_pins_move_fails():
    table, end, changes = synthetic(sense_end=8.0e-9)
    with pytest.raises(ModelError):
        trim.code_figures(table, VDD, end, changes)


def test_missing_sense_enable_fails():
    table, end, changes = synthetic()
    del table["xram.sae"]
    with pytest.raises(ModelError):
        trim.code_figures(table, VDD, end, changes)


def rows(errors):
    return [{"read_errors": count, "bl_diff": 0.1, "access": 3.5e-9} for count in errors]


@pytest.mark.parametrize("errors, code", [
    ([16, 3, 0, 0, 0, 0, 0, 0], 3),
    ([0, 0, 0, 0, 0, 0, 0, 0], 1),
    ([0, 5, 0, 0, 0, 0, 0, 0], 1),
    ([4, 0, 2, 0, 0, 0, 0, 0], 2),
    ([1] * 7 + [0], 7),
    ([1] * 8, 8),
])
def test_transistor_trim_is_the_earliest_right_code_plus_one(errors, code):
    assert trim.earliest_plus_one(errors) == code


def test_summary_takes_the_larger_code_either_way():
    for model_code, errors, expected in ((3, [0] * 8, 3), (1, [2, 2, 0, 0, 0, 0, 0, 0], 3)):
        figures = trim.summary(1, model_code, rows(errors))
        assert figures["trim_code"] == expected
        assert figures["committed_code_difference"] == 1 - expected


def test_summary_counts_errors_from_the_committed_code_up():
    figures = trim.summary(2, 1, rows([5, 4, 0, 1, 0, 0, 2, 0]))
    assert figures["upper_code_read_errors"] == 3
    assert figures["trim_code_ngspice"] == 3
    assert figures["diff_code0_mv"] == pytest.approx(100)


def test_summary_needs_every_code():
    with pytest.raises(ModelError):
        trim.summary(1, 1, rows([0] * 7))
