#!/usr/bin/env python3
"""Write the pin stimulus and the expected reads of the macro, power and reset benches."""

import argparse
import csv
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.05
WORDS = 16
BITS = 16
CHECKERBOARD = 0x5555
INVERSE = 0xAAAA
# sense enable comes about 3.64 ns after the clock edge at ss, 1.08 V, -20 C (code 3: 3.35 ns at
# code 1 and about 0.145 ns a code), and about 1.2 ns after it at ff: one reset lands just after it
# at ss, one during the read at ss and tt and just after sense enable at ff
LATE_ABORT_NS = 3.8
EARLY_ABORT_NS = 1.5


def background(odd_words=()):
    return [CHECKERBOARD if word in odd_words else INVERSE for word in range(WORDS)]


def macro_pattern():
    # the background is the inverse of what is written, so every write flips every cell
    # words 1 and 3 are read untouched from the worst inner-node state, one each way
    words = background(odd_words=(3, 5, 15))
    checker = {0: CHECKERBOARD, 5: INVERSE, 10: CHECKERBOARD, 15: INVERSE}
    cycles = [("read", 1, None), ("read", 3, None)]
    cycles += [("write", word, value) for word, value in checker.items()]
    cycles += [("read", word, None) for word in (0, 5, 10, 15)]
    cycles += [("write", word, value ^ 0xFFFF) for word, value in checker.items()]
    # inverse reads in an order that toggles every bit of dout
    cycles += [("read", word, None) for word in (5, 0, 15, 10)]
    return words, cycles, []


def power_pattern():
    words = background(odd_words=(5, 15))
    data = [0x5555, 0xAAAA, 0x33CC, 0xCC33, 0x0FF0, 0xF00F, 0x00FF, 0xFF00]
    cycles = []
    for index, value in enumerate(data):
        word = (5 * index + 3) % WORDS
        cycles.append(("write", word, value))
        cycles.append(("read", word, None))
    return words, cycles, []


def reset_pattern():
    # reset falls while the write to word 5 has its wordline up, and no word but 5 may change
    # two more resets of 1 ns cut reads of words 0 and 10, so dout must read 0 after each;
    # the reads after the clock stop flip every bit of dout
    words = background(odd_words=(5, 15))
    cycles = [("write", 5, INVERSE), ("idle", 0, None), ("read", 0, None), ("read", 1, None),
              ("read", 10, None), ("read", 15, None), ("abort", 0, None), ("abort", 10, None),
              ("read", 10, None), ("read", 15, None), ("read", 0, None)]
    edges = edge_times(cycles, PAUSES["reset"])
    aborts = [index for index, (operation, _, _) in enumerate(cycles) if operation == "abort"]
    reset = [(edges[0] + 1.6, edges[0] + 4.6)]
    for index, after_edge in zip(aborts, (LATE_ABORT_NS, EARLY_ABORT_NS), strict=True):
        reset.append((edges[index] + after_edge, edges[index] + after_edge + 1.0))
    return words, cycles, reset


PATTERNS = {"macro": macro_pattern, "power": power_pattern, "reset": reset_pattern}

# the clock stops this long (ns) before the given cycle, so its read finds the idle rows settled
PAUSES = {"reset": {9: 1000.0}}


def expected_reads(words, cycles):
    memory = list(words)
    reads = []
    for index, (operation, word, value) in enumerate(cycles):
        if operation == "write":
            memory[word] = value
        elif operation == "read":
            reads.append((index, word, memory[word]))
        elif operation == "abort":
            # the reset clears dout, which must not take the cut read's data
            reads.append((index, word, 0))
    return reads


class Waveform:
    def __init__(self, initial):
        self.points = [(0.0, initial)]

    def set(self, time_ns, level):
        if time_ns <= 0:
            self.points = [(0.0, level)]
        elif level != self.points[-1][1]:
            self.points.append((time_ns, self.points[-1][1]))
            self.points.append((time_ns + EDGE_NS, level))

    def pwl(self):
        return " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in self.points)


def edge_times(cycles, pauses):
    """Clock edges (ns) of the cycles, each pause added before its cycle."""
    edges = []
    edge = FIRST_EDGE_NS
    for index in range(len(cycles)):
        edge += pauses.get(index, 0.0)
        edges.append(edge)
        edge += PERIOD_NS
    return edges


