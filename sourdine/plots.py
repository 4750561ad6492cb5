"""Plots of the datasheet, each drawn from the output folder of a named signoff run."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sourdine import decks  # noqa: E402
from sourdine.macro_figures import clock_edges, load_pattern  # noqa: E402
from sourdine.snm import read_curve  # noqa: E402
from sourdine.waveform import WaveformError, read_table  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
WHERE = re.compile(r"^(\w+)(?: temp=(-?[\d.]+))?(?: vdd=[\d.]+)?$")
SIZE = (6.4, 3.6)


def read_values(path, row):
    """{corner: [(temperature, value)]} of one row in a signoff values.csv, sorted by temperature."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    points = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row or not record["value"]:
                continue
            match = WHERE.match(record["where"])
            if not match:
                raise WaveformError(f"{path}: unreadable place {record['where']!r}")
            temperature = float(match.group(2)) if match.group(2) else None
            points.setdefault(match.group(1), []).append((temperature, float(record["value"])))
    if not points:
        raise WaveformError(f"{path}: no values of {row}")
    return {corner: sorted(values, key=lambda point: point[0]) for corner, values in points.items()}


def temperature_panel(axis, points, nominal, ylabel, log=False):
    for corner in CORNERS:
        if corner not in points:
            continue
        values = [(nominal[corner] if temperature is None else temperature, value)
                  for temperature, value in points[corner]]
        values.sort()
        axis.plot([t for t, _ in values], [v for _, v in values], "o-", label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel(ylabel)
    if log:
        axis.set_yscale("log")
    axis.grid(True, alpha=0.3)


def temperature(arguments):
    nominal = {"tt": 27, "ss": -20, "ff": 85, "sf": -20, "fs": -20}
    access = read_values(arguments.corners / "spec" / "values.csv", "access_time")
    leakage = read_values(arguments.leakage / "spec" / "values.csv", "standby_leakage")
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    temperature_panel(left, access, nominal, "read access, clk to dout (ns)")
    left.axhline(4.0, color="grey", linestyle="--", linewidth=1)
    left.legend(fontsize=8)
    temperature_panel(right, leakage, nominal, "standby leakage per bit (nA)", log=True)
    right.axhline(1.0, color="grey", linestyle="--", linewidth=1)
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=100)


def read_waves(arguments):
    table = read_table(arguments.run / "waves.txt")
    pattern = load_pattern(arguments.pattern)
    edge = clock_edges(table, pattern, arguments.vdd)[arguments.cycle]
    time = table["time"]
    window = (time >= edge - 0.5e-9) & (time <= edge + 6e-9)
    shown = (time[window] - edge) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    bit = arguments.bit
    for name, label in (("clk", "clk"), ("xram.sae", "sae"), (f"dout{bit}", f"dout{bit}")):
        top.plot(shown, table[name][window], label=label)
    top.set_ylabel("V")
    top.legend(fontsize=8, ncol=4)
    for side in ("bl", "blb"):
        bottom.plot(shown, table[f"xram.{side}{bit}"][window], label=f"{side}{bit}")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time after the clk pin's edge (ns)")
    bottom.legend(fontsize=8, ncol=4)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=100)


def butterfly(arguments):
    folders = sorted(path for path in arguments.snm.glob(arguments.runs) if path.is_dir())
    if not folders:
        raise WaveformError(f"{arguments.snm}: no run folders matching {arguments.runs}")
    figure, axis = plt.subplots(figsize=(SIZE[1] * 1.2, SIZE[1] * 1.2))
    for folder in folders:
        q, qb_response = read_curve(folder / "snm_force_q.txt")
        qb, q_response = read_curve(folder / "snm_force_qb.txt")
        axis.plot(q, qb_response, color="tab:blue", linewidth=0.5, alpha=0.5)
        axis.plot(q_response, qb, color="tab:red", linewidth=0.5, alpha=0.5)
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_aspect("equal")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=100)


def codes(arguments):
    log = arguments.trim / "command.log"
    if not log.is_file():
        raise WaveformError(f"{log}: no such file")
    names = [f"{kind}_code{code}{unit}" for code in range(8)
             for kind, unit in (("diff", "_mv"), ("model_diff", "_mv"), ("model_log10_errors", ""))]
    figures = decks.figures(log.read_text(), names)
    code = np.arange(8)
    transistor = [figures[f"diff_code{k}_mv"] for k in code]
    model = [figures[f"model_diff_code{k}_mv"] for k in code]
    errors = [figures[f"model_log10_errors_code{k}"] for k in code]
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    left.plot(code, model, "-", label="model")
    left.plot(code, transistor, "o", label="transistors")
    left.axhline(100, color="grey", linestyle="--", linewidth=1)
    left.set_xlabel("trim code")
    left.set_ylabel("bitline differential at sense enable (mV)")
    left.legend(fontsize=8)
    right.plot(code, errors, "o-")
    right.axhline(-6, color="grey", linestyle="--", linewidth=1)
    right.set_xlabel("trim code")
    right.set_ylabel("log10 of wrong bits a march, model")
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("temperature", help="access time and leakage against temperature")
    command.add_argument("--corners", type=Path, required=True, help="signoff output folder of the corner run")
    command.add_argument("--leakage", type=Path, required=True, help="signoff output folder of the leakage sweep")
    command.set_defaults(handler=temperature)
    command = commands.add_parser("read", help="one read's waveforms")
    command.add_argument("--run", type=Path, required=True, help="a macro run folder with waves.txt")
    command.add_argument("--pattern", type=Path, default=Path("benches/macro_pattern.csv"))
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--cycle", type=int, default=0)
    command.add_argument("--bit", type=int, default=1)
    command.set_defaults(handler=read_waves)
    command = commands.add_parser("butterfly", help="read butterfly curves of the snm samples")
    command.add_argument("--snm", type=Path, required=True, help="the spec/snm folder of a signoff run")
    command.add_argument("--runs", default="ss_temp_-20_sample_*")
    command.set_defaults(handler=butterfly)
    command = commands.add_parser("codes", help="differential and error rate against the trim code")
    command.add_argument("--trim", type=Path, required=True, help="a trim run folder with command.log")
    command.set_defaults(handler=codes)
    for command in commands.choices.values():
        command.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    arguments.handler(arguments)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveformError, decks.DeckError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
