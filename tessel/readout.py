"""Read-out bench of the pixel: count, read out, count and read out again, for four stored patterns."""
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tessel import bench

PIXEL_VERILOG = [bench.ROOT / "blocks/pixel/pixel.v", bench.ROOT / "cells/dh_hitlatch/dh_hitlatch.v",
                 bench.ROOT / "cells/dh_cntbit/dh_cntbit.v"]

PATTERNS = (0x00, 0x55, 0xAA, 0xFF)
FIRST_HITS = 3
SECOND_HITS = 5
INPUTS = bench.PIXEL_INPUTS
PORTS = bench.PIXEL_PORTS

# timing in ps
PERIOD = 10000
HALF = PERIOD // 2
SLEW = 100
SAMPLE_LEAD = 1000
SETTLE = 20000
MAX_STEP = 5000

SAMPLE_LINE = re.compile(r"^sample (\d+) ([01xzXZ])$")
RULE_WARNING = re.compile(r"SHIFT (rose|fell) while")
DONE_LINE = "readout done"


class ReadoutError(bench.BenchError):
    pass


@dataclass
class Read:
    pattern: int
    name: str
    expected: int
    times: list


@dataclass
class Sequence:
    """Timed input edges (ps, signal, level) and the reads that sample SO, MSB first."""
    pattern: int
    start: int
    end: int = 0
    edges: list = field(default_factory=list)
    reads: list = field(default_factory=list)


def arithmetic(pattern):
    """The words that a down counter reads back: the stored pattern, then the first and second counts.

    Only bit 7 of a loaded pattern may stay in the counter, see sequence()."""
    kept = pattern & 0x80
    return {"stored": pattern, "first": (kept - FIRST_HITS) % 256, "second": -SECOND_HITS % 256}


class _Builder:
    def __init__(self, pattern, start):
        self.sequence = Sequence(pattern, start)
        self.time = start

    def set(self, signal, level, time):
        self.sequence.edges.append((time, signal, level))

    def shift(self, fill, name=None, expected=None):
        """Eight SCK cycles that shift fill in MSB first; SO is sampled before each rise."""
        times = []
        for k in range(8):
            start = self.time + k * PERIOD
            self.set("SI", fill >> (7 - k) & 1, start)
            self.set("SCK", 1, start + HALF)
            self.set("SCK", 0, start + PERIOD)
            times.append(start + HALF - SAMPLE_LEAD)
        self.time += 8 * PERIOD
        if name:
            self.sequence.reads.append(Read(self.sequence.pattern, name, expected, times))

    def count(self, hits, blocked=False):
        """Leave shift mode with SCK low, count hits through the open shutter, and enter shift mode again.

        A blocked hit comes first, while the shutter is still closed, and must not count. It
        also clears the hit latch, which a Verilog run starts with unknown."""
        fall = self.time + HALF
        self.set("SHIFT", 0, fall)
        first = fall + PERIOD
        if blocked:
            self.set("HIT", 1, fall + HALF)
            self.set("HIT", 0, fall + PERIOD)
            first += PERIOD
        self.set("SHUTTER", 1, first - HALF)
        for k in range(hits):
            self.set("HIT", 1, first + k * PERIOD)
            self.set("HIT", 0, first + k * PERIOD + HALF)
        last = first + (hits - 1) * PERIOD
        self.set("SHUTTER", 0, last + PERIOD)
        self.set("SHIFT", 1, last + SETTLE)
        self.time = last + SETTLE


def sequence(pattern, start=0, loaded=False, following=None):
    """The edges of one pattern's run, from and back to every input low.

    SHIFT may fall only while every CNT is low, and CNT of bits 1 to 7 is Q of the bit below,
    so the counter can enter count mode holding only 0x00 or 0x80. The pattern is therefore
    read straight back after its load while its bit 7 alone is shifted in behind it, and
    the first count starts from that bit. Counting up to 0x55 and 0xAA from a legal start
    instead would take 129 more hits and nearly double the ngspice time.

    With a following pattern, the last read-out shifts that pattern in and the run ends in
    shift mode; the following run is then already loaded and starts at its read-back."""
    builder = _Builder(pattern, start)
    words = arithmetic(pattern)
    if not loaded:
        builder.time = start + HALF
        builder.set("SHIFT", 1, builder.time)
        builder.shift(pattern)
    builder.shift(pattern & 0x80, "stored", words["stored"])
    builder.count(FIRST_HITS, blocked=True)
    builder.shift(0, "first", words["first"])
    builder.count(SECOND_HITS)
    if following is None:
        builder.shift(0, "second", words["second"])
        builder.set("SHIFT", 0, builder.time + HALF)
        builder.sequence.end = builder.time + PERIOD
    else:
        builder.shift(following, "second", words["second"])
        builder.sequence.end = builder.time
    return builder.sequence


