"""Read-path model of the macro: bitline differential at sense enable, read error rate and access
time against the trim code, fitted to block decks at the corner that signoff runs."""

import argparse
import json
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from sourdine import decks
from sourdine.macro_figures import Pattern, load_pattern, read_figures
from sourdine.waveform import WaveformError, crossings, read_table, value_at

CODES = 8
CELLS = 256
# a code reads error-free when one march is expected to return at most this many wrong bits, which
# puts the combined spread at about 5.9 sigma below the differential
ERROR_FREE_BITS = 1e-6
# offset mean and sigma and the spread of the read current are taken at their one-sided 90 %
# confidence bounds over the samples drawn, never at the point estimate, so that a small sample
# count cannot make the trim optimistic
CONFIDENCE = 0.90
ACCESS_LIMIT = 4.0e-9

OFFSET_SAMPLES = 32
OFFSET_RANGE = 0.064
OFFSET_HALVINGS = 7
CELL_SAMPLES = 64
SEED = 1

# step limits of the transient decks, each at trapezoidal integration and a truncation tolerance of
# 0.5; halving every one moved the taps by at most 6.3 ps (tt) and 12.3 ps (ss), sense enable of the
# read-path deck by 5.6 and 12.8 ps, the model's differential at any code by at most 2.6 and 0.8 mV,
# and no offset sample (the model command at tt, 1.2 V, 27 C and at ss, 1.08 V, -20 C)
STEPS = {"delay": 50e-12, "read_path": 50e-12, "offset": 50e-12, "macro": 400e-12}
READ_WINDOW = 0.2e-9
KICK_LEVEL = -0.1
MACRO_END = 15e-9


class ModelError(RuntimeError):
    pass


@dataclass
class Spread:
    """Sample statistics of a quantity and their one-sided confidence bounds."""

    mean: float
    sigma: float
    count: int

    @classmethod
    def of(cls, values):
        values = np.asarray(values, dtype=float)
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise ModelError(f"a spread needs at least two finite samples, got {values.tolist()}")
        return cls(float(values.mean()), float(values.std(ddof=1)), int(values.size))

    def mean_bounds(self, confidence=CONFIDENCE):
        half = stats.t.ppf(confidence, self.count - 1) * self.sigma / math.sqrt(self.count)
        return self.mean - half, self.mean + half

    def sigma_bound(self, confidence=CONFIDENCE):
        return self.sigma * math.sqrt((self.count - 1) / stats.chi2.ppf(1 - confidence, self.count - 1))


@dataclass
class ReadPath:
    """Parameters of the read path at one corner. Times are seconds, with the sense-enable times
    of the delay line (taps) measured from its start and the rest from the clock edge of the read
    path deck, which runs at the code named here."""

    taps: list
    code: int
    sense: float
    start: float
    charge: float
    current: float
    line: float
    coupling: float
    wrong_way: float = 0.0
    cell: Spread = None
    offset: Spread = None

    def __post_init__(self):
        if len(self.taps) != CODES or not all(map(math.isfinite, self.taps)):
            raise ModelError(f"the delay line gives {len(self.taps)} taps, expected {CODES} finite ones")
        if not 0 <= self.code < CODES:
            raise ModelError(f"code {self.code} is not a trim code")
        if not (self.line > 0 and self.current > 0):
            raise ModelError("the line load and the read current must be positive")

    # bitline differential

    @property
    def capacitance(self):
        # a charge drawn from one line of a coupled pair splits them by charge over the sum
        return self.line + self.coupling

    @property
    def slew(self):
        return self.current / self.capacitance

    def sense_time(self, code):
        return self.sense + self.taps[code] - self.taps[self.code]

    def window(self, code):
        """Time from the development start to sense enable."""
        return self.sense_time(code) - self.start

    @property
    def lag(self):
        """Differential lost to the wrong-way start and the fall of NWL, against a full slew from
        the development start."""
        return self.slew * (self.sense - self.start) - self.charge / self.capacitance

    def differential(self, code):
        return self.slew * self.window(code) - self.lag

    # read errors

    def differential_sigma(self, code, bounded=True):
        sigma = self.cell.sigma_bound() if bounded else self.cell.sigma
        return sigma / self.cell.mean * max(self.differential(code), 0.0)

    def spreads(self, code, bounded=True):
        """Offset mean bounds (low, high) and the combined sigma of offset and differential, at the
        confidence bounds or, where bounded is false, at the point estimates."""
        low, high = self.offset.mean_bounds() if bounded else (self.offset.mean, self.offset.mean)
        offset = self.offset.sigma_bound() if bounded else self.offset.sigma
        return low, high, math.hypot(offset, self.differential_sigma(code, bounded))

    def log10_read_errors(self, code, bounded=True):
        """log10 of the wrong bits expected in one march: every cell read as 0 and as 1."""
        low, high, total = self.spreads(code, bounded)
        return log10_march_errors(self.differential(code), high, low, total)

    def margin(self, code, bounded=True):
        """Differential beyond the offset of the worse polarity, in combined sigma."""
        low, high, total = self.spreads(code, bounded)
        return min(self.differential(code) - high, self.differential(code) + low) / total

    def error_free(self, code, bounded=True):
        return self.log10_read_errors(code, bounded) <= math.log10(ERROR_FREE_BITS)


