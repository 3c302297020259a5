"""Hold bench of hlo_tff: the clock stops high and low for 1 us, then a sleep and a second reset."""
import subprocess
import sys
from dataclasses import dataclass, field

from tessel import bench

CELL = bench.HLO_CELL
PORTS = bench.HLO_PORTS
PROBES = ["v(q)", "v(q_n)", "v(xdut.m)", "v(xdut.m_n)", "v(xdut.s)", "v(xdut.s_n)"]

# Q and Q_N may sag this far below VDD in a sleep
SLEEP_DROOP = 0.05

# timing in ps
PERIOD = 5000
HALF = PERIOD // 2
SLEW = 50
LEAD = 100
CYCLES = 8
STOP = 1000000
# stopped high and low, each once with Q = 0 and once with Q = 1
STOPS = 4
START = 5000
SETTLE = 10000
SLEEP_LENGTH = 100000
SLEEP_SAMPLES = 5
MAX_STEP = 50


class HoldError(bench.BenchError):
    pass


@dataclass
class Sample:
    """Q - Q_N just before an edge, with the state a T flip-flop reset to 0 holds then.

    state is None in a sleep, where Q and Q_N are judged against VDD instead. At the end
    of a stop the latches are read too."""
    time: int
    label: str
    state: int = None
    clock: int = 0
    stop: bool = False


@dataclass
class Sequence:
    edges: list = field(default_factory=list)
    samples: list = field(default_factory=list)
    end: int = 0


class _Builder:
    def __init__(self):
        self.sequence = Sequence()
        self.time = 0
        self.level = {"CK": 0, "SLEEP": 1, "RST": 1}
        self.state = None

    def set(self, signal, level):
        self.sequence.edges.append((self.time, signal, level))
        self.level[signal] = level
        if signal == "CK" and level == 1 and self.state is not None and not self.level["RST"]:
            self.state ^= 1

    def sample(self, label, stop=False):
        """Q - Q_N LEAD before now; a second sample at the same time only marks the first as a stop's end."""
        samples = self.sequence.samples
        time = self.time - LEAD
        if samples and samples[-1].time == time:
            samples[-1].stop |= stop
            return
        samples.append(Sample(time, label, self.state, self.level["CK"], stop))

    def wake(self):
        """SLEEP falls while RST is high, and RST falls SETTLE later; the clock may start SETTLE after that."""
        self.set("SLEEP", 0)
        self.state = 0
        self.time += SETTLE
        self.sample("reset")
        self.set("RST", 0)
        self.time += SETTLE

    def run(self, label, cycles, stop=None):
        """Cycles of a rise and a fall, sampled before each edge; a stop stretches the last high or low half."""
        for k in range(cycles):
            last = k == cycles - 1
            self.sample("%s cycle %d rise" % (label, k + 1))
            self.set("CK", 1)
            self.time += STOP if last and stop == "high" else HALF
            self.sample("%s cycle %d fall" % (label, k + 1), stop=last and stop == "high")
            self.set("CK", 0)
            self.time += STOP if last and stop == "low" else HALF
        if stop == "low":
            self.sample("%s stop low" % label, stop=True)

    def sleep(self):
        """SLEEP high for SLEEP_LENGTH, with RST rising halfway so that the wake resets."""
        start = self.time
        self.set("SLEEP", 1)
        self.state = None
        for k in range(SLEEP_SAMPLES):
            self.time = start + SLEEP_LENGTH * (k + 1) // SLEEP_SAMPLES
            self.sample("sleep %d" % (k + 1))
        self.time = start + SLEEP_LENGTH // 2
        self.set("RST", 1)
        self.time = start + SLEEP_LENGTH


def sequence():
    builder = _Builder()
    builder.time = START
    builder.wake()
    # an even and an odd count before each stop, so that each phase stops once holding Q = 0 and once Q = 1
    builder.run("run 1", CYCLES, stop="high")
    builder.run("run 2", CYCLES + 1, stop="high")
    builder.run("run 3", CYCLES, stop="low")
    builder.run("run 4", CYCLES + 1, stop="low")
    builder.run("run 5", CYCLES)
    builder.sample("before sleep")
    builder.sleep()
    builder.wake()
    builder.run("run 6", CYCLES)
    builder.sample("end")
    builder.sequence.edges.sort()
    builder.sequence.end = builder.time
    return builder.sequence


# ngspice

def changes_of(sequence, signal):
    return [(time, level) for time, name, level in sequence.edges if name == signal]


def source(name, node, changes, low, high, initial):
    """A PWL source from (ps, level) changes; every change starts at its time and lasts SLEW."""
    return bench.pwl(name, node, bench.levels(changes, low, high, initial, SLEW))


