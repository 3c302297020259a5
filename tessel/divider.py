"""Divider bench of hlo_tff: two in series, the second clocked by the first's Q, over 32 input cycles."""
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tessel import hold, readout

ROOT = hold.ROOT
CELL = hold.CELL
PROBES = ["v(q1)", "v(q1_n)", "v(q2)", "v(q2_n)"]
STAGES = (("stage 1", "v(q1)", "v(q1_n)"), ("stage 2", "v(q2)", "v(q2_n)"))

# timing in ps
PERIOD = 20000
HALF = PERIOD // 2
CYCLES = 32
START = hold.START
SETTLE = hold.SETTLE
LEAD = hold.LEAD
MAX_STEP = hold.MAX_STEP


class DividerError(RuntimeError):
    pass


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


def deck(run, netlist, ports, corner, wave):
    """A batch deck of two cells in series that writes both stages' outputs to wave."""
    vdd = corner["vdd"]
    lines = hold.preamble("* tessel divider bench: %s at %s" % (CELL, corner["name"]), netlist, corner)
    lines += hold.pwl("vck", "CK", clock_changes(run), vdd - hold.SWING, vdd, 0)
    lines += hold.pwl("vck_n", "CK_N", clock_changes(run), vdd, vdd - hold.SWING, 0)
    lines += hold.pwl("vsleep", "SLEEP", [(run.sleep_falls, 0)], 0, vdd, 1)
    lines += hold.pwl("vrst", "RST", [(run.reset_falls, 0)], 0, vdd, 1)
    shared = {"SLEEP": "SLEEP", "RST": "RST", "VBN": "VBN", "VDD": "VDD", "VSS": "VSS"}
    first = dict(shared, CK="CK", CK_N="CK_N", Q="Q1", Q_N="Q1_N")
    second = dict(shared, CK="Q1", CK_N="Q1_N", Q="Q2", Q_N="Q2_N")
    lines += [hold.instance("x1", ports, first), hold.instance("x2", ports, second),
              "cq2 Q2 0 %g" % hold.Q_LOAD_F, "cq2_n Q2_N 0 %g" % hold.Q_LOAD_F]
    return "\n".join(lines + hold.control(PROBES, wave, run.end, MAX_STEP))


def read_stages(path, stop):
    """Both stages' outputs as ngspice wrote them, up to the end of the sequence (ps)."""
    try:
        return hold.read_probes(path, PROBES, stop)
    except hold.HoldError as error:
        raise DividerError(str(error)) from None


def evaluate(waveform, samples):
    """One error line for each stage and sample whose Q - Q_N does not read as the expected state."""
    errors = []
    for sample in samples:
        for (stage, q, q_n), state in zip(STAGES, sample.states):
            difference = hold.at(waveform, q, sample.time) - hold.at(waveform, q_n, sample.time)
            reason = hold.differential_error(difference, state)
            if reason:
                errors.append("%-15s %-7s %9.3f ns  expected Q %d  Q - Q_N %+.0f mV %s  ERROR"
                              % (sample.label, stage, sample.time / 1000, state, difference * 1000, reason))
    return errors


def main(argv=None):
    args = hold.bench_arguments("divider", __doc__, argv)

    try:
        if not args.netlist:
            raise DividerError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        corner = readout.corner_of(args.corner, args.header, hold.LIMITS)
        folder = Path(args.folder or ROOT / "build/divider" / args.corner)
        folder.mkdir(parents=True, exist_ok=True)
        ports = readout.subcircuit_ports(args.netlist, CELL, hold.PORTS)
        run = sequence()
        name = "divider_%s" % CELL
        wave = readout.wave_file(folder, name)
        cpu = readout.run_deck(deck(run, args.netlist, ports, corner, wave), folder, name)
        errors = evaluate(read_stages(wave, run.end), run.samples)
    except (DividerError, hold.HoldError, readout.ReadoutError, OSError, subprocess.SubprocessError) as error:
        print("divider failed: %s" % error, file=sys.stderr)
        return 2

    lines = errors + ["%s: ngspice %.1f s CPU for %.0f ns at %s" % (CELL, cpu, run.end / 1000, corner["name"]),
                      "count_errors = %d" % len(errors)]
    (folder / "divider.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