def log10_march_errors(differential, mean_high, mean_low, sigma, cells=CELLS):
    """log10 of the expected wrong bits when each of cells is read as 0 and as 1.

    The offset is v(blb) - v(bl) where the decision flips. A stored 0 pulls bl down by the
    differential and reads wrong when the offset lies above it; a stored 1 pulls blb down and reads
    wrong when the offset lies below minus the differential. Each polarity takes the bound of the
    mean that hurts it."""
    if not sigma > 0:
        raise ModelError("the spread of offset and differential must be positive")
    zero = stats.norm.logsf((differential - mean_high) / sigma)
    one = stats.norm.logsf((differential + mean_low) / sigma)
    return float((np.logaddexp(zero, one) + math.log(cells)) / math.log(10))


def trim_code(error_free):
    """The tester's procedure: the earliest error-free code plus one code of guard band, at most 7;
    8 when no code reads error-free."""
    for code, ok in enumerate(error_free):
        if ok:
            return min(code + 1, CODES - 1)
    return CODES


def access_times(read_access, model):
    """Access of every code from the transistor read at the model's code plus the tap differences."""
    return [read_access + model.taps[code] - model.taps[model.code] for code in range(CODES)]


# block decks

def steps(halve=False):
    return {name: limit / 2 if halve else limit for name, limit in STEPS.items()}


def spice_time(seconds):
    return f"{seconds * 1e12:.6g}p"


def delay_taps(setting, directory, step):
    text = decks.fill("model_delay.sp", {"STEP": spice_time(step)})
    return taps_from_log(decks.run(decks.assemble(text, setting.header, setting.netlist), directory, "delay"))


def taps_from_log(text):
    """Start-to-sae delay (s) of every code from the delay deck's log; they must grow with the code."""
    names = [f"delay_code{code}_ns" for code in range(CODES)]
    values = decks.figures(text, names)
    taps = [values[name] * 1e-9 for name in names]
    if not all(later > earlier for earlier, later in zip(taps, taps[1:])):
        raise ModelError(f"the delay line's taps do not grow with the code: {taps}")
    return taps


def nodesets(words, prefix="xarray", joint="_"):
    lines = []
    for row, word in enumerate(words):
        for column in range(16):
            high = (word >> column) & 1
            lines.append(f".nodeset v({prefix}.xr{row}c{column}{joint}q)={'{vdd}' if high else 0}")
    return "\n".join(lines)


def line_load(setting, directory):
    words = [0xAAAA if row % 2 else 0x5555 for row in range(16)]
    text = decks.fill("model_line.sp", {"NODESETS": nodesets(words), "ROOT": decks.ROOT})
    return line_from_log(decks.run(decks.assemble(text, setting.header, setting.netlist), directory, "line"))


def line_from_log(text):
    """Own capacitance of bl0 and its coupling to blb0 (F) from the line deck's log."""
    values = decks.figures(text, ["line_ff", "coupling_ff"])
    line, coupling = values["line_ff"] * 1e-15, values["coupling_ff"] * 1e-15
    if not 0 < coupling < line:
        raise ModelError(f"line load {line} F with coupling {coupling} F is not a line pair")
    return line, coupling


