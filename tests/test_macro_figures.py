import numpy as np
import pytest

from sourdine.macro_figures import (Pattern, average_power, energies_by_kind, group_energies, load_pattern, main,
                                    read_figures, unset_nodes)
from sourdine.waveform import WaveformError, crossings, read_raw, read_table

VDD = 1.2
STEP = 1e-12


def ramp(time, start, level_from, level_to, width=50e-12):
    share = np.clip((time - start) / width, 0, 1)
    return level_from + (level_to - level_from) * share


def synthetic(reads, bits=2, period=10e-9, access=2e-9, sense=1.5e-9, split=(0.15, 0.25)):
    """Clock edges at 5 ns and every period; each read drives dout after access and
    opens a bitline split on each column at sense (column 0 gets split[0])."""
    cycles = len(reads)
    time = np.arange(0, 5e-9 + cycles * period + 2 * STEP, STEP)
    clock = np.zeros_like(time)
    for cycle in range(cycles):
        edge = 5e-9 + cycle * period
        clock = np.maximum(clock, ramp(time, edge - 25e-12, 0, VDD) - ramp(time, edge + period / 2, 0, VDD))
    table = {"time": time, "clk": clock, "xram.sae": np.zeros_like(time)}
    previous = [0] * bits
    for bit in range(bits):
        table[f"dout{bit}"] = np.zeros_like(time)
        table[f"xram.bl{bit}"] = np.full_like(time, VDD)
        table[f"xram.blb{bit}"] = np.full_like(time, VDD)
    for cycle, value in enumerate(reads):
        edge = 5e-9 + cycle * period
        table["xram.sae"] += ramp(time, edge + sense - 25e-12, 0, VDD) - ramp(time, edge + sense + 1e-9, 0, VDD)
        for bit in range(bits):
            level = (value >> bit) & 1
            table[f"dout{bit}"] += ramp(time, edge + access - 25e-12, 0, (level - previous[bit]) * VDD)
            previous[bit] = level
            drop = split[bit % len(split)]
            side = "xram.bl" if level == 0 else "xram.blb"
            table[f"{side}{bit}"] -= ramp(time, edge + 1.0e-9, 0, drop, width=1e-9) - ramp(
                time, edge + 3e-9, 0, drop, width=0.1e-9
            )
    pattern = Pattern(cycles=[("read", 0)] * cycles, expects=[(c, 0, v) for c, v in enumerate(reads)],
                      end=time[-1])
    return table, pattern


def test_crossings_interpolate_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25, 1) == pytest.approx([0.25])
    assert crossings(time, signal, 0.25, -1) == pytest.approx([2.75])


def test_read_figures_known_access_and_differential():
    table, pattern = synthetic([0b01, 0b10, 0b01])
    figures = read_figures(table, pattern, VDD, bits=2)
    assert figures["read_errors"] == 0
    assert figures["access"] == pytest.approx(2e-9, abs=5e-12)
    # the bitline has fallen 0.5 of its 1 ns ramp at sense, so the smaller split is 75 mV
    assert figures["bl_diff"] == pytest.approx(0.075, abs=2e-3)


def test_smaller_differential_found_in_either_column():
    for split in ((0.15, 0.25), (0.25, 0.15)):
        table, pattern = synthetic([0b01, 0b10], split=split)
        assert read_figures(table, pattern, VDD, bits=2)["bl_diff"] == pytest.approx(0.075, abs=2e-3)


def test_later_access_is_the_worst():
    early, pattern = synthetic([0b01, 0b10], access=1.0e-9)
    late, _ = synthetic([0b01, 0b10], access=3.0e-9)
    for first, second in ((early, late), (late, early)):
        table = dict(first)
        table["dout0"] = second["dout0"]
        assert read_figures(table, pattern, VDD, bits=2)["access"] == pytest.approx(3e-9, abs=5e-12)


def test_wrong_and_unsettled_bits_are_errors():
    table, pattern = synthetic([0b01, 0b10])
    pattern.expects[1] = (1, 0, 0b11)
    assert read_figures(table, pattern, VDD, bits=2)["read_errors"] == 1
    table, pattern = synthetic([0b01, 0b10])
    table["dout1"] = np.where(table["time"] > 16e-9, VDD / 2, table["dout1"])
    assert read_figures(table, pattern, VDD, bits=2)["read_errors"] == 1


