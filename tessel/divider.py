"""Divider bench of hlo_tff: two in series, the second clocked by the first's Q, over 32 input cycles."""
import subprocess
import sys
from dataclasses import dataclass

from tessel import bench

CELL = bench.HLO_CELL
PORTS = bench.HLO_PORTS
PROBES = ["v(q1)", "v(q1_n)", "v(q2)", "v(q2_n)"]
STAGES = (("stage 1", "v(q1)", "v(q1_n)"), ("stage 2", "v(q2)", "v(q2_n)"))

# timing in ps
PERIOD = 20000
HALF = PERIOD // 2
SLEW = 50
LEAD = 100
CYCLES = 32
START = 5000
SETTLE = 10000
MAX_STEP = 50


@dataclass
class Sample:
    """Both stages' Q - Q_N just before an input rising edge, with the input's rises since the reset."""
    time: int
    label: str
    rises: int

    @property
    def states(self):
        """Stage 1 toggles at every input rise, stage 2 at every rise of stage 1's Q, its odd-numbered toggles."""
        return self.rises % 2, (self.rises + 1) // 2 % 2


@dataclass
class Sequence:
    sleep_falls: int
    reset_falls: int
    rises: list
    samples: list
    end: int


def sequence():
    sleep_falls = START
    reset_falls = START + SETTLE
    first = reset_falls + SETTLE
    rises = [first + k * PERIOD for k in range(CYCLES)]
    samples = [Sample(time - LEAD, "cycle %d rise" % (k + 1), k) for k, time in enumerate(rises)]
    end = first + CYCLES * PERIOD
    samples.append(Sample(end - LEAD, "end", CYCLES))
    return Sequence(sleep_falls, reset_falls, rises, samples, end)


def clock_changes(run):
    return [change for time in run.rises for change in ((time, 1), (time + HALF, 0))]


def source(name, node, changes, low, high, initial):
    """A PWL source from (ps, level) changes; every change starts at its time and lasts SLEW."""
    return bench.pwl(name, node, bench.levels(changes, low, high, initial, SLEW))


def deck(run, netlist, ports, corner, wave):
    """A batch deck of two cells in series that writes both stages' outputs to wave."""
    vdd = corner["vdd"]
    low = vdd - bench.CML_SWING
    lines = bench.preamble("* tessel divider bench: %s at %s" % (CELL, corner["name"]), corner, [netlist], res=True)
    lines += bench.supplies(vdd) + ["* bias fixture"] + bench.hlo_fixture(netlist)
    lines += source("vck", "CK", clock_changes(run), low, vdd, 0)
    lines += source("vck_n", "CK_N", clock_changes(run), vdd, low, 0)
    lines += source("vsleep", "SLEEP", [(run.sleep_falls, 0)], 0, vdd, 1)
    lines += source("vrst", "RST", [(run.reset_falls, 0)], 0, vdd, 1)
    shared = {"SLEEP": "SLEEP", "RST": "RST", "VBN": "VBN", "VDD": "VDD", "VSS": "VSS"}
    first = dict(shared, CK="CK", CK_N="CK_N", Q="Q1", Q_N="Q1_N")
    second = dict(shared, CK="Q1", CK_N="Q1_N", Q="Q2", Q_N="Q2_N")
    lines += [bench.instance("x1", CELL, ports, first), bench.instance("x2", CELL, ports, second),
              "cq2 Q2 0 %g" % bench.Q_LOAD_F, "cq2_n Q2_N 0 %g" % bench.Q_LOAD_F]
    return "\n".join(lines + bench.control(bench.tran(MAX_STEP, run.end), PROBES, wave))


def read_stages(path, stop):
    """Both stages' outputs as ngspice wrote them, up to the end of the sequence (ps)."""
    return bench.read_probes(path, PROBES, stop)


def evaluate(waveform, samples):
    """One error line for each stage and sample whose Q - Q_N does not read as the expected state."""
    errors = []
    for sample in samples:
        for (stage, q, q_n), state in zip(STAGES, sample.states):
            difference = bench.at(waveform, q, sample.time) - bench.at(waveform, q_n, sample.time)
            reason = bench.differential_error(difference, state)
            if reason:
                errors.append("%-15s %-7s %9.3f ns  expected Q %d  Q - Q_N %+.0f mV %s  ERROR"
                              % (sample.label, stage, sample.time / 1000, state, difference * 1000, reason))
    return errors


def main(argv=None):
    try:
        args = bench.arguments("divider", __doc__, argv, "netlist that holds hlo_tff")
        corner = bench.corner_of(args.corner, args.header)
        ports = bench.subcircuit_ports(args.netlist, CELL, PORTS)
        run = sequence()
        name = "divider_%s" % CELL
        wave = bench.wave_file(args.folder, name)
        _, cpu = bench.run_deck(deck(run, args.netlist, ports, corner, wave), args.folder, name)
        errors = evaluate(read_stages(wave, run.end), run.samples)
    except (bench.BenchError, OSError, subprocess.SubprocessError) as error:
        print("divider failed: %s" % error, file=sys.stderr)
        return 2

    lines = errors + ["%s: ngspice %.1f s CPU for %.0f ns at %s" % (CELL, cpu, run.end / 1000, corner["name"]),
                      "count_errors = %d" % len(errors)]
    (args.folder / "divider.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