def development(table, vdd):
    """Development of the read path deck's held lines, from its waveforms: times (s) from the clock
    edge, and the net charge (C) and current (A) of the worse of the two cells at sense enable."""
    time = table["time"]
    half = vdd / 2

    def first(name, level, direction, after):
        found = crossings(time, _vector(table, name), level, direction)
        found = found[found > after]
        if not len(found):
            raise ModelError(f"{name} never crosses {level:.3g} V {'rising' if direction > 0 else 'falling'}")
        return float(found[0])

    edge = first("clk", half, 1, 0.0)
    sense = first("sae", half, 1, edge)
    wordline = first("wl", half, 1, edge)
    isolation = first("develop_n", half, -1, edge)
    kick = first("nwl", KICK_LEVEL, -1, wordline)
    if not wordline < kick < sense:
        raise ModelError("the kick does not fall between WL rising and sense enable")
    start = max(wordline, isolation)

    # cell 0 stores 0 and draws from bl0, cell 1 stores 1 and draws from blb1
    nets = [_charge(time, _vector(table, "i(vread0)") - _vector(table, "i(vreadb0)")),
            _charge(time, _vector(table, "i(vreadb1)") - _vector(table, "i(vread1)"))]
    at_sense = [float(np.interp(sense, time, net)) for net in nets]
    worse = int(np.argmin(at_sense))
    net = nets[worse]
    before = float(np.interp(sense - READ_WINDOW, time, net))
    current = (at_sense[worse] - before) / READ_WINDOW
    window = (time >= start) & (time <= kick)
    wrong_way = float(min(0.0, net[window].min())) if window.any() else 0.0
    return {"edge": edge, "sense": sense - edge, "start": start - edge, "wordline": wordline - edge,
            "isolation": isolation - edge, "kick": kick - edge, "charge": at_sense[worse],
            "current": current, "wrong_way_charge": wrong_way, "cell": worse,
            "nwl": value_at(time, _vector(table, "nwl"), sense)}


def _vector(table, name):
    if name not in table:
        raise ModelError(f"no vector {name} in the waveforms")
    values = table[name]
    if not np.all(np.isfinite(values)):
        raise ModelError(f"vector {name} is not finite")
    return values


def _charge(time, current):
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])


def read_path(setting, directory, code, step):
    text = decks.fill("model_read_path.sp", {"ROOT": decks.ROOT, "CODE": code, "STEP": spice_time(step),
                                             "OUT": "read_path.txt"})
    decks.run(decks.assemble(text, setting.header, setting.netlist), directory, "read_path")
    return development(read_table(Path(directory) / "read_path.txt"), setting.vdd)


def cell_currents(setting, directory, nwl, count=CELL_SAMPLES, seed=SEED):
    """Read current (A) of count cells, each its own mismatch draw at the given NWL level."""
    cells, prints = [], []
    for index in range(count):
        stored = index % 2
        cells += [f"vread{index} line bl{index} 0", f"vreadb{index} line blb{index} 0",
                  f"xcell{index} bl{index} blb{index} wl nwl vdd 0 bitcell",
                  f".nodeset v(xcell{index}.q)={'{vdd}' if stored else 0} v(xcell{index}.qb)={0 if stored else '{vdd}'}"]
        read = f"i(vreadb{index})" if stored else f"i(vread{index})"
        prints += [f"let read{index} = {read}", f'echo "read{index} = $&read{index}"']
    text = decks.fill("model_cells.sp", {"NWL": f"{nwl:.6g}", "CELLS": "\n".join(cells), "PRINTS": "\n".join(prints)})
    header = Path(directory) / "sample_header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(decks.sample_header(setting.header.read_text(), seed))
    log = decks.run(decks.assemble(text, header, setting.netlist), directory, "cells")
    values = decks.figures(log, [f"read{index}" for index in range(count)])
    currents = np.array([values[f"read{index}"] for index in range(count)])
    if not np.all(currents > 0):
        raise ModelError("a cell drew no read current from its line")
    return currents


def search_offsets(decide, count, span=OFFSET_RANGE, halvings=OFFSET_HALVINGS, widenings=2):
    """Trip point of each of count comparators by bisection; decide(levels) returns for each level
    whether that comparator still reads 1 (its offset lies above the level).

    The search starts over [-span, span]. A comparator whose trip point lies past an end is searched
    again from that end to four times as far out, so that a badly unbalanced amplifier still gives
    a figure; one that never trips within widenings of that is an error."""
    low = np.full(count, -span)
    high = np.full(count, span)
    limit = np.full(count, span)
    steps = halvings
    for _ in range(widenings + 1):
        for _ in range(steps):
            middle = (low + high) / 2
            above = np.asarray(decide(middle), dtype=bool)
            if above.shape != (count,):
                raise ModelError(f"{above.size} decisions for {count} comparators")
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        upper = high >= limit
        lower = low <= -limit
        if not (upper | lower).any():
            return (low + high) / 2
        low = np.where(upper, limit, np.where(lower, -4 * limit, low))
        high = np.where(upper, 4 * limit, np.where(lower, -limit, high))
        limit = np.where(upper | lower, 4 * limit, limit)
        steps = halvings + 2
    outside = np.nonzero((high >= limit) | (low <= -limit))[0].tolist()
    raise ModelError(f"offsets of samples {outside} lie outside +-{limit.max() * 1e3:g} mV")