def deck(sequence, netlist, ports, corner, wave):
    """A batch deck that simulates the hold sequence and writes the probes to wave."""
    vdd = corner["vdd"]
    lines = bench.preamble("* tessel hold bench: %s at %s" % (CELL, corner["name"]), corner, [netlist], res=True)
    lines += bench.supplies(vdd) + ["* bias fixture"] + bench.hlo_fixture(netlist)
    lines += source("vck", "CK", changes_of(sequence, "CK"), vdd - bench.CML_SWING, vdd, 0)
    lines += source("vck_n", "CK_N", changes_of(sequence, "CK"), vdd, vdd - bench.CML_SWING, 0)
    lines += source("vsleep", "SLEEP", changes_of(sequence, "SLEEP"), 0, vdd, 1)
    lines += source("vrst", "RST", changes_of(sequence, "RST"), 0, vdd, 1)
    lines += ["cq Q 0 %g" % bench.Q_LOAD_F, "cq_n Q_N 0 %g" % bench.Q_LOAD_F,
              bench.instance("xdut", CELL, ports, {port: port for port in PORTS})]
    return "\n".join(lines + bench.control(bench.tran(MAX_STEP, sequence.end), PROBES, wave))


# the bench

def evaluate(waveform, samples, vdd):
    """Error lines, and the latches' differentials in mV at the ends of the stops, each signed toward its value."""
    errors, held = [], []
    for sample in samples:
        q, q_n = bench.at(waveform, "v(q)", sample.time), bench.at(waveform, "v(q_n)", sample.time)
        if sample.state is None:
            for name, volts in (("Q", q), ("Q_N", q_n)):
                if vdd - volts > SLEEP_DROOP:
                    errors.append("%-22s %9.3f ns  %s %.0f mV below VDD  ERROR"
                                  % (sample.label, sample.time / 1000, name, (vdd - volts) * 1000))
            continue
        reason = bench.differential_error(q - q_n, sample.state)
        if reason:
            errors.append("%-22s %9.3f ns  expected Q %d  Q - Q_N %+.0f mV %s  ERROR"
                          % (sample.label, sample.time / 1000, sample.state, (q - q_n) * 1000, reason))
        if sample.stop:
            toward = 1 if sample.state else -1
            # the master holds Q while CK is high and reads NOT Q while it is low
            master = toward if sample.clock else -toward
            phase = "high" if sample.clock else "low"
            m = bench.at(waveform, "v(xdut.m)", sample.time) - bench.at(waveform, "v(xdut.m_n)", sample.time)
            s = bench.at(waveform, "v(xdut.s)", sample.time) - bench.at(waveform, "v(xdut.s_n)", sample.time)
            where = "stop %s with Q = %d" % (phase, sample.state)
            held.append(("%s, master m - m_n toward %s" % (where, "Q" if master == toward else "NOT Q"),
                         master * m * 1000))
            held.append(("%s, slave s - s_n toward Q" % where, toward * s * 1000))
    return errors, held


def figures(errors, held):
    """The bench's figures: errors counted, and the least held differential in mV."""
    if len(held) != 2 * STOPS:
        raise HoldError("the sequence read %d latch differentials, not %d" % (len(held), 2 * STOPS))
    return {"count_errors": len(errors), "held_diff_mv": min(value for _, value in held)}


def main(argv=None):
    try:
        args = bench.arguments("hold", __doc__, argv, "netlist that holds hlo_tff")
        corner = bench.corner_of(args.corner, args.header)
        ports = bench.subcircuit_ports(args.netlist, CELL, PORTS)
        run = sequence()
        name = "hold_%s" % CELL
        wave = bench.wave_file(args.folder, name)
        _, cpu = bench.run_deck(deck(run, args.netlist, ports, corner, wave), args.folder, name)
        waveform = bench.read_probes(wave, PROBES, run.end)
        errors, held = evaluate(waveform, run.samples, corner["vdd"])
        found = figures(errors, held)
    except (bench.BenchError, OSError, subprocess.SubprocessError) as error:
        print("hold failed: %s" % error, file=sys.stderr)
        return 2

    lines = errors + ["%s: %.1f mV" % (name, value) for name, value in held]
    lines.append("%s: ngspice %.1f s CPU for %.0f ns at %s" % (CELL, cpu, run.end / 1000, corner["name"]))
    lines.append("count_errors = %d" % found["count_errors"])
    lines.append("held_diff_mv = %.1f" % found["held_diff_mv"])
    (args.folder / "hold.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
