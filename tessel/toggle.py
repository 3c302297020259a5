"""Toggle bench: hlo_tff beside a sg13g2_dfrbp_1 toggle stage, each a chain of two cells."""
import itertools
import math
import re
import subprocess
import sys
import threading
import time as wall
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tessel import bench

KIT_CELL = "sg13g2_dfrbp_1"
KIT_PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
KIT_NETLIST = bench.ROOT / "build/extracted/sg13g2_dfrbp_1.spice"

# timing in ps
EDGE = 50
RESET_FALLS = 200
SETTLE = 2000
SETTLE_PERIODS = 8
JUDGED_PERIODS = 40
RISES = SETTLE_PERIODS + JUDGED_PERIODS + 1
# ngspice's largest step is the input period over STEPS_PER_PERIOD, and never above MAX_STEP
STEPS_PER_PERIOD = 100
MAX_STEP = 2000

# pass rule, in volts or as fractions of VDD
SWING_BAR = 0.2
CML_HYSTERESIS = 0.02
CMOS_HYSTERESIS = 0.05
KIT_SWING = 0.1
# a state is read this share of a period before the clock's rise
LEAD = 0.05

# searches, rates in GHz and transitions (10% to 90%) in ps
TOLERANCE = 0.01
SUPPLY_GHZ = 1.0
MAX_BOUNDS = (0.5, 10.0)
MIN_GHZ = 0.01
TRANSITION_GHZ = 0.1
TRANSITION = 0.8 * EDGE
# a full ramp of half the period leaves the clock a triangle, so no longer transition exists at this rate
TRANSITION_BOUNDS = (TRANSITION, 0.8 * 1000 / TRANSITION_GHZ / 2)

FIGURES = ("max_ghz", "min_ghz", "kit_max_ghz", "kit_min_ghz", "ratio", "supply_ua", "kit_supply_ua",
           "energy_fj", "kit_energy_fj", "max_transition_ns")


class SearchError(RuntimeError):
    pass


# the two chains

@dataclass(frozen=True)
class Chain:
    """A chain of two cells: its probes, and how the clock and both outputs become signals about zero."""
    key: str
    cell: str
    probes: tuple

    def signals(self, waveform, vdd):
        """The clock, the first cell's and the second cell's output, each centred on zero."""
        if self.key == "hlo":
            pairs = (("v(ck)", "v(ck_n)"), ("v(q1)", "v(q1_n)"), ("v(q2)", "v(q2_n)"))
            return [waveform[p] - waveform[n] for p, n in pairs]
        return [waveform[probe] - vdd / 2 for probe in ("v(clk)", "v(q1)", "v(q2)")]

    def bar(self, vdd):
        """How far the first cell's output must reach from zero in every half-cycle."""
        return SWING_BAR if self.key == "hlo" else (0.5 - KIT_SWING) * vdd

    def band(self, vdd):
        """The hysteresis of a crossing."""
        return CML_HYSTERESIS if self.key == "hlo" else CMOS_HYSTERESIS * vdd


HLO = Chain("hlo", bench.HLO_CELL, ("v(ck)", "v(ck_n)", "v(q1)", "v(q1_n)", "v(q2)", "v(q2_n)", "i(vvdd1)"))
KIT = Chain("kit", KIT_CELL, ("v(clk)", "v(q1)", "v(q2)", "i(vvdd1)"))


# the pass rule

def crossings(time, signal, hysteresis):
    """Times at which a signal crosses zero, and their directions (+1 rising).

    A crossing counts where the signal leaves the band +-hysteresis on the other side, and is
    timed at its last zero before that."""
    state = np.where(signal > hysteresis, 1, np.where(signal < -hysteresis, -1, 0))
    known = np.nonzero(state)[0]
    times, directions = [], []
    for k in np.nonzero(np.diff(state[known]))[0]:
        before, after = known[k], known[k + 1]
        segment = signal[before:after + 1]
        j = before + np.nonzero(np.sign(segment[:-1]) != np.sign(segment[1:]))[0][-1]
        share = signal[j] / (signal[j] - signal[j + 1])
        times.append(time[j] + share * (time[j + 1] - time[j]))
        directions.append(int(state[after]))
    return np.array(times), np.array(directions, dtype=int)


def state_at(time, signal, moment, hysteresis):
    """The state (0 or 1) that a signal reads at a moment, or None inside the band."""
    value = float(np.interp(moment, time, signal))
    return None if abs(value) <= hysteresis else int(value > 0)