def offsets(setting, directory, step, count=OFFSET_SAMPLES, seed=SEED):
    """Input offset (V) of count amplifiers with their latches, each its own mismatch draw."""
    header = Path(directory) / "sample_header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(decks.sample_header(setting.header.read_text(), seed))
    saves = " ".join(f"v(x{index}.q) v(x{index}.qb) v(x{index}.dout)" for index in range(count))
    measures = []
    for index in range(count):
        measures += [f"meas tran q{index} find v(x{index}.q) at=4.9n",
                     f"meas tran qb{index} find v(x{index}.qb) at=4.9n",
                     f"meas tran dout{index} find v(x{index}.dout) at=4.95n"]
    runs = []

    def decide(levels):
        samples = "\n".join(f"x{index} restore_source develop_source sae_source rst_source vdd vss vbench "
                            f"offset_sample dv={level:.6e}" for index, level in enumerate(levels))
        text = decks.fill("model_offset.sp", {"SAMPLES": samples, "SAVES": saves, "STEP": spice_time(step),
                                              "MEASURES": "\n".join(measures)})
        log = decks.run(decks.assemble(text, header, setting.netlist), directory, f"offset{len(runs)}")
        runs.append(log)
        values = decks.figures(log, [f"{name}{index}" for index in range(count) for name in ("q", "qb", "dout")])
        return [_decision(values[f"q{index}"], values[f"qb{index}"], values[f"dout{index}"], setting.vdd, index)
                for index in range(count)]

    return search_offsets(decide, count)


def _decision(q, qb, dout, vdd, index):
    """Whether an amplifier read 1 (dout high), after checking that it split and that dout agrees."""
    reads_one = dout > vdd / 2
    if abs(q - qb) < 0.8 * vdd or 0.1 * vdd < dout < 0.9 * vdd or (q > qb) != reads_one:
        raise ModelError(f"offset sample {index} did not decide cleanly (q {q:.3g} V, qb {qb:.3g} V, dout {dout:.3g} V)")
    return reads_one