def sequences(patterns=PATTERNS):
    """The patterns' runs one after another, each loading the next in its last read-out."""
    made, start = [], 0
    for n, pattern in enumerate(patterns):
        following = patterns[n + 1] if n + 1 < len(patterns) else None
        made.append(sequence(pattern, start, loaded=n > 0, following=following))
        start = made[-1].end
    return made


def changes(runs):
    """Every input's level changes in time order, as {signal: [(ps, level)]}, starting low at 0."""
    found = {signal: [] for signal in INPUTS}
    level = dict.fromkeys(INPUTS, 0)
    for time, signal, value in sorted(edge for run in runs for edge in run.edges):
        if value != level[signal]:
            if found[signal] and time - found[signal][-1][0] < 2 * SLEW:
                raise ReadoutError("%s changes twice within %d ps at %d ps" % (signal, 2 * SLEW, time))
            found[signal].append((time, value))
            level[signal] = value
    return found


def level_at(changes_of_signal, time):
    """The level of a signal at a time, from its changes (a change takes effect at its own time)."""
    level = 0
    for when, value in changes_of_signal:
        if when > time:
            break
        level = value
    return level


def all_reads(runs):
    return [read for run in runs for read in run.reads]


# Icarus

def testbench(runs):
    """A testbench that applies the edges at their mid-swing times and prints SO at every sample."""
    events = [(time + SLEW // 2, 0, "%s = 1'b%d;" % (signal, level))
              for signal, points in changes(runs).items() for time, level in points]
    samples = [time for read in all_reads(runs) for time in read.times]
    events += [(time, 1, '$display("sample %d %%b", SO);' % n) for n, time in enumerate(samples)]
    lines = ["// read-out sequence of tessel.readout", "`timescale 1ns/1ps", "module readout_tb;",
             "  reg %s;" % ", ".join("%s = 1'b0" % signal for signal in INPUTS),
             "  wire SO;",
             "  pixel dut (%s, .SO(SO));" % ", ".join(".%s(%s)" % (s, s) for s in INPUTS),
             "  initial begin"]
    now = 0
    for time, _, statement in sorted(events):
        if time > now:
            lines.append("    #%.3f;" % ((time - now) / 1000))
            now = time
        lines.append("    " + statement)
    lines += ['    $display("%s");' % DONE_LINE, "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_icarus(text, count):
    """SO at each sample and the model's shift-rule warnings, from vvp's output."""
    samples, warnings, done = {}, [], False
    for line in text.splitlines():
        line = line.strip()
        match = SAMPLE_LINE.match(line)
        if match:
            samples[int(match.group(1))] = match.group(2).lower()
        elif RULE_WARNING.search(line):
            warnings.append(line)
        elif line == DONE_LINE:
            done = True
        elif line:
            raise ReadoutError("Icarus printed a line that the bench cannot read: %s" % line)
    if not done:
        raise ReadoutError("Icarus stopped before the end of the sequence")
    if sorted(samples) != list(range(count)):
        raise ReadoutError("Icarus printed %d of %d samples" % (len(samples), count))
    return [samples[n] for n in range(count)], warnings


def run_icarus(runs, folder, sources=None):
    """Simulate the sequence on the Verilog models; returns the sampled bits and the warnings."""
    folder = Path(folder)
    testbench_file = folder / "readout_tb.v"
    testbench_file.write_text(testbench(runs))
    binary = folder / "readout_tb.vvp"
    files = [str(testbench_file)] + [str(f) for f in (sources or PIXEL_VERILOG) + bench.KIT_VERILOG]
    built = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary)] + files,
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not binary.exists():
        raise ReadoutError("iverilog failed, see %s" % (folder / "iverilog.log"))
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ReadoutError("vvp failed, see %s" % (folder / "vvp.log"))
    count = sum(len(read.times) for read in all_reads(runs))
    return parse_icarus(done.stdout, count)


# ngspice

