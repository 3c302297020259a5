"""Read-out bench of the pixel: count and read out for four stored patterns, then twice sleep, wake and count again."""
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tessel import bench

PIXEL_VERILOG = [bench.ROOT / "blocks/pixel/pixel.v", bench.ROOT / "cells/dh_hitlatch/dh_hitlatch.v",
                 bench.ROOT / "cells/dh_cntbit/dh_cntbit.v", bench.ROOT / "cells/dh_pswitch/dh_pswitch.v"]

PATTERNS = (0x00, 0x55, 0xAA, 0xFF)
FIRST_HITS = 3
SECOND_HITS = 5
SLEEP_HITS = 3
WAKE_HITS = 6

# the pixel's ports, and those of pixel_kit, which has no header
INPUTS = bench.PIXEL_INPUTS + ("SLEEP",)
PORTS = bench.PIXEL_PORTS
KIT_INPUTS = bench.PIXEL_INPUTS
KIT_PORTS = bench.PIXEL_KIT_PORTS

# timing in ps
PERIOD = 10000
HALF = PERIOD // 2
SLEW = 100
SAMPLE_LEAD = 1000
SETTLE = 20000
WAKE_WAIT = 100000

# The sleep must let the switched rail fall below SLEEP_VSW_LIMIT_MV at every corner. With KLU and
# Gear alone the extracted pixel's rail reaches 26 mV at typ, 30 mV at slow and 39 mV at fast within
# 1 ms, fast last. The shunts of bench.ROBUST add about 12 pA to each node, which only speeds the fall.
SLEEP_TIME = 1000000000

# our own bar: no bit of the counter holds on a switched rail below it
SLEEP_VSW_LIMIT_MV = 100
SWITCHED_PROBE = "v(xdut.vdd_sw)"

# ngspice steps onto every PWL corner and restarts from a small step there, so the edges are
# resolved as with a 5 ns maximum step, and the large one lengthens only the steps where no
# input moves. ngspice built with XSPICE merges breakpoints closer than 1e-10 of the maximum
# step, far below the 100 ps slew.
STEP = 1000
MAX_STEP = 10000000

# ngspice stopped on a time step too small at SO of the power-gated pixel with bench.ROBUST alone,
# at every corner, and with reltol=5e-4 at two of them. The pixel's options (reltol=1e-4) with
# the shunts ran through everywhere.
OPTIONS = bench.PIXEL_OPTIONS + " " + bench.SHUNTS

SAMPLE_LINE = re.compile(r"^sample (\d+) ([01xzXZ])$")
RULE_WARNING = re.compile(r"SHIFT (rose|fell) while")
DONE_LINE = "readout done"


class ReadoutError(bench.BenchError):
    pass


@dataclass
class Read:
    """A read-out of SO; expected is None for a word that is reported and not judged."""
    run: str
    name: str
    expected: object
    times: list


@dataclass
class Sequence:
    """Timed input edges (ps, signal, level) and the reads that sample SO, MSB first."""
    label: str
    start: int
    end: int = 0
    edges: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    sleep: tuple = None


def arithmetic(pattern):
    """The words that a down counter reads back: the stored pattern, then the first and second counts.

    Only bit 7 of a loaded pattern may stay in the counter, see sequence()."""
    kept = pattern & 0x80
    return {"stored": pattern, "first": (kept - FIRST_HITS) % 256, "second": -SECOND_HITS % 256}


WAKE_WORD = -WAKE_HITS % 256