def stimulus(cycles, reset, edges, pauses):
    """Pin waveforms for the cycles, clocked at the given edges (ns); pauses maps a cycle to the
    clock stop before it."""
    pins = {name: Waveform(0) for name in ["clk", "rst_n", "ce", "we"]}
    pins.update({f"addr{bit}": Waveform(0) for bit in range(4)})
    pins.update({f"din{bit}": Waveform(0) for bit in range(BITS)})
    pins["rst_n"].set(2.0, 1)
    for index, (operation, word, value) in enumerate(cycles):
        edge = edges[index]
        change = edge - PERIOD_NS / 2
        if index in pauses:
            # chip enable low through the stop
            pins["ce"].set(edges[index - 1] + PERIOD_NS / 2, 0)
        pins["ce"].set(change, operation != "idle")
        pins["we"].set(change, operation == "write")
        for bit in range(4):
            pins[f"addr{bit}"].set(change, (word >> bit) & 1)
        if operation == "write":
            for bit in range(BITS):
                pins[f"din{bit}"].set(change, (value >> bit) & 1)
        pins["clk"].set(edge, 1)
        pins["clk"].set(edge + PERIOD_NS / 2, 0)
    for fall, rise in reset:
        pins["rst_n"].set(fall, 0)
        pins["rst_n"].set(rise, 1)
    return pins


def include_text(name, cycles, reset, edges, pauses, trim=None, generator="benches/stimulus.py"):
    """The bench's pin sources, buffers and loads; the trim pins sit at the committed code unless
    trim gives their waveforms."""
    lines = [
        f"* generated by {generator} for the {name} bench; do not edit",
        "* every input through a kit buffer on the bench supply, from a PWL source with 50 ps edges",
    ]
    for pin, waveform in stimulus(cycles, reset, edges, pauses).items():
        lines.append(f"vsrc_{pin} src_{pin} 0 pwl({waveform.pwl()})")
        lines.append(f"xbuf_{pin} {pin} src_{pin} vbench 0 sg13g2_buf_2")
    for bit in range(3):
        if trim is None:
            level = f"{{vdd*(floor(trim_code/{2 ** bit})-2*floor(trim_code/{2 ** (bit + 1)}))}}"
        else:
            level = f"pwl({trim[f'trim{bit}'].pwl()})"
        lines.append(f"vsrc_trim{bit} src_trim{bit} 0 {level}")
        lines.append(f"xbuf_trim{bit} trim{bit} src_trim{bit} vbench 0 sg13g2_buf_2")
    lines.append("* each output loaded by a kit buffer and 10 fF of wire")
    for bit in range(BITS):
        lines.append(f"xload_dout{bit} load_dout{bit} dout{bit} vbench 0 sg13g2_buf_2")
        lines.append(f"cwire_dout{bit} dout{bit} 0 10f")
    return "\n".join(lines) + "\n"


def write_bench(name, directory):
    words, cycles, reset = PATTERNS[name]()
    pauses = PAUSES.get(name, {})
    edges = edge_times(cycles, pauses)
    end_ns = edges[-1] + PERIOD_NS
    (directory / f"{name}_stimulus.inc").write_text(include_text(name, cycles, reset, edges, pauses))
    with open(directory / f"{name}_pattern.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# generated by benches/stimulus.py; do not edit"])
        writer.writerow(["kind", "cycle", "word", "value"])
        for word, value in enumerate(words):
            writer.writerow(["background", "", word, f"0x{value:04x}"])
        for index, (operation, word, value) in enumerate(cycles):
            writer.writerow([operation, index, word, "" if value is None else f"0x{value:04x}"])
        for index, duration in sorted(pauses.items()):
            writer.writerow(["pause", index, "", f"{duration:.3f}"])
        for index, word, value in expected_reads(words, cycles):
            writer.writerow(["expect", index, word, f"0x{value:04x}"])
        writer.writerow(["end_ns", "", "", f"{end_ns:.3f}"])
        for fall, _ in reset:
            writer.writerow(["reset_ns", "", "", f"{fall:.3f}"])
    return words


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=sorted(PATTERNS))
    parser.add_argument("--directory", type=Path, default=HERE)
    arguments = parser.parse_args()
    for name in arguments.benches:
        write_bench(name, arguments.directory)
    return 0


if __name__ == "__main__":
    sys.exit(main())