def counting(label, time, output, rises, first, last, hysteresis, lead):
    """Why a cell clocked at rises does not count right from rise first to rise last.

    Between two rises its output crosses zero exactly once, and lead before rise k it reads k
    modulo 2, the count since the reset."""
    moments, _ = crossings(time, output, hysteresis)
    reasons = []
    for k in range(first, last + 1):
        state = state_at(time, output, rises[k] - lead, hysteresis)
        if state != k % 2:
            reasons.append("%s reads %s before clock rise %d, not %d"
                           % (label, "no state" if state is None else state, k, k % 2))
        if k < last:
            inside = np.count_nonzero((moments > rises[k]) & (moments <= rises[k + 1]))
            if inside != 1:
                reasons.append("%s crosses %d times between clock rises %d and %d" % (label, inside, k, k + 1))
    return reasons


def swing(label, time, output, rises, first, last, bar, hysteresis):
    """Why the output does not reach bar with the expected sign in every half-cycle between rises first and last.

    A half-cycle runs from the output's crossing after one rise to its crossing after the next."""
    moments, _ = crossings(time, output, hysteresis)
    edges = [moments[(moments > rises[k]) & (moments <= rises[k + 1])][0] for k in range(first, last)]
    reasons = []
    for k, (start, end) in enumerate(zip(edges, edges[1:]), start=first):
        sign = 1 if (k + 1) % 2 else -1
        inside = (time > start) & (time < end)
        peak = float(np.max(sign * output[inside])) if inside.any() else 0.0
        if peak < bar:
            reasons.append("%s reaches %.1f mV in its half-cycle from clock rise %d, under %.0f mV"
                           % (label, peak * 1000, k, bar * 1000))
    return reasons


def judge(time, clock, first, second, bar, hysteresis, rises=RISES, settle=SETTLE_PERIODS):
    """Why a chain fails at one rate; an empty list where it passes.

    The clock rises exactly rises times. From rise settle on, both cells count right, the second
    on the first's output, and the first cell's output reaches bar in every half-cycle."""
    times, directions = crossings(time, clock, hysteresis)
    clock_rises = times[directions > 0]
    if len(clock_rises) != rises:
        return ["the clock rises %d times, not %d" % (len(clock_rises), rises)]
    lead = LEAD * float(np.median(np.diff(clock_rises)))
    reasons = counting("cell 1", time, first, clock_rises, settle, rises - 1, hysteresis, lead)
    if reasons:
        return reasons

    # the second cell, clocked by the first cell's output rises in the judged periods
    times, directions = crossings(time, first, hysteresis)
    output_rises = times[directions > 0]
    judged = np.nonzero((output_rises > clock_rises[settle]) & (output_rises < clock_rises[-1]))[0]
    expected = len(range(settle + settle % 2, rises - 1, 2))
    if len(judged) != expected:
        return ["cell 1 rises %d times in the judged periods, not %d" % (len(judged), expected)]
    reasons = counting("cell 2", time, second, output_rises, judged[0], judged[-1], hysteresis, lead)
    return reasons + swing("cell 1", time, first, clock_rises, settle, rises - 1, bar, hysteresis)


def mean_between(time, values, start, end):
    """The mean of a waveform between two times, by the trapezoid rule."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


# decks

@dataclass(frozen=True)
class Timing:
    """A run's period, full clock ramp, first clock rise and end, in ps."""
    period: float
    ramp: float
    start: float
    stop: float

    @property
    def judged(self):
        """The judged periods, from the clock rise after the settling periods to the last rise, in s."""
        return ((self.start + SETTLE_PERIODS * self.period) * 1e-12,
                (self.start + (RISES - 1) * self.period) * 1e-12)


def timing(ghz, transition_ps):
    """The run's timing; the 10% to 90% transition of a linear ramp is 0.8 of the ramp."""
    period = 1000 / ghz
    ramp = transition_ps / 0.8
    if ramp > period / 2 * (1 + 1e-9):
        raise SearchError("a %.4g ps transition leaves no flat top at %.4g GHz" % (transition_ps, ghz))
    start = RESET_FALLS + EDGE + SETTLE
    return Timing(period, ramp, start, start + (RISES - 1) * period + period / 2)


def rounded_up(ps):
    """The least time at or after ps that six digits give, as the tran line is written."""
    unit = 10.0 ** (math.floor(math.log10(ps)) - 5)
    return math.ceil(ps / unit) * unit