class _Builder:
    def __init__(self, label, start):
        self.sequence = Sequence(label, start)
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
            self.sequence.reads.append(Read(self.sequence.label, name, expected, times))

    def count(self, hits, blocked=False, shift=True):
        """Leave shift mode with SCK low, count hits through the open shutter, and with shift enter shift mode again.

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
        self.time = last + SETTLE
        if shift:
            self.set("SHIFT", 1, self.time)


def sequence(pattern, start=0, loaded=False, following=None):
    """The edges of one pattern's run, from and back to every input low.

    SHIFT may fall only while every CNT is low, and CNT of bits 1 to 7 is Q of the bit below,
    so the counter can enter count mode holding only 0x00 or 0x80. The pattern is therefore
    read straight back after its load while its bit 7 alone is shifted in behind it, and
    the first count starts from that bit. Counting up to 0x55 and 0xAA from a legal start
    instead would take 129 more hits and nearly double the ngspice time.

    With a following pattern, the last read-out shifts that pattern in and the run ends in
    shift mode; the following run is then already loaded and starts at its read-back."""
    builder = _Builder("0x%02X" % pattern, start)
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


def sleep_sequence(start=0, blocked=False, label="sleep"):
    """Count to a non-zero value, sleep with every other input low, wake, and count from zeros.

    The run starts in count mode. The counter and the hit latch come back from the wake at
    random, so the read-out after it only fills the chain with zeros, and its word is reported,
    not judged. SHIFT may fall after that read-out, and the count that follows is read as usual.
    With blocked, a hit arrives while SHUTTER is still low before that count. Without it, no hit
    arrives between the wake and the count, which then starts from the hit latch as the wake
    left it."""
    builder = _Builder(label, start)
    builder.count(SLEEP_HITS, shift=False)
    asleep = builder.time
    builder.set("SLEEP", 1, asleep)
    builder.set("SLEEP", 0, asleep + SLEEP_TIME)
    builder.sequence.sleep = (asleep, asleep + SLEEP_TIME)

    builder.time = asleep + SLEEP_TIME + WAKE_WAIT
    builder.set("SHIFT", 1, builder.time)
    builder.shift(0, "wake", None)
    builder.count(WAKE_HITS, blocked=blocked)
    builder.shift(0, "final", WAKE_WORD)
    builder.set("SHIFT", 0, builder.time + HALF)
    builder.sequence.end = builder.time + PERIOD
    return builder.sequence


def sequences(patterns=PATTERNS, sleep=True):
    """The patterns' runs one after another, each loading the next in its last read-out, then two sleeps.

    The first wake is followed by a count with no hit while SHUTTER is low, the second by a
    count after a blocked hit."""
    made, start = [], 0
    for n, pattern in enumerate(patterns):
        following = patterns[n + 1] if n + 1 < len(patterns) else None
        made.append(sequence(pattern, start, loaded=n > 0, following=following))
        start = made[-1].end
    if sleep:
        made.append(sleep_sequence(start))
        made.append(sleep_sequence(made[-1].end, blocked=True, label="sleep-blocked"))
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


def sleeps_of(runs):
    """The start and end (ps) of every sleep in the runs."""
    found = [run.sleep for run in runs if run.sleep]
    if not found:
        raise ReadoutError("the sequence holds no sleep")
    return found


# Icarus

def testbench(runs):
    """A testbench that applies the edges at their mid-swing times and prints SO at every sample."""
    events = [(time + SLEW // 2, 0, "%s = 1'b%d;" % (signal, level))
              for signal, points in changes(runs).items() for time, level in points]
    samples = [time for read in all_reads(runs) for time in read.times]
    events += [(time, 1, '$display("sample %d %%b", SO);' % n) for n, time in enumerate(samples)]
    lines = ["// read-out sequence of tessel.readout", "`timescale 1ns/1ps", "module readout_tb;",
             "  reg %s;" % ", ".join("%s = 1'b0" % signal for signal in INPUTS),
             "  wire SLEEP_O, SO;",
             "  pixel dut (%s, .SLEEP_O(SLEEP_O), .SO(SO));" % ", ".join(".%s(%s)" % (s, s) for s in INPUTS),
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

def probes(kit=False):
    """SO, and the switched rail of the pixel, which pixel_kit does not have."""
    return ["v(so)"] if kit else ["v(so)", SWITCHED_PROBE]


def deck(runs, netlist, cell, ports, corner, wave, kit=False):
    """A batch deck that simulates the whole sequence and writes the probes to wave.

    pixel_kit has no SLEEP, and stays idle through the sleep."""
    vdd = corner["vdd"]
    title = "* tessel read-out bench: %s at %s" % (cell, corner["name"])
    lines = bench.preamble(title, corner, [netlist], options=OPTIONS, kit_cells=True) + bench.supplies(vdd)
    for signal, points in changes(runs).items():
        if signal not in (KIT_INPUTS if kit else INPUTS):
            continue
        volts = bench.levels(points, 0, vdd, 0, SLEW)
        if len(volts) == 1:
            lines.append("v%s %s 0 %g" % (signal.lower(), signal, volts[0][1]))
        else:
            lines += bench.pwl("v%s" % signal.lower(), signal, volts)
    lines.append("cso SO 0 %g" % bench.SO_LOAD_F)
    nets = {port: port for port in (KIT_PORTS if kit else PORTS)}
    if not kit:
        nets["VDDG"] = "VDD"
        lines.append("csleep_o SLEEP_O 0 %g" % bench.SO_LOAD_F)
    lines.append(bench.instance("xdut", cell, ports, nets))
    # bench.tran prints six digits, which would move the end of a 1 ms sequence by up to 5 ns
    analysis = "tran %dp %dp 0 %dp" % (STEP, runs[-1].end, MAX_STEP)
    return "\n".join(lines + bench.control(analysis, probes(kit), wave))


def run_ngspice(runs, netlist, cell, corner, folder, name, kit=False):
    """Simulate one netlist's cell; returns the probes' waveform and the CPU seconds of ngspice."""
    ports = bench.subcircuit_ports(netlist, cell, KIT_PORTS if kit else PORTS)
    wave = bench.wave_file(folder, name)
    _, cpu = bench.run_deck(deck(runs, netlist, cell, ports, corner, wave, kit), folder, name)
    return read_wave(wave, runs[-1].end, kit), cpu


def read_wave(path, stop, kit=False):
    return bench.read_probes(path, probes(kit), stop)


def sample(waveform, times, vdd):
    """SO's bits at sample times in ps: '1' above HIGH * vdd, '0' below LOW * vdd, 'x' between."""
    volts = np.interp(np.array(times) * 1e-12, waveform["time"], waveform["v(so)"])
    return ["1" if v > bench.HIGH * vdd else "0" if v < bench.LOW * vdd else "x" for v in volts]