def deck(runs, netlist, cell, ports, corner, wave):
    """A batch deck that simulates the whole sequence and writes SO to wave."""
    vdd = corner["vdd"]
    title = "* tessel read-out bench: %s at %s" % (cell, corner["name"])
    lines = bench.preamble(title, corner, [netlist], options=bench.ROBUST, kit_cells=True) + bench.supplies(vdd)
    for signal, points in changes(runs).items():
        lines += bench.pwl("v%s" % signal.lower(), signal, bench.levels(points, 0, vdd, 0, SLEW))
    lines.append("cso SO 0 %g" % bench.SO_LOAD_F)
    lines.append(bench.instance("xdut", cell, ports, {port: port for port in PORTS}))
    return "\n".join(lines + bench.control(bench.tran(MAX_STEP, runs[-1].end), ["v(so)"], wave))


def run_ngspice(runs, netlist, cell, corner, folder, name):
    """Simulate one netlist's cell; returns SO's waveform and the CPU seconds of ngspice."""
    ports = bench.subcircuit_ports(netlist, cell, PORTS)
    wave = bench.wave_file(folder, name)
    _, cpu = bench.run_deck(deck(runs, netlist, cell, ports, corner, wave), folder, name)
    return read_so(wave, runs[-1].end), cpu


def read_so(path, stop):
    return bench.read_probes(path, ["v(so)"], stop)


def sample(waveform, times, vdd):
    """SO's bits at sample times in ps: '1' above HIGH * vdd, '0' below LOW * vdd, 'x' between."""
    volts = np.interp(np.array(times) * 1e-12, waveform["time"], waveform["v(so)"])
    return ["1" if v > bench.HIGH * vdd else "0" if v < bench.LOW * vdd else "x" for v in volts]


def bits(value):
    return format(value, "08b")


def word(samples):
    return "".join(samples)


def words_of(reads, samples):
    """Group a flat list of sampled bits into one word a read."""
    found, n = [], 0
    for read in reads:
        found.append(word(samples[n:n + len(read.times)]))
        n += len(read.times)
    return found


def differ(expected, read):
    """1 where a read word is not the expected value (a bit between the thresholds never matches)."""
    return int(read != bits(expected))


# the bench

def report_lines(label, reads, icarus_words, spice_words, judge_icarus=True):
    """One line a word; the verdict covers the words that the label's figure counts."""
    lines = []
    for read, icarus, spice in zip(reads, icarus_words, spice_words):
        right = spice == bits(read.expected) and (icarus == bits(read.expected) or not judge_icarus)
        verdict = "ok" if right else "ERROR"
        lines.append("%-9s 0x%02X %-6s expected %s icarus %s ngspice %s %s"
                     % (label, read.pattern, read.name, bits(read.expected), icarus, spice, verdict))
    return lines


def options(parser):
    parser.add_argument("--cell", default="pixel")
    parser.add_argument("--kit-netlist", help="a second netlist, whose --kit-cell is read out the same way")
    parser.add_argument("--kit-cell", default="pixel_kit")


def main(argv=None):
    try:
        args = bench.arguments("readout", __doc__, argv, "netlist that holds the pixel", more=options)
        corner = bench.corner_of(args.corner, args.header, bench.BLOCK_LIMITS)
        folder = args.folder
        runs = sequences()
        reads = all_reads(runs)

        # expected values
        icarus_samples, warnings = run_icarus(runs, folder)
        icarus_words = words_of(reads, icarus_samples)
        errors = len(warnings) + sum(differ(read.expected, w) for read, w in zip(reads, icarus_words))

        # ngspice
        targets = [("pixel", args.netlist, args.cell)]
        if args.kit_netlist:
            targets.append(("kit", args.kit_netlist, args.kit_cell))
        lines, figures = [], {}
        for label, netlist, cell in targets:
            waveform, cpu = run_ngspice(runs, netlist, cell, corner, folder, "readout_%s" % label)
            spice_words = words_of(reads, sample(waveform, [t for r in reads for t in r.times], corner["vdd"]))
            found = sum(differ(read.expected, w) for read, w in zip(reads, spice_words))
            lines += report_lines(cell, reads, icarus_words, spice_words, judge_icarus=label == "pixel")
            lines.append("%s: ngspice %.1f s CPU for %.0f ns at %s" % (cell, cpu, runs[-1].end / 1000, corner["name"]))
            figures[label] = found
    except (bench.BenchError, OSError, subprocess.SubprocessError) as error:
        print("readout failed: %s" % error, file=sys.stderr)
        return 2

    lines += ["model warning: %s" % warning for warning in warnings]
    lines.append("count_errors = %d" % (figures["pixel"] + errors))
    if "kit" in figures:
        lines.append("kit_count_errors = %d" % figures["kit"])
    (folder / "readout.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
