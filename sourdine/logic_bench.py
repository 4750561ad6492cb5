import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sourdine_ctrl.sv", "rtl/sourdine_ram.sv"]
BENCH_FOLDER = "tests/logic"

# summary lines that each testbench must print once
BENCHES = {
    "sourdine_ram_tb": ("checks", "failures"),
    "sourdine_ram_reset_tb": ("checks", "failures", "unknown_outputs"),
}


class BenchError(RuntimeError):
    pass


def log_path(folder, bench):
    return Path(folder) / f"{bench}.log"


def parse_log(text, names, source="log"):
    """Return {name: count} for the summary lines of names, each printed exactly once."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        name = next((name for name in names if re.match(rf"{name}\b", line)), None)
        if name is None:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if not match:
            raise BenchError(f"{source}: garbled summary line: {line!r}")
        if name in figures:
            raise BenchError(f"{source}: {name} printed twice")
        figures[name] = int(match.group(1))

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)} line; the run did not finish")
    if figures["checks"] == 0:
        raise BenchError(f"{source}: checks = 0, so nothing was compared")
    return figures


def read_logs(folder):
    """Figures of every testbench from the logs in folder."""
    results = {}
    for bench, names in BENCHES.items():
        path = log_path(folder, bench)
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"{path}: {error.strerror}") from None
        results[bench] = parse_log(text, names, str(path))
    return results


def summary(results):
    failures = sum(figures["failures"] for figures in results.values())
    unknown_outputs = results["sourdine_ram_reset_tb"]["unknown_outputs"]
    checks = sum(figures["checks"] for figures in results.values())
    return {"failures": failures, "unknown_outputs": unknown_outputs, "logic_checks": checks}


def simulate(folder, root=ROOT):
    """Compile and run every testbench in folder, leaving a log of each."""
    folder = Path(folder).resolve()
    for bench in BENCHES:
        log_path(folder, bench).unlink(missing_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")

    for bench in BENCHES:
        binary = folder / f"{bench}.vvp"
        testbench = f"{BENCH_FOLDER}/{bench}.sv"

        # the rtl has no timescale of its own and no delays, so it takes the testbench's
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", str(binary),
                   testbench, *SOURCES]
        compiled = subprocess.run(command, cwd=root, capture_output=True, text=True)
        (folder / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed on {bench}:\n{compiled.stderr.strip()}")

        run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
        log_path(folder, bench).write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"vvp exited with {run.returncode} on {bench}:\n{run.stdout.strip()}")

    return read_logs(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sourdine.logic_bench",
        description="Run the Icarus testbenches of sourdine_ram and print failures and unknown_outputs.",
    )
    parser.add_argument(
        "--folder", default=os.environ.get("SIGNOFF_DIR"),
        help="working folder (default: $SIGNOFF_DIR, else a new temporary folder)",
    )
    parser.add_argument(
        "--logs", metavar="FOLDER",
        help="read the logs already in FOLDER and run nothing",
    )
    args = parser.parse_args(argv)

    try:
        if args.logs:
            results = read_logs(args.logs)
        else:
            folder = args.folder or tempfile.mkdtemp(prefix="logic_bench_")
            os.makedirs(folder, exist_ok=True)
            results = simulate(folder)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name, value in summary(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