def clock_lines(chain, vdd, ghz, transition_ps, shape):
    """The clock sources; the clock's first rise crosses its middle at the start time."""
    run = timing(ghz, transition_ps)
    width = max(run.period / 2 - run.ramp, 0)
    begin = run.start - run.ramp / 2
    if chain.key == "kit":
        return bench.pulse("vclk", "CLK", 0, vdd, begin, run.ramp, run.ramp, width, run.period)
    low, high = vdd - bench.CML_SWING, vdd
    if shape == "sine":
        # ngspice holds a sine at its phase before the delay, so CK starts low and CK_N high
        sine = "%s %s 0 sin(%.6g %.6g %.9g %.12g 0 %d)"
        middle, amplitude, delay = (low + high) / 2, bench.CML_SWING / 2, (run.start - run.period / 4) * 1e-12
        return [sine % ("vck", "CK", middle, amplitude, ghz * 1e9, delay, -90),
                sine % ("vck_n", "CK_N", middle, amplitude, ghz * 1e9, delay, 90)]
    return (bench.pulse("vck", "CK", low, high, begin, run.ramp, run.ramp, width, run.period)
            + bench.pulse("vck_n", "CK_N", high, low, begin, run.ramp, run.ramp, width, run.period))


def deck(chain, netlist, ports, corner, ghz, transition_ps, wave, shape="ramp"):
    """A batch deck of a chain at one input rate that writes the probes to wave."""
    vdd = corner["vdd"]
    run = timing(ghz, transition_ps)
    title = "* tessel toggle bench: %s chain at %s, %.6g GHz" % (chain.cell, corner["name"], ghz)
    lines = bench.preamble(title, corner, includes=[netlist], options=bench.ROBUST, res=chain.key == "hlo")
    lines += bench.supplies(vdd, VDD1=vdd, VDD2=vdd)
    lines += clock_lines(chain, vdd, ghz, transition_ps, shape)
    if chain.key == "hlo":
        lines += ["* bias fixture"] + bench.hlo_fixture(netlist) + ["vsleep SLEEP 0 0"]
        lines += bench.pwl("vrst", "RST", bench.levels([(0, 1), (RESET_FALLS, 0)], 0, vdd, 1, EDGE))
        shared = {"SLEEP": "SLEEP", "RST": "RST", "VBN": "VBN", "VSS": "VSS"}
        first = dict(shared, CK="CK", CK_N="CK_N", Q="Q1", Q_N="Q1_N", VDD="VDD1")
        second = dict(shared, CK="Q1", CK_N="Q1_N", Q="Q2", Q_N="Q2_N", VDD="VDD2")
    else:
        lines += bench.pwl("vreset", "RESET_B", bench.levels([(0, 0), (RESET_FALLS, 1)], 0, vdd, 0, EDGE))
        shared = {"RESET_B": "RESET_B", "VSS": "VSS"}
        first = dict(shared, CLK="CLK", D="Q1_N", Q="Q1", Q_N="Q1_N", VDD="VDD1")
        second = dict(shared, CLK="Q1", D="Q2_N", Q="Q2", Q_N="Q2_N", VDD="VDD2")
    lines += [bench.instance("x1", chain.cell, ports, first), bench.instance("x2", chain.cell, ports, second),
              "cq2 Q2 0 %g" % bench.Q_LOAD_F, "cq2_n Q2_N 0 %g" % bench.Q_LOAD_F]
    step = min(run.period / STEPS_PER_PERIOD, MAX_STEP)
    return "\n".join(lines + bench.control(bench.tran(step, rounded_up(run.stop), step), chain.probes, wave))


# trials

@dataclass
class Trial:
    ghz: float
    transition_ps: float
    reasons: list
    supply_ua: float
    toggle_ghz: float
    cpu_s: float

    @property
    def passed(self):
        return not self.reasons


def evaluate(chain, waveform, vdd, run):
    """Why a trial fails, and over the judged periods the first cell's mean supply current (uA) and toggle rate (GHz)."""
    time = waveform["time"]
    clock, first, second = chain.signals(waveform, vdd)
    reasons = judge(time, clock, first, second, chain.bar(vdd), chain.band(vdd))
    start, end = run.judged
    toggles, _ = crossings(time, first, chain.band(vdd))
    toggle_ghz = np.count_nonzero((toggles > start) & (toggles <= end)) / (end - start) / 1e9
    supply_ua = -mean_between(time, waveform["i(vvdd1)"], start, end) * 1e6
    return reasons, supply_ua, toggle_ghz


