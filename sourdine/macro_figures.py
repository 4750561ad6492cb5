"""Figures of the macro, power and reset benches from the waveforms that their decks write."""

import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sourdine.waveform import WaveformError, crossings, read_raw, read_table, value_at

BITS = 16
WORDS = 16
SAMPLE_BEFORE_EDGE = 0.1e-9
# storage nodes of the extracted array (xarray.xr0c0_q)
STORAGE_NODE = re.compile(r"xarray\.xr(\d+)c(\d+)_(q|qb)$")
GROUP_SUPPLY = re.compile(r"i\(vsupply_(\w+)\)$")


@dataclass
class Pattern:
    background: dict = field(default_factory=dict)
    cycles: list = field(default_factory=list)
    expects: list = field(default_factory=list)
    pauses: dict = field(default_factory=dict)
    end: float = 0.0


def load_pattern(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    pattern = Pattern()
    with open(path, newline="") as handle:
        for row in csv.reader(handle):
            if not row or row[0].startswith("#") or row[0] == "kind":
                continue
            kind = row[0]
            try:
                if kind == "background":
                    pattern.background[int(row[2])] = int(row[3], 16)
                elif kind in ("read", "write", "idle", "abort"):
                    pattern.cycles.append((kind, int(row[2])))
                elif kind == "pause":
                    pattern.pauses[int(row[1])] = float(row[3]) * 1e-9
                elif kind == "expect":
                    pattern.expects.append((int(row[1]), int(row[2]), int(row[3], 16)))
                elif kind == "end_ns":
                    pattern.end = float(row[3]) * 1e-9
                elif kind == "reset_ns":
                    continue
                else:
                    raise WaveformError(f"{path}: unknown row {row}")
            except (IndexError, ValueError) as error:
                raise WaveformError(f"{path}: bad row {row}: {error}") from None
    if not pattern.cycles or not pattern.end:
        raise WaveformError(f"{path}: no cycles or no end time")
    return pattern


def vector(table, name):
    if name not in table:
        raise WaveformError(f"no vector {name} in the waveforms")
    return table[name]


def clock_edges(table, pattern, vdd):
    edges = crossings(table["time"], vector(table, "clk"), vdd / 2, 1)
    if len(edges) < len(pattern.cycles):
        raise WaveformError(f"{len(edges)} clock edges for {len(pattern.cycles)} cycles")
    return edges


def read_figures(table, pattern, vdd, bits=BITS, bitlines=True, cycles=None):
    """Read errors, access time (s) and smallest bitline differential at sense enable (V), over
    the expected reads of the given cycles (all of them by default)."""
    time = table["time"]
    edges = clock_edges(table, pattern, vdd)
    errors = 0
    access = []
    differential = []
    unsensed = 0
    for cycle, _, value in pattern.expects:
        if cycles is not None and cycle not in cycles:
            continue
        start = edges[cycle]
        end = edges[cycle + 1] if cycle + 1 < len(edges) else pattern.end
        sample = end - SAMPLE_BEFORE_EDGE
        wrong = 0
        for bit in range(bits):
            dout = vector(table, f"dout{bit}")
            expected = (value >> bit) & 1
            level = value_at(time, dout, sample)
            if not (level > 0.8 * vdd if expected else level < 0.2 * vdd):
                wrong += 1
                continue
            if (value_at(time, dout, start) > vdd / 2) != bool(expected):
                times = crossings(time, dout, vdd / 2, 1 if expected else -1)
                times = times[(times > start) & (times < end)]
                if len(times):
                    access.append(times[-1] - start)
        sense = crossings(time, vector(table, "xram.sae"), vdd / 2, 1)
        sense = sense[(sense > start) & (sense < end)]
        if not len(sense) and pattern.cycles[cycle][0] != "abort":
            # a read that never sensed has no bit of its own, whatever dout holds
            unsensed += 1
            errors += bits
            continue
        errors += wrong
        if not bitlines or not len(sense):
            continue
        for bit in range(bits):
            bl = value_at(time, vector(table, f"xram.bl{bit}"), sense[0])
            blb = value_at(time, vector(table, f"xram.blb{bit}"), sense[0])
            # signed by the stored bit: a stored 1 discharges blb, a stored 0 bl
            differential.append(bl - blb if (value >> bit) & 1 else blb - bl)
    return {
        "read_errors": errors,
        "access": max(access) if access else None,
        "bl_diff": min(differential) if differential else None,
        "unsensed_reads": unsensed,
    }


def unset_nodes(raw, vdd, background):
    """Storage nodes at the last point of the raw file that lie between 20% and 80% of vdd or on
    the other side from the background word that the .ic lines stored (a bit of 1 has q high)."""
    nodes = {}
    for name in raw:
        match = STORAGE_NODE.search(name)
        if match:
            nodes[name] = (int(match.group(1)), int(match.group(2)), match.group(3))
    if len(nodes) != 2 * WORDS * BITS:
        raise WaveformError(f"{len(nodes)} storage nodes in the raw file, expected {2 * WORDS * BITS}")
    if sorted(background) != list(range(WORDS)):
        raise WaveformError("the background does not give every word")
    count = 0
    for name, (row, column, side) in nodes.items():
        level = raw[name][-1]
        high = bool((background[row] >> column) & 1) == (side == "q")
        if 0.2 * vdd < level < 0.8 * vdd or (level > vdd / 2) != high:
            count += 1
    return count


def cycle_window(table, pattern, vdd):
    """Samples from the first clock edge to one period after the last cycle's edge, and the number
    of cycles. The edges are the measured ones, so a clock stop lies inside the window."""
    time = table["time"]
    edges = clock_edges(table, pattern, vdd)
    if len(pattern.cycles) < 2:
        raise WaveformError("a window of cycles needs two clock edges to measure the period")
    start = edges[0]
    last = len(pattern.cycles) - 1
    if 1 in pattern.pauses:
        raise WaveformError("the first clock period, which sets the window's last, has a stop")
    stop = edges[last] + (edges[1] - edges[0])
    if stop > time[-1]:
        raise WaveformError("the waveforms end before the last cycle")
    return (time >= start) & (time <= stop), len(pattern.cycles)


def group_energies(table, pattern, vdd):
    """Energy a cycle (J) drawn from each block group's supply, by group name."""
    time = table["time"]
    window, cycles = cycle_window(table, pattern, vdd)
    energies = {}
    for name in table:
        match = GROUP_SUPPLY.match(name)
        if match:
            # a source delivering current has a negative branch current
            charge = np.trapezoid(-table[name][window], time[window])
            energies[match.group(1)] = vdd * charge / cycles
    if not energies:
        raise WaveformError("no block-group supply in the waveforms")
    return energies


def energies_by_kind(table, pattern, vdd):
    """Mean energy (J) of a read and of a write cycle from each block group's supply, as
    {kind: {group: energy}}. A cycle runs from its clock edge to the next one (one period for
    the last), so a clock stop must not follow a counted cycle."""
    time = table["time"]
    edges = clock_edges(table, pattern, vdd)
    if len(pattern.cycles) < 2:
        raise WaveformError("cycles need two clock edges to measure the period")
    if pattern.pauses:
        raise WaveformError("a clock stop would count its idle time to one cycle")
    period = edges[1] - edges[0]
    groups = {match.group(1): name for name in table if (match := GROUP_SUPPLY.match(name))}
    if not groups:
        raise WaveformError("no block-group supply in the waveforms")
    sums = {}
    counts = {}
    for index, (kind, _) in enumerate(pattern.cycles):
        if kind not in ("read", "write"):
            continue
        start = edges[index]
        stop = edges[index + 1] if index + 1 < len(pattern.cycles) else start + period
        if stop > time[-1]:
            raise WaveformError("the waveforms end before the last cycle")
        window = (time >= start) & (time <= stop)
        counts[kind] = counts.get(kind, 0) + 1
        energies = sums.setdefault(kind, {})
        for group, name in groups.items():
            # a source delivering current has a negative branch current
            charge = np.trapezoid(-table[name][window], time[window])
            energies[group] = energies.get(group, 0.0) + vdd * charge
    return {kind: {group: energy / counts[kind] for group, energy in energies.items()}
            for kind, energies in sums.items()}


def average_power(table, pattern, vdd, energies=None):
    """Mean power (W) of the macro, the sum of its group supplies (their energies a cycle, J, if
    already known), from the first clock edge over the cycles."""
    time = table["time"]
    window, cycles = cycle_window(table, pattern, vdd)
    duration = time[window][-1] - time[window][0]
    if energies is None:
        energies = group_energies(table, pattern, vdd)
    return sum(energies.values()) * cycles / duration


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--power", action="store_true")
    mode.add_argument("--reset", action="store_true")
    parser.add_argument("--directory", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--pattern", type=Path)
    arguments = parser.parse_args(argv)
    if arguments.directory is None or arguments.vdd is None:
        parser.error("needs --directory and --vdd, or SIGNOFF_DIR and SIGNOFF_VDD")
    bench = "power" if arguments.power else "reset" if arguments.reset else "macro"
    pattern = load_pattern(arguments.pattern or Path("benches") / f"{bench}_pattern.csv")
    table = read_table(arguments.directory / "waves.txt")
    vdd = arguments.vdd
    if bench == "reset":
        # reads up to a read cut by reset check the write's reset, the cut read and those up to the
        # first clock stop check the read's reset, and reads after the stop count as reads after a
        # long idle
        stop = min(pattern.pauses, default=len(pattern.cycles))
        aborts = [index for index, (kind, _) in enumerate(pattern.cycles) if kind == "abort"]
        abort = min(aborts, default=stop)
        if abort > stop:
            raise WaveformError("the read cut by reset comes after the clock stop")
        before = read_figures(table, pattern, vdd, bitlines=False, cycles=range(abort))
        print(f"corrupted_bits = {before['read_errors']}")
        if aborts:
            cut = read_figures(table, pattern, vdd, bitlines=False, cycles=range(abort, stop))
            print(f"abort_read_errors = {cut['read_errors']}")
        if pattern.pauses:
            after = read_figures(table, pattern, vdd, bitlines=False, cycles=range(stop, len(pattern.cycles)))
            print(f"idle_read_errors = {after['read_errors']}")
        return 0
    figures = read_figures(table, pattern, vdd, bitlines=bench == "macro")
    print(f"unset_nodes = {unset_nodes(read_raw(arguments.directory / 'first_edge.raw'), vdd, pattern.background)}")
    print(f"read_errors = {figures['read_errors']}")
    if bench == "power":
        energies = group_energies(table, pattern, vdd)
        print(f"avg_power_mw = {average_power(table, pattern, vdd, energies) * 1e3:.5g}")
        for group, energy in sorted(energies.items()):
            print(f"energy_{group}_pj = {energy * 1e12:.4g}")
        return 0
    if figures["access"] is not None:
        print(f"access_ns = {figures['access'] * 1e9:.4g}")
    if figures["unsensed_reads"]:
        # a read with no sense enable had no differential to sense
        print(f"note: sense enable never rose in {figures['unsensed_reads']} reads")
        print("bl_diff_mv = 0")
    elif figures["bl_diff"] is not None:
        print(f"bl_diff_mv = {figures['bl_diff'] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
