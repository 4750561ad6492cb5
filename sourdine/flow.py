"""Take sourdine_ctrl through the kit's stock OpenROAD flow and print its slack and routing figures."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "sourdine_ctrl"
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
# the last stage writes the final database and its extraction
TARGET = "finish"
FLOW_VARIABLES = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES")

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
UNANNOTATED = re.compile(r"^unannotated nets (\d+)\s*$")
DRT_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
FLIP_FLOP = re.compile(r"sg13g2_s?df\w*$")
VERILOG_PORT = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;")
VERILOG_CELL = re.compile(r"^\s*(sg13g2_\w+)\s+\S+\s*\(")
ELAPSED = re.compile(
    r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. CPU time: user " + NUMBER + " sys " + NUMBER
)


class FlowError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def worst_slack(text, where="timing report"):
    """Worst of setup (with recovery) and hold (with removal) in one corner's report."""
    lines = text.splitlines()
    try:
        start = lines.index("check_setup begin")
        end = lines.index("check_setup end", start)
    except ValueError:
        raise FlowError(f"{where}: no check_setup section") from None
    complaints = [line for line in lines[start + 1:end] if line.strip()]
    if complaints:
        raise FlowError(f"{where}: check_setup reports {complaints[0].strip()}")

    unannotated = [int(match.group(1)) for match in map(UNANNOTATED.match, lines) if match]
    if len(unannotated) != 1:
        raise FlowError(f"{where}: no single count of unannotated nets")
    if unannotated[0]:
        raise FlowError(f"{where}: {unannotated[0]} nets have no parasitics")

    slacks = {}
    for line in lines:
        match = WORST_SLACK.match(line)
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"{where}: worst slack {kind} given twice")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"{where}: worst slack {kind} reads '{value}'") from None
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"{where}: worst slack {kind} is {value}, so no path was timed")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{where}: no worst slack {kind}")
    return min(slacks["max"], slacks["min"]), slacks


def route_violations(log_text, drc_report_text):
    """Violations left by the detailed router, from its log, checked against its report."""
    counts = DRT_VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    final = int(counts[-1])
    listed = sum(1 for line in drc_report_text.splitlines() if DRC_ENTRY.match(line))
    if listed != final:
        raise FlowError(f"the detailed routing log ends at {final} violations, its report lists {listed}")
    return final