def test_missing_sense_enable_is_reported():
    table, pattern = synthetic([0b01, 0b10])
    table["xram.sae"] = np.zeros_like(table["time"])
    assert read_figures(table, pattern, VDD, bits=2)["unsensed_reads"] == 2


def test_read_without_sense_enable_counts_every_bit_wrong():
    # dout already holds the expected word, but no sense enable rose in the second read
    table, pattern = synthetic([0b01, 0b01])
    sae = table["xram.sae"]
    table["xram.sae"] = np.where(table["time"] > 15e-9, 0.0, sae)
    figures = read_figures(table, pattern, VDD, bits=2)
    assert figures["unsensed_reads"] == 1
    assert figures["read_errors"] == 2


def test_differential_is_signed_by_the_stored_bit():
    table, pattern = synthetic([0b01, 0b10])
    assert read_figures(table, pattern, VDD, bits=2)["bl_diff"] == pytest.approx(0.075, abs=2e-3)
    # column 1 reversed: its bitlines split the wrong way in every read
    table["xram.bl1"], table["xram.blb1"] = table["xram.blb1"].copy(), table["xram.bl1"].copy()
    assert read_figures(table, pattern, VDD, bits=2)["bl_diff"] == pytest.approx(-0.125, abs=2e-3)


def test_too_few_clock_edges_fail():
    table, pattern = synthetic([0b01, 0b10])
    pattern.cycles.append(("read", 0))
    pattern.cycles.append(("read", 0))
    with pytest.raises(WaveformError):
        read_figures(table, pattern, VDD, bits=2)


def stored(background):
    """Storage nodes at their rails for a background, a bit of 1 having q high."""
    raw = {}
    for r in range(16):
        for c in range(16):
            one = (background[r] >> c) & 1
            raw[f"xram.xarray.xr{r}c{c}_q"] = np.array([VDD / 2, VDD if one else 0.0])
            raw[f"xram.xarray.xr{r}c{c}_qb"] = np.array([VDD / 2, 0.0 if one else VDD])
    return raw


def test_unset_nodes_counts_midrail_storage_nodes():
    background = {word: 0x5555 if word % 2 else 0xAAAA for word in range(16)}
    raw = stored(background)
    assert unset_nodes(raw, VDD, background) == 0
    raw["xram.xarray.xr3c4_q"] = np.array([0.0, 0.5])
    raw["xram.xarray.xr3c4_a"] = np.array([0.0, 0.5])
    assert unset_nodes(raw, VDD, background) == 1
    del raw["xram.xarray.xr0c0_qb"]
    with pytest.raises(WaveformError):
        unset_nodes(raw, VDD, background)


def test_unset_nodes_counts_a_flipped_cell():
    background = {word: 0x5555 if word % 2 else 0xAAAA for word in range(16)}
    raw = stored(background)
    # word 1 bit 0 is stored as 1; flip it to a clean 0
    raw["xram.xarray.xr1c0_q"] = np.array([VDD, 0.0])
    raw["xram.xarray.xr1c0_qb"] = np.array([0.0, VDD])
    assert unset_nodes(raw, VDD, background) == 2
    # the same rails judged against the other background are all flipped but that cell
    inverse = {word: value ^ 0xFFFF for word, value in background.items()}
    assert unset_nodes(raw, VDD, inverse) == 2 * 16 * 16 - 2
    del inverse[15]
    with pytest.raises(WaveformError, match="background"):
        unset_nodes(raw, VDD, inverse)


def test_average_power_of_known_currents():
    table, pattern = synthetic([0, 0, 0])
    table["i(vsupply_array)"] = np.full_like(table["time"], -100e-6)
    table["i(vsupply_rows)"] = np.full_like(table["time"], -50e-6)
    assert average_power(table, pattern, VDD) == pytest.approx(180e-6, rel=1e-3)


def test_reads_without_bitlines_need_no_bitline_vectors():
    table, pattern = synthetic([0b01, 0b10])
    table = {name: values for name, values in table.items() if ".bl" not in name}
    figures = read_figures(table, pattern, VDD, bits=2, bitlines=False)
    assert figures["read_errors"] == 0
    assert figures["bl_diff"] is None
    with pytest.raises(WaveformError, match="xram.bl0"):
        read_figures(table, pattern, VDD, bits=2)