@dataclass
class Setup:
    """What the trials of one corner share: netlists and ports by chain, the corner, the run folder and the clock's shape."""
    netlists: dict
    ports: dict
    corner: dict
    folder: Path
    shape: str = "ramp"
    counters: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock)

    def run(self, chain, search, ghz, transition_ps=TRANSITION):
        """One trial of a chain in a folder of its own; a failed ngspice run raises BenchError."""
        with self.lock:
            number = next(self.counters.setdefault(search, itertools.count(1)))
        name = "%s_%d" % (search, number)
        folder = self.folder / search / name
        folder.mkdir(parents=True, exist_ok=True)
        wave = bench.wave_file(folder, name)
        text = deck(chain, self.netlists[chain.key], self.ports[chain.key], self.corner, ghz, transition_ps,
                    wave, self.shape)
        _, cpu = bench.run_deck(text, folder, name)
        run = timing(ghz, transition_ps)
        waveform = bench.read_probes(wave, list(chain.probes), run.stop)
        return Trial(ghz, transition_ps, *evaluate(chain, waveform, self.corner["vdd"], run), cpu)


def setup(netlists, corner, folder, shape="ramp"):
    """A Setup for the chains whose netlists are given, by key ("hlo", "kit")."""
    cells = {"hlo": (bench.HLO_CELL, bench.HLO_PORTS), "kit": (KIT_CELL, KIT_PORTS)}
    ports = {key: bench.subcircuit_ports(path, *cells[key]) for key, path in netlists.items()}
    return Setup(dict(netlists), ports, corner, Path(folder), shape)


# searches

def bisect(passes, passing, failing, tolerance=TOLERANCE, jobs=1):
    """The passing end of a geometric bisection between a passing and a failing bound, to within tolerance.

    Either bound may be the greater. A passing bound that fails, or a failing bound that passes,
    raises SearchError. With jobs above 1 the two bounds are tried side by side."""
    if jobs > 1:
        with ThreadPoolExecutor(max_workers=2) as pool:
            low, high = pool.map(passes, (passing, failing))
    else:
        low = passes(passing)
        high = low and passes(failing)
    if not low:
        raise SearchError("the bound %.4g, which must pass, fails" % passing)
    if high:
        raise SearchError("the bound %.4g, which must fail, passes" % failing)
    while max(passing, failing) / min(passing, failing) > 1 + tolerance:
        middle = math.sqrt(passing * failing)
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


@dataclass
class Search:
    """One search on one chain: its trials in the order they were asked for, and its figure or why it has none."""
    setup: Setup
    chain: Chain
    name: str
    trials: dict = field(default_factory=dict)
    value: float = None
    error: str = ""
    note: str = ""

    @property
    def title(self):
        return "%s %s" % (self.chain.cell, self.name.replace("_", " "))

    def trial(self, ghz, transition_ps=TRANSITION):
        key = (ghz, transition_ps)
        if key not in self.trials:
            self.trials[key] = self.setup.run(self.chain, "%s_%s" % (self.chain.key, self.name), ghz, transition_ps)
        return self.trials[key]

    def at_rate(self, ghz):
        return self.trial(ghz).passed

    def at_transition(self, transition_ps):
        return self.trial(TRANSITION_GHZ, transition_ps).passed

    def best(self):
        """The passing trial at a rate search's figure."""
        return self.trials[(self.value, TRANSITION)]

    def lines(self):
        lines = []
        for trial in self.trials.values():
            what = ("%.4g ns at %.4g GHz" % (trial.transition_ps / 1000, trial.ghz) if self.name == "transition"
                    else "%.4g GHz" % trial.ghz)
            verdict = "pass" if trial.passed else "fail (%s)" % "; ".join(trial.reasons[:2])
            lines.append("%s: %s, %.1f uA, %s, ngspice %.1f s CPU"
                         % (self.title, what, trial.supply_ua, verdict, trial.cpu_s))
        return lines + ["%s: %s" % (self.title, text) for text in (self.note, self.error) if text]


def search_max(search, jobs=1):
    search.value = bisect(search.at_rate, *MAX_BOUNDS, jobs=jobs)


def search_min(search):
    if search.at_rate(MIN_GHZ):
        search.value = 0.0
        search.note = "%.4g GHz passes, so the minimum rate is 0" % MIN_GHZ
    else:
        search.value = bisect(search.at_rate, MAX_BOUNDS[0], MIN_GHZ)