def spice_interface(text):
    """Ports and flip-flop count of the design's subcircuit, as the macro simulates it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, flops, inside = None, 0, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == DESIGN:
            if ports is not None:
                raise FlowError(f"the netlist defines {DESIGN} twice")
            ports = [port for port in words[2:] if port.lower() not in ("vdd", "vss")]
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and FLIP_FLOP.match(words[-1]):
            flops += 1
    if ports is None:
        raise FlowError(f"the netlist has no subcircuit {DESIGN}")
    return sorted(ports), flops


def verilog_interface(text):
    """Ports, with bus bits named as in the SPICE netlist (addr0), and flip-flop count of the routed block."""
    ports, flops = [], 0
    for line in text.splitlines():
        match = VERILOG_PORT.match(line)
        if match:
            _, high, low, name = match.groups()
            if high is None:
                ports.append(name)
            else:
                high, low = int(high), int(low)
                ports += [f"{name}{bit}" for bit in range(min(high, low), max(high, low) + 1)]
            continue
        match = VERILOG_CELL.match(line)
        if match and FLIP_FLOP.match(match.group(1)):
            flops += 1
    if not ports:
        raise FlowError("the routed netlist has no ports")
    return sorted(ports), flops


def compare_interfaces(simulated, routed):
    simulated_ports, simulated_flops = simulated
    routed_ports, routed_flops = routed
    if simulated_ports != routed_ports:
        only_simulated = sorted(set(simulated_ports) - set(routed_ports))
        only_routed = sorted(set(routed_ports) - set(simulated_ports))
        raise FlowError(f"ports differ: only simulated {only_simulated}, only routed {only_routed}")
    if simulated_flops != routed_flops:
        raise FlowError(f"the simulated netlist has {simulated_flops} flip-flops, the routed block {routed_flops}")
    if not routed_flops:
        raise FlowError("the routed block has no flip-flops")
    return len(routed_ports), routed_flops


def step_times(log_dir):
    """Wall and CPU seconds of each flow step, from the closing line of its log."""
    steps = []
    for path in sorted(Path(log_dir).glob("*.log")):
        for line in reversed(path.read_text(errors="replace").splitlines()):
            match = ELAPSED.match(line)
            if match:
                hours, minutes, seconds, user, system = match.groups()
                wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
                steps.append((path.stem, wall, float(user) + float(system)))
                break
    return steps


def flow_variables(flow_home, work):
    command = ["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    command += [f"print-{name}" for name in FLOW_VARIABLES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"make print- failed: {result.stderr.strip()[-500:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            values[name] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def run_flow(flow_home, work):
    log = work / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", TARGET]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow stopped:\n" + "\n".join(tail))


def run_timing(corner, liberty, variables, work):
    results = Path(variables["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    for path in liberty:
        if not Path(path).is_file():
            raise FlowError(f"Liberty {path} is missing")
    if len(liberty) != 1:
        raise FlowError(f"the {corner} corner has {len(liberty)} Liberty files, the timing script reads one")
    environment = dict(
        os.environ,
        SOURDINE_LIBERTY=liberty[0],
        SOURDINE_ODB=str(results / "6_final.odb"),
        SOURDINE_SPEF=str(results / "6_final.spef"),
        SOURDINE_SDC=variables["SDC_FILE"],
    )
    report = work / f"timing_{corner}.rpt"
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(TIMING_SCRIPT)]
    with open(report, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode:
        tail = report.read_text(errors="replace").splitlines()[-10:]
        raise FlowError(f"timing at the {corner} corner stopped:\n" + "\n".join(tail))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sourdine.flow", description=__doc__)
    parser.add_argument(
        "--netlist", type=Path,
        default=os.environ.get("SIGNOFF_NETLIST", ROOT / "cells" / f"{DESIGN}.sp"),
        help="SPICE netlist of the block as the macro simulates it (default: $SIGNOFF_NETLIST, else cells/)",
    )
    parser.add_argument(
        "--work", type=Path,
        help="folder for the flow's results, emptied first (default: $SIGNOFF_DIR/flow, else build/flow)",
    )
    args = parser.parse_args(argv)
    if args.work:
        work = args.work
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"not on the path: {', '.join(missing)}")
        simulated = spice_interface(read_text(args.netlist, "netlist"))
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not point at the stock flow")

        # stale results must never be read, and only a folder of an earlier run is emptied
        if work.exists():
            if any(work.iterdir()) and not (work / "flow.log").is_file():
                raise FlowError(f"{work} holds something other than an earlier flow run")
            shutil.rmtree(work)
        work.mkdir(parents=True)

        variables = flow_variables(flow_home, work)
        run_flow(flow_home, work)

        # the routed block must be the logic that the macro simulates
        results = Path(variables["RESULTS_DIR"])
        routed = verilog_interface(read_text(results / "6_final.v", "routed netlist"))
        ports, flops = compare_interfaces(simulated, routed)
        print(f"the routed block and {args.netlist} agree on {ports} ports and {flops} flip-flops")

        figures = {}
        for corner in CORNERS:
            liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
            report = run_timing(corner, liberty, variables, work)
            worst, slacks = worst_slack(read_text(report, "timing report"), str(report))
            print(f"{corner}: setup {slacks['max']:.4f} ns, hold {slacks['min']:.4f} ns ({report})")
            figures[f"worst_slack_{corner}_ns"] = worst

        reports = Path(variables["REPORTS_DIR"])
        logs = Path(variables["LOG_DIR"])
        violations = route_violations(
            read_text(logs / "5_2_route.log", "detailed routing log"),
            read_text(reports / "5_route_drc.rpt", "detailed routing report"),
        )
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for step, wall, cpu in step_times(logs):
        print(f"step {step}: {wall:.1f} s, {cpu:.1f} s CPU")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing: {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU minutes")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