def test_group_energies_of_known_currents():
    table, pattern = synthetic([0, 0, 0])
    time = table["time"]
    table["i(vsupply_ctrl)"] = np.full_like(time, -50e-6)
    # a 200 uA, 1 ns pulse in each cycle, and one before the first edge that must not count
    pulses = sum(ramp(time, 6e-9 + cycle * 10e-9, 0, 200e-6, width=1e-12)
                 - ramp(time, 7e-9 + cycle * 10e-9, 0, 200e-6, width=1e-12) for cycle in range(3))
    table["i(vsupply_latch)"] = -pulses
    table["i(vsupply_timing)"] = ramp(time, 3e-9, 0, 300e-6, width=1e-12) - ramp(time, 1e-9, 0, 300e-6, width=1e-12)
    energies = group_energies(table, pattern, VDD)
    assert sorted(energies) == ["ctrl", "latch", "timing"]
    assert energies["ctrl"] == pytest.approx(0.6e-12, rel=1e-3, abs=0)
    assert energies["latch"] == pytest.approx(0.24e-12, rel=1e-2, abs=0)
    assert energies["timing"] == pytest.approx(0.0, abs=1e-16)


def test_group_energies_add_up_to_the_supply_power():
    table, pattern = synthetic([0, 0])
    time = table["time"]
    table["i(vsupply_array)"] = np.full_like(time, -10e-6)
    table["i(vsupply_rows)"] = np.full_like(time, -30e-6)
    energies = group_energies(table, pattern, VDD)
    assert energies["rows"] == pytest.approx(3 * energies["array"], rel=1e-6, abs=0)
    assert energies["array"] == pytest.approx(10e-6 * VDD * 10e-9, rel=1e-3, abs=0)
    assert sum(energies.values()) / 10e-9 == pytest.approx(average_power(table, pattern, VDD), rel=1e-3)


def test_group_energies_need_an_ammeter():
    table, pattern = synthetic([0, 0])
    table["i(vdd)"] = np.full_like(table["time"], -100e-6)
    with pytest.raises(WaveformError, match="supply"):
        group_energies(table, pattern, VDD)
    with pytest.raises(WaveformError, match="supply"):
        average_power(table, pattern, VDD)


