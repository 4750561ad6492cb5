import os
import shutil

import pytest

from sourdine import logic_bench

# logic_pass holds the logs of the clean bench and logic_failing those of the planted write fault
CASES = os.path.join(os.path.dirname(__file__), "cases")
MAIN = "sourdine_ram_tb"
RESET = "sourdine_ram_reset_tb"


def case(name):
    return os.path.join(CASES, name)


def copy_case(name, destination):
    for entry in os.listdir(case(name)):
        shutil.copy(os.path.join(case(name), entry), destination)


def test_clean_logs(capsys):
    results = logic_bench.read_logs(case("logic_pass"))
    assert results[MAIN] == {"checks": 12684, "failures": 0}
    assert results[RESET] == {"checks": 13941, "failures": 0, "unknown_outputs": 0}
    assert logic_bench.main(["--logs", case("logic_pass")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["failures = 0", "unknown_outputs = 0", "logic_checks = 26625"]


def test_failures_of_both_benches_add_up(capsys):
    # 2470 in the main bench and 3389 in the reset test, so neither alone nor the larger passes
    results = logic_bench.read_logs(case("logic_failing"))
    assert results[MAIN]["failures"] == 2470
    assert results[RESET]["failures"] == 3389
    assert logic_bench.main(["--logs", case("logic_failing")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 5859" in lines
    assert "unknown_outputs = 9504" in lines


@pytest.mark.parametrize("main_failures, reset_failures", [(3, 11), (11, 3)])
def test_sum_in_both_orders(main_failures, reset_failures):
    results = {
        MAIN: {"checks": 5, "failures": main_failures},
        RESET: {"checks": 5, "failures": reset_failures, "unknown_outputs": 2},
    }
    figures = logic_bench.summary(results)
    assert figures["failures"] == 14
    assert figures["unknown_outputs"] == 2


def test_unknown_outputs_come_from_the_reset_test():
    text = "checks = 40\nfailures = 0\nunknown_outputs = 17\n"
    figures = logic_bench.parse_log(text, logic_bench.BENCHES[RESET])
    assert figures["unknown_outputs"] == 17


@pytest.mark.parametrize("name, match", [
    ("logic_garbled", "garbled"),
    ("logic_missing", "No such file"),
    ("logic_crashed", "did not finish"),
])
def test_bad_logs_fail(name, match, capsys):
    with pytest.raises(logic_bench.BenchError, match=match):
        logic_bench.read_logs(case(name))
    assert logic_bench.main(["--logs", case(name)]) == 1
    assert capsys.readouterr().out == ""


def test_summary_printed_twice_fails():
    text = "checks = 12\nfailures = 0\nfailures = 0\n"
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse_log(text, logic_bench.BENCHES[MAIN])


def test_nothing_checked_fails():
    text = "checks = 0\nfailures = 0\n"
    with pytest.raises(logic_bench.BenchError, match="nothing was compared"):
        logic_bench.parse_log(text, logic_bench.BENCHES[MAIN])


def test_negative_count_fails():
    text = "checks = 12\nfailures = -1\n"
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.parse_log(text, logic_bench.BENCHES[MAIN])


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--folder", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog not found" in captured.err


def test_compile_error_fails(tmp_path, capsys):
    # a copy of the sources with the model cut short
    root = tmp_path / "root"
    for source in logic_bench.SOURCES + [f"{logic_bench.BENCH_FOLDER}/{bench}.sv"
                                         for bench in logic_bench.BENCHES]:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(logic_bench.ROOT, source), root / source)
    model = root / "rtl" / "sourdine_ram.sv"
    model.write_text(model.read_text().replace("endmodule", ""))
    with pytest.raises(logic_bench.BenchError, match="iverilog failed"):
        logic_bench.simulate(tmp_path, root=root)


def test_old_logs_are_not_reused(tmp_path):
    # a failed compile must not leave the figures of an earlier run readable as this run's
    copy_case("logic_pass", tmp_path)
    root = tmp_path / "empty"
    root.mkdir()
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate(tmp_path, root=root)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_logs(tmp_path)