def search_transition(search):
    low, high = TRANSITION_BOUNDS
    if search.at_transition(high):
        search.value = high
        search.note = "the triangle clock (a %.4g ns transition) passes, and no longer one fits at %.4g GHz" % (
            high / 1000, TRANSITION_GHZ)
    else:
        search.value = bisect(search.at_transition, low, high)


def search_supply(search):
    """The first cell's mean supply current at SUPPLY_GHZ input.

    A CML cell's current is set by its tails, so a chain that no longer counts right at that rate
    still gives it; the note says so."""
    if not search.at_rate(SUPPLY_GHZ):
        search.note = "the chain does not count right at %.4g GHz; the current is read all the same" % SUPPLY_GHZ
    search.value = search.trial(SUPPLY_GHZ).supply_ua


def searched(search, method, *more):
    """Run a search; a bound that does not hold leaves its reason and no figure."""
    try:
        method(search, *more)
    except SearchError as error:
        search.error = str(error)
        search.value = None
    return search


def energy_fj(search, vdd):
    """Energy per output toggle at a max search's figure: mean supply current times VDD over the toggle rate."""
    if search.value is None:
        return None
    trial = search.best()
    return trial.supply_ua * 1e-6 * vdd / (trial.toggle_ghz * 1e9) * 1e15


def chain_max(netlist, corner, folder, jobs=1, shape="ramp", tolerance=TOLERANCE):
    """The maximum toggle rate in GHz of the hlo_tff chain with a ramp or a sine clock of the CML swing."""
    search = Search(setup({"hlo": netlist}, corner, folder, shape), HLO, "max")
    try:
        search.value = bisect(search.at_rate, *MAX_BOUNDS, tolerance=tolerance, jobs=jobs)
    except SearchError as error:
        search.error = str(error)
    if search.error:
        raise bench.BenchError("%s: %s" % (search.title, search.error))
    return search.value


def max_rate(netlist, corner, folder, jobs=1):
    """The maximum toggle rate in GHz of the hlo_tff chain on a netlist, at a corner from bench.corner_of.

    A bound that does not hold, or a failed ngspice run, raises BenchError. jobs above 1 tries
    the two bounds side by side."""
    return chain_max(netlist, corner, folder, jobs)


# each figure and the searches that it comes from
SOURCES = {"max_ghz": ("max",), "min_ghz": ("min",), "kit_max_ghz": ("kit_max",), "kit_min_ghz": ("kit_min",),
           "ratio": ("max", "kit_max"), "supply_ua": ("supply",), "kit_supply_ua": ("kit_supply",),
           "energy_fj": ("max",), "kit_energy_fj": ("kit_max",), "max_transition_ns": ("transition",)}
NONE = re.compile(r"^no (\w+): (.+)$")


def figures(searches, vdd):
    """The bench's figures from its searches by name, and for each figure that a failed search leaves out, why."""
    value = {name: search.value for name, search in searches.items()}
    found = {"max_ghz": value["max"], "min_ghz": value["min"], "kit_max_ghz": value["kit_max"],
             "kit_min_ghz": value["kit_min"], "supply_ua": value["supply"], "kit_supply_ua": value["kit_supply"],
             "energy_fj": energy_fj(searches["max"], vdd), "kit_energy_fj": energy_fj(searches["kit_max"], vdd)}
    if value["transition"] is not None:
        found["max_transition_ns"] = value["transition"] / 1000
    if value["max"] is not None and value["kit_max"] is not None:
        found["ratio"] = value["max"] / value["kit_max"]
    missing = {name: "; ".join("%s (%s)" % (searches[source].error, searches[source].title)
                               for source in SOURCES[name] if searches[source].error)
               for name in FIGURES if found.get(name) is None}
    return {name: found[name] for name in FIGURES if name not in missing}, missing


# the doc's table

TABLE_ROWS = (("maximum toggle rate (GHz)", "max_ghz", "kit_max_ghz", "%.3f"),
              ("minimum toggle rate (GHz)", "min_ghz", "kit_min_ghz", "%.3g"),
              ("supply current at 1 GHz (uA)", "supply_ua", "kit_supply_ua", "%.1f"),
              ("energy per toggle at the maximum rate (fJ)", "energy_fj", "kit_energy_fj", "%.1f"),
              ("longest transition at 100 MHz (ns)", "max_transition_ns", None, "%.3g"))