def test_table_without_header_takes_given_names(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(" 0 1.2\n 0.5 0.6\n 1.0 0\n")
    table = read_table(path, names=["forced", "response"])
    assert list(table["response"]) == [1.2, 0.6, 0.0]
    with pytest.raises(WaveformError, match="fields"):
        read_table(path, names=["forced", "response", "extra"])
    path.write_text(" 1.0 0\n 0.5 0.6\n")
    with pytest.raises(WaveformError, match="increasing"):
        read_table(path, names=["forced", "response"])


def test_readers_reject_missing_and_garbled_files(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(clk)\n 0 0\n 1e-9 nan?\n")
    with pytest.raises(WaveformError):
        read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(clk)\n 0 0 0\n")
    with pytest.raises(WaveformError):
        read_table(short)
    raw = tmp_path / "cut.raw"
    raw.write_text("No. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\t1\n 1\t1e-9\n")
    with pytest.raises(WaveformError):
        read_raw(raw)
    with pytest.raises(WaveformError):
        load_pattern(tmp_path / "absent.csv")


def test_raw_reader_reads_named_vectors(tmp_path):
    raw = tmp_path / "ok.raw"
    raw.write_text("No. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\t1\n 1\t1e-9\n\t2\n")
    data = read_raw(raw)
    assert list(data["a"]) == [1.0, 2.0]


def test_main_fails_without_waveforms(tmp_path, capsys):
    with pytest.raises(WaveformError):
        main(["--directory", str(tmp_path), "--vdd", "1.2", "--pattern", "benches/macro_pattern.csv"])


def test_errors_counted_only_in_the_chosen_cycles():
    table, pattern = synthetic([0b01, 0b10, 0b01])
    pattern.expects[2] = (2, 0, 0b10)
    assert read_figures(table, pattern, VDD, bits=2, cycles=range(2))["read_errors"] == 0
    assert read_figures(table, pattern, VDD, bits=2, cycles=range(2, 3))["read_errors"] == 2
    pattern.expects[0] = (0, 0, 0b10)
    assert read_figures(table, pattern, VDD, bits=2, cycles=range(2))["read_errors"] == 2


def test_pause_rows_are_read_and_bad_ones_fail(tmp_path):
    pattern_file = tmp_path / "reset_pattern.csv"
    pattern_file.write_text("kind,cycle,word,value\nread,0,0,\nread,1,0,\npause,1,,1000.000\n"
                            "expect,0,0,0x0001\nend_ns,,,1025.0\n")
    assert load_pattern(pattern_file).pauses == {1: pytest.approx(1e-6)}
    pattern_file.write_text("kind,cycle,word,value\nread,0,0,\npause,x,,1000\nend_ns,,,25.0\n")
    with pytest.raises(WaveformError):
        load_pattern(pattern_file)


def test_reset_reads_after_the_stop_count_apart(tmp_path, capsys):
    table, _ = synthetic([0b01, 0b10, 0b01], bits=16)
    rows = ("read,0,0,\nread,1,0,\nread,2,0,\npause,2,,0\n"
            "expect,0,0,0x0001\nexpect,1,0,0x0001\nexpect,2,0,0x0001\n")
    out = reset_figures(tmp_path, capsys, table, rows)
    assert "corrupted_bits = 2" in out
    assert "idle_read_errors = 0" in out
    assert "abort_read_errors" not in out
    out = reset_figures(tmp_path, capsys, table, rows.replace("expect,2,0,0x0001", "expect,2,0,0x0002")
                        .replace("expect,1,0,0x0001", "expect,1,0,0x0002"))
    assert "corrupted_bits = 0" in out
    assert "idle_read_errors = 2" in out


def paused_clock(pause_before, pause=20e-9, cycles=3, period=10e-9):
    """Clock edges at 5 ns and every period, with a clock stop before one cycle."""
    edges = []
    edge = 5e-9
    for cycle in range(cycles):
        edge += pause if cycle == pause_before else 0.0
        edges.append(edge)
        edge += period
    time = np.arange(0, edge + 20 * STEP, 10 * STEP)
    clock = np.zeros_like(time)
    for start in edges:
        clock = np.maximum(clock, ramp(time, start - 25e-12, 0, VDD) - ramp(time, start + period / 2, 0, VDD))
    pattern = Pattern(cycles=[("read", 0)] * cycles, pauses={pause_before: pause}, end=time[-1])
    return {"time": time, "clk": clock}, pattern


def test_group_energies_window_spans_a_clock_stop():
    table, pattern = paused_clock(pause_before=2)
    table["i(vsupply_array)"] = np.full_like(table["time"], -10e-6)
    energies = group_energies(table, pattern, VDD)
    # from the first edge at 5 ns to one period after the last edge at 45 ns: 50 ns over 3 cycles
    assert energies["array"] == pytest.approx(10e-6 * VDD * 50e-9 / 3, rel=1e-3, abs=0)


def test_group_energies_refuse_a_stop_in_the_first_period():
    table, pattern = paused_clock(pause_before=1)
    table["i(vsupply_array)"] = np.full_like(table["time"], -10e-6)
    with pytest.raises(WaveformError, match="first clock period"):
        group_energies(table, pattern, VDD)


def write_waves(tmp_path, table):
    names = ["time"] + [name for name in table if name != "time"]
    lines = [" ".join(names)]
    for index in range(0, len(table["time"]), 10):
        lines.append(" ".join(f"{table[name][index]:.6e}" for name in names))
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")


def reset_figures(tmp_path, capsys, table, rows):
    pattern_file = tmp_path / "reset_pattern.csv"
    pattern_file.write_text("kind,cycle,word,value\n" + rows + f"end_ns,,,{table['time'][-1] * 1e9:.3f}\n")
    write_waves(tmp_path, table)
    main(["--reset", "--directory", str(tmp_path), "--vdd", str(VDD), "--pattern", str(pattern_file)])
    return capsys.readouterr().out


ABORT_ROWS = ("read,0,0,\nabort,1,0,\nread,2,0,\nread,3,0,\npause,3,,0\n"
              "expect,0,0,0x0001\nexpect,1,0,0x0000\nexpect,2,0,0x0001\nexpect,3,0,0x0001\n")


def test_read_cut_by_reset_counts_apart(tmp_path, capsys):
    table, _ = synthetic([0b01, 0b00, 0b01, 0b01], bits=16)
    out = reset_figures(tmp_path, capsys, table, ABORT_ROWS)
    assert "corrupted_bits = 0" in out
    assert "abort_read_errors = 0" in out
    assert "idle_read_errors = 0" in out
    # dout took the cut read's bit
    table, _ = synthetic([0b01, 0b01, 0b01, 0b01], bits=16)
    out = reset_figures(tmp_path, capsys, table, ABORT_ROWS)
    assert "corrupted_bits = 0" in out
    assert "abort_read_errors = 1" in out
    assert "idle_read_errors = 0" in out


def test_read_cut_before_sense_enable_is_not_unsensed(tmp_path, capsys):
    table, _ = synthetic([0b01, 0b00, 0b01, 0b01], bits=16)
    table["xram.sae"] = np.where((table["time"] > 15e-9) & (table["time"] < 25e-9), 0.0, table["xram.sae"])
    out = reset_figures(tmp_path, capsys, table, ABORT_ROWS)
    assert "abort_read_errors = 0" in out
    # the read after it still needs its own sense enable
    table["xram.sae"] = np.where((table["time"] > 15e-9) & (table["time"] < 35e-9), 0.0, table["xram.sae"])
    out = reset_figures(tmp_path, capsys, table, ABORT_ROWS)
    assert "abort_read_errors = 16" in out


def test_read_cut_after_the_stop_fails(tmp_path, capsys):
    table, _ = synthetic([0b01, 0b00, 0b01, 0b01], bits=16)
    rows = ABORT_ROWS.replace("pause,3,,0", "pause,1,,0")
    with pytest.raises(WaveformError, match="after the clock stop"):
        reset_figures(tmp_path, capsys, table, rows.replace("abort,1,0,", "read,1,0,").replace("read,2,0,", "abort,2,0,"))


def kind_pulses(time, kinds, amplitudes, period=10e-9):
    """A 1 ns current pulse in every cycle, sized by the cycle's kind."""
    current = np.zeros_like(time)
    for cycle, kind in enumerate(kinds):
        start = 6e-9 + cycle * period
        current += ramp(time, start, 0, amplitudes[kind], width=1e-12) - ramp(time, start + 1e-9, 0, amplitudes[kind], width=1e-12)
    return current


@pytest.mark.parametrize("kinds", [["write", "read", "write", "read"], ["read", "write", "read", "write"]])
def test_energies_by_kind_split_reads_from_writes(kinds):
    table, pattern = synthetic([0] * len(kinds))
    pattern.cycles = [(kind, 0) for kind in kinds]
    time = table["time"]
    table["i(vsupply_write)"] = -kind_pulses(time, kinds, {"read": 50e-6, "write": 300e-6})
    table["i(vsupply_array)"] = np.full_like(time, -10e-6)
    energies = energies_by_kind(table, pattern, VDD)
    assert energies["write"]["write"] == pytest.approx(300e-6 * VDD * 1e-9, rel=1e-2, abs=0)
    assert energies["read"]["write"] == pytest.approx(50e-6 * VDD * 1e-9, rel=1e-2, abs=0)
    assert energies["read"]["array"] == pytest.approx(10e-6 * VDD * 10e-9, rel=1e-2, abs=0)
    assert energies["write"]["array"] == pytest.approx(energies["read"]["array"], rel=1e-2, abs=0)


def test_energies_by_kind_skip_idle_cycles():
    kinds = ["read", "idle", "write"]
    table, pattern = synthetic([0] * len(kinds))
    pattern.cycles = [(kind, 0) for kind in kinds]
    table["i(vsupply_rows)"] = -kind_pulses(table["time"], kinds, {"read": 100e-6, "idle": 900e-6, "write": 200e-6})
    energies = energies_by_kind(table, pattern, VDD)
    assert sorted(energies) == ["read", "write"]
    assert energies["read"]["rows"] == pytest.approx(100e-6 * VDD * 1e-9, rel=1e-2, abs=0)


def test_energies_by_kind_refuse_missing_supply_and_clock_stop():
    table, pattern = synthetic([0, 0])
    with pytest.raises(WaveformError, match="supply"):
        energies_by_kind(table, pattern, VDD)
    table, pattern = paused_clock(pause_before=2)
    table["i(vsupply_array)"] = np.full_like(table["time"], -10e-6)
    with pytest.raises(WaveformError, match="clock stop"):
        energies_by_kind(table, pattern, VDD)