def sleep_vsw(waveform, runs):
    """The switched rail's volts at the end of each sleep, where SLEEP starts to fall."""
    return [bench.at(waveform, SWITCHED_PROBE, awake) for _, awake in sleeps_of(runs)]


def highest_vsw(volts):
    """The highest of the switched rail's readings, one a sleep."""
    if not volts:
        raise ReadoutError("no reading of the switched rail")
    return max(volts)


def sleep_error(volts):
    """1 where the switched rail at the end of the sleep is not below SLEEP_VSW_LIMIT_MV."""
    return 0 if volts * 1000 < SLEEP_VSW_LIMIT_MV else 1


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


def word_errors(reads, words):
    """The judged words that differ from their expected values."""
    return sum(differ(read.expected, w) for read, w in zip(reads, words) if read.expected is not None)


# the bench

def report_lines(cell, reads, icarus_words, spice_words):
    """One line a word; icarus_words is None where Icarus was not run."""
    lines = []
    for n, (read, spice) in enumerate(zip(reads, spice_words)):
        icarus = "" if icarus_words is None else " icarus %s" % icarus_words[n]
        if read.expected is None:
            expected, verdict = "unknown ", "not judged (unknown after the wake)"
        else:
            expected = bits(read.expected)
            right = spice == expected and (icarus_words is None or icarus_words[n] == expected)
            verdict = "ok" if right else "ERROR"
        lines.append("%-9s %-5s %-6s expected %s%s ngspice %s %s"
                     % (cell, read.run, read.name, expected, icarus, spice, verdict))
    return lines


def spice_words(runs, waveform, corner):
    reads = all_reads(runs)
    return words_of(reads, sample(waveform, [t for read in reads for t in read.times], corner["vdd"]))


def cpu_line(cell, cpu, runs, corner):
    return "%s: ngspice %.1f s CPU for %.1f us at %s" % (cell, cpu, runs[-1].end / 1e6, corner["name"])


def pixel_bench(runs, netlist, cell, corner, folder):
    """The pixel in Icarus and in ngspice; returns the report's lines, which end with count_errors."""
    reads = all_reads(runs)
    icarus_samples, warnings = run_icarus(runs, folder)
    icarus_words = words_of(reads, icarus_samples)
    waveform, cpu = run_ngspice(runs, netlist, cell, corner, folder, "readout_pixel")
    words = spice_words(runs, waveform, corner)
    volts = sleep_vsw(waveform, runs)
    rail_errors = sum(sleep_error(v) for v in volts)

    errors = len(warnings) + word_errors(reads, icarus_words) + word_errors(reads, words) + rail_errors
    lines = report_lines(cell, reads, icarus_words, words)
    for n, v in enumerate(volts):
        lines.append("%-9s sleep %d vdd_sw %.1f mV at the end of the %g us sleep, limit %d mV %s"
                     % (cell, n + 1, v * 1000, SLEEP_TIME / 1e6, SLEEP_VSW_LIMIT_MV, "ERROR" if sleep_error(v) else "ok"))
    lines.append(cpu_line(cell, cpu, runs, corner))
    lines += ["model warning: %s" % warning for warning in warnings]
    return lines + ["sleep_vsw_mv = %.1f" % (highest_vsw(volts) * 1000), "count_errors = %d" % errors]


def kit_bench(runs, netlist, cell, corner, folder):
    """pixel_kit in ngspice alone; returns the report's lines, which end with kit_count_errors."""
    waveform, cpu = run_ngspice(runs, netlist, cell, corner, folder, "readout_kit", kit=True)
    words = spice_words(runs, waveform, corner)
    reads = all_reads(runs)
    lines = report_lines(cell, reads, None, words) + [cpu_line(cell, cpu, runs, corner)]
    return lines + ["kit_count_errors = %d" % word_errors(reads, words)]


def options(parser):
    parser.add_argument("--kit-only", action="store_true",
                        help="read out pixel_kit, the kit-cell reference, from --netlist in ngspice alone")
    parser.add_argument("--cell", help="the subcircuit read out (default pixel, or pixel_kit with --kit-only)")
    parser.add_argument("--kit-netlist", help="pixel_kit's netlist, read out after the pixel in the same run")


def main(argv=None):
    try:
        args = bench.arguments("readout", __doc__, argv, "netlist that holds the pixel, or pixel_kit", more=options)
        corner = bench.corner_of(args.corner, args.header, bench.BLOCK_LIMITS)
        runs = sequences()
        if args.kit_only:
            lines = kit_bench(runs, args.netlist, args.cell or "pixel_kit", corner, args.folder)
        else:
            lines = pixel_bench(runs, args.netlist, args.cell or "pixel", corner, args.folder)
            if args.kit_netlist:
                lines += kit_bench(runs, args.kit_netlist, "pixel_kit", corner, args.folder)
    except (bench.BenchError, OSError, subprocess.SubprocessError) as error:
        print("readout failed: %s" % error, file=sys.stderr)
        return 2

    (args.folder / ("readout_kit.txt" if args.kit_only else "readout.txt")).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