def production_code():
    text = (decks.BENCHES / "trim_code.inc").read_text()
    match = re.search(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise ModelError("benches/trim_code.inc holds no trim_code")
    return int(match[1])


def macro_read(setting, directory, step):
    """The first read of the macro bench (word 1 from the worst inner-node state, extracted array,
    committed code) on transistors: errors, access (s) and smallest differential (V)."""
    text = decks.fill("model_macro.sp", {"ROOT": decks.ROOT, "HARNESS": decks.macro_harness(), "STEP": spice_time(step),
                                         "END": spice_time(MACRO_END)})
    decks.run(decks.assemble(text, setting.header, setting.netlist), directory, "macro")
    pattern = load_pattern(decks.BENCHES / "macro_pattern.csv")
    first = Pattern(background=pattern.background, cycles=pattern.cycles[:1],
                    expects=[expect for expect in pattern.expects if expect[0] == 0], end=MACRO_END)
    try:
        found = read_figures(read_table(Path(directory) / "macro.txt"), first, setting.vdd)
    except WaveformError as error:
        raise ModelError(f"macro read: {error}") from None
    if found["access"] is None or found["bl_diff"] is None:
        raise ModelError("the macro read gave no access or no differential")
    return found


def fit(setting, directory, halve=False, code=None):
    """Every block deck at the corner, and the model fitted to them."""
    directory = Path(directory)
    limits = steps(halve)
    code = production_code() if code is None else code

    # block decks
    taps = delay_taps(setting, directory, limits["delay"])
    line, coupling = line_load(setting, directory)
    path = read_path(setting, directory, code, limits["read_path"])
    cells = cell_currents(setting, directory, path["nwl"])
    offset = offsets(setting, directory, limits["offset"])

    # fitted model
    model = ReadPath(taps=taps, code=code, sense=path["sense"], start=path["start"], charge=path["charge"],
                     current=path["current"], line=line, coupling=coupling,
                     wrong_way=path["wrong_way_charge"] / (line + coupling),
                     cell=Spread.of(cells), offset=Spread.of(offset))
    samples = {"cell_currents_ua": (cells * 1e6).tolist(), "offsets_mv": (offset * 1e3).tolist()}
    return model, path, samples


def per_code(model):
    return [{"code": code, "differential_mv": model.differential(code) * 1e3, "margin_sigma": model.margin(code),
             "log10_march_errors": model.log10_read_errors(code), "error_free": model.error_free(code)}
            for code in range(CODES)]


def describe(model, path):
    """Parameter figures of the fitted model."""
    low, high = model.offset.mean_bounds()
    return {
        "slew_mv_per_ns": model.slew * 1e-6,
        "read_current_ua": model.current * 1e6,
        "line_ff": model.line * 1e15,
        "line_coupling_ff": model.coupling * 1e15,
        "development_start_ns": model.start * 1e9,
        "kick_ns": path["kick"] * 1e9,
        "sense_ns": model.sense * 1e9,
        "lag_mv": model.lag * 1e3,
        "wrong_way_mv": model.wrong_way * 1e3,
        "code_step_ps": (model.taps[-1] - model.taps[0]) / (CODES - 1) * 1e12,
        "cell_spread_pct": model.cell.sigma / model.cell.mean * 100,
        "cell_spread_bound_pct": model.cell.sigma_bound() / model.cell.mean * 100,
        "offset_mean_mv": model.offset.mean * 1e3,
        "offset_mean_low_mv": low * 1e3,
        "offset_mean_high_mv": high * 1e3,
        "offset_sigma_mv": model.offset.sigma * 1e3,
        "offset_sigma_bound_mv": model.offset.sigma_bound() * 1e3,
    }


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--halve", action="store_true", help="halve every step limit, to check convergence")
    arguments = parser.parse_args(argv)
    setting = decks.Setting.from_environment()
    directory = setting.directory
    model, path, samples = fit(setting, directory, arguments.halve)

    # transistor read at the committed code
    read = macro_read(setting, directory, steps(arguments.halve)["macro"])
    access = access_times(read["access"], model)
    rows = per_code(model)
    for row, time in zip(rows, access):
        row["access_ns"] = time * 1e9
    model_diff = model.differential(model.code)
    error = 100 * abs(model_diff - read["bl_diff"]) / read["bl_diff"]
    within = [code for code in range(CODES) if access[code] <= ACCESS_LIMIT]
    first_free = next((code for code in range(CODES) if model.error_free(code)), CODES)

    # figures, and the record for the datasheet
    figures = describe(model, path)
    figures |= {"bl_diff_model_mv": model_diff * 1e3, "bl_diff_transistor_mv": read["bl_diff"] * 1e3,
                "bl_diff_error_pct": error, "transistor_read_errors": read["read_errors"],
                "transistor_access_ns": read["access"] * 1e9}
    for row in rows:
        figures[f"diff_code{row['code']}_mv"] = row["differential_mv"]
        figures[f"log10_errors_code{row['code']}"] = row["log10_march_errors"]
        figures[f"margin_code{row['code']}_sigma"] = row["margin_sigma"]
        figures[f"access_code{row['code']}_ns"] = row["access_ns"]
    figures["first_error_free_code"] = first_free
    figures["trim_code_model"] = trim_code([row["error_free"] for row in rows])
    figures["trim_code_model_point"] = trim_code([model.error_free(code, bounded=False) for code in range(CODES)])
    figures["last_code_within_4ns"] = max(within) if within else -1
    figures["cpu_minutes"] = cpu_minutes()
    report(figures)

    record = {"corner": setting.corner, "vdd": setting.vdd, "temperature": setting.temperature,
              "production_code": model.code, "steps_s": steps(arguments.halve),
              "offset_samples": OFFSET_SAMPLES, "cell_samples": CELL_SAMPLES, "seed": SEED,
              "confidence": CONFIDENCE, "error_free_bits_a_march": ERROR_FREE_BITS,
              "figures": figures, "codes": rows, "taps_ns": [tap * 1e9 for tap in model.taps],
              "samples": samples}
    (directory / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, decks.DeckError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
