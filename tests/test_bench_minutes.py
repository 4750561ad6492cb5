import importlib.util
import os
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("bench_minutes", HERE.parent / ".ci" / "bench_minutes.py")
bench_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_minutes)


def run_folder(root, path, start, end, log="run.log"):
    folder = root / path
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (end, end))


def test_minutes_add_up_by_bench(tmp_path):
    run_folder(tmp_path, "sourdine/spec/macro/ss", 1000, 1000 + 600)
    run_folder(tmp_path, "sourdine/spec/macro/ff", 2000, 2000 + 120)
    run_folder(tmp_path, "sourdine/spec/nwl/tt", 3000, 3000 + 30)
    minutes, runs = bench_minutes.bench_minutes(tmp_path)
    assert minutes["sourdine/spec/macro"] == pytest.approx(12.0)
    assert minutes["sourdine/spec/nwl"] == pytest.approx(0.5)
    assert runs == {"sourdine/spec/macro": 2, "sourdine/spec/nwl": 1}


def test_command_benches_count_beside_decks(tmp_path):
    run_folder(tmp_path, "sourdine/spec/trim/ss", 1000, 1000 + 1200, log="command.log")
    run_folder(tmp_path, "sourdine/spec/macro/ss", 1000, 1000 + 600)
    minutes, runs = bench_minutes.bench_minutes(tmp_path)
    assert minutes["sourdine/spec/trim"] == pytest.approx(20.0)
    assert minutes["sourdine/spec/macro"] == pytest.approx(10.0)
    (tmp_path / "sourdine/spec/trim/ss/command.log").unlink()
    with pytest.raises(ValueError):
        bench_minutes.bench_minutes(tmp_path)


def test_a_run_without_log_fails(tmp_path):
    run_folder(tmp_path, "sourdine/spec/macro/ss", 1000, 1600)
    (tmp_path / "sourdine/spec/macro/ss/run.log").unlink()
    with pytest.raises(ValueError):
        bench_minutes.bench_minutes(tmp_path)


def test_a_log_older_than_its_command_fails(tmp_path):
    run_folder(tmp_path, "sourdine/spec/macro/ss", 1600, 1000)
    with pytest.raises(ValueError):
        bench_minutes.bench_minutes(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_minutes.bench_minutes(tmp_path)
    assert bench_minutes.main(["bench_minutes", str(tmp_path)]) == 1