def read_figures(path):
    """One corner's figures from its toggle.txt: a number, or the reason that the bench gave none.

    Every one of FIGURES must be there in one form or the other."""
    path = Path(path)
    if not path.is_file():
        raise bench.BenchError("%s is missing" % path)
    text = path.read_text()
    found = {match.group(1): match.group(2) for match in map(NONE.match, text.splitlines()) if match}
    found.update(bench.read_values(text))
    lacking = [name for name in FIGURES if name not in found]
    if lacking:
        raise bench.BenchError("%s gives no %s" % (path, " ".join(lacking)))
    return {name: found[name] for name in FIGURES}


def shown(value, form):
    return value if isinstance(value, str) else form % value


def worst(corners, name, pick):
    """The corner whose figure pick (min or max) chooses, among the corners that have the figure, or None."""
    having = [(corner, found[name]) for corner, found in corners if not isinstance(found[name], str)]
    return pick(having, key=lambda pair: pair[1]) if having else None


def table(corners):
    """The doc's toggle table from (corner, figures) pairs, with the least ratio and the greatest supply current.

    Returns the text and the (corner, value) pairs of those two, each None where no corner has the figure."""
    rows = [["Figure"] + ["%s %s" % (cell, name) for name, _ in corners for cell in ("hlo_tff", "dfrbp_1")]]
    for label, ours, kit, form in TABLE_ROWS:
        cells = [(shown(found[ours], form), shown(found[kit], form) if kit else "not measured") for _, found in corners]
        rows.append([label] + [text for pair in cells for text in pair])
    rows.append(["ratio of the maximum rates"]
                + [text for _, found in corners for text in (shown(found["ratio"], "%.3f"), "")])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines += ["   * - %s" % row[0]] + [("     - %s" % text).rstrip() for text in row[1:]]
    least, greatest = worst(corners, "ratio", min), worst(corners, "supply_ua", max)
    lines.append("")
    if least:
        lines.append("The least ratio is %.3f (%s)." % (least[1], least[0]))
    if greatest:
        lines.append("The greatest supply current at 1 GHz is %.1f uA (%s)." % (greatest[1], greatest[0]))
    return "\n".join(lines) + "\n", least, greatest


# the bench

def options(parser):
    parser.add_argument("--kit-netlist", default=str(KIT_NETLIST),
                        help="extracted %s (default %s)" % (KIT_CELL, KIT_NETLIST.relative_to(bench.ROOT)))
    parser.add_argument("--jobs", type=int, default=2, help="searches run side by side (default 2)")


SEARCHES = (("max", HLO, "max", search_max), ("min", HLO, "min", search_min),
            ("transition", HLO, "transition", search_transition), ("supply", HLO, "supply", search_supply),
            ("kit_max", KIT, "max", search_max), ("kit_min", KIT, "min", search_min),
            ("kit_supply", KIT, "supply", search_supply))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--table"]:
        try:
            text, _, _ = table([(Path(path).parent.name, read_figures(path)) for path in argv[1:]])
        except bench.BenchError as error:
            print("toggle table failed: %s" % error, file=sys.stderr)
            return 2
        print(text, end="")
        return 0

    started = wall.monotonic()
    try:
        args = bench.arguments("toggle", __doc__, argv, "netlist that holds hlo_tff", options)
        corner = bench.corner_of(args.corner, args.header)
        rig = setup({"hlo": args.netlist, "kit": args.kit_netlist}, corner, args.folder)
        searches = {key: Search(rig, chain, name) for key, chain, name, _ in SEARCHES}
        with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
            futures = [pool.submit(searched, searches[key], method) for key, _, _, method in SEARCHES]
            for future in futures:
                if future.exception():
                    pool.shutdown(cancel_futures=True)
                    raise future.exception()
    except (bench.BenchError, SearchError, OSError, subprocess.SubprocessError) as error:
        print("toggle failed: %s" % error, file=sys.stderr)
        return 2

    lines = [line for search in searches.values() for line in search.lines()]
    cpu = sum(trial.cpu_s for search in searches.values() for trial in search.trials.values())
    runs = sum(len(search.trials) for search in searches.values())
    lines.append("%d ngspice runs, %.0f s CPU, %.0f s wall at %s with %d jobs"
                 % (runs, cpu, wall.monotonic() - started, corner["name"], args.jobs))
    found, missing = figures(searches, corner["vdd"])
    lines += ["no %s: %s" % (name, reason) for name, reason in missing.items()]
    lines += ["%s = %.6g" % (name, value) for name, value in found.items()]
    (args.folder / "toggle.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if any(search.error for search in searches.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
