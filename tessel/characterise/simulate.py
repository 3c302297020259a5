"""ngspice runs: a persistent one-thread ngspice per worker and circuit, in the worker's own folder."""
import atexit
import multiprocessing.util
import os
import re
import selectors
import shutil
import subprocess
from collections import OrderedDict
from dataclasses import dataclass, field
from itertools import count
from pathlib import Path

import numpy as np

SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
REPLY_TIMEOUT_S = 600
SEED = 1
SESSIONS_PER_WORKER = 8
RELTOL = 1e-3
TRTOL = 7.0

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|no such vector|"
                        r"could not find|unknown (device|model|subckt)|simulation\(s\) aborted|"
                        r"is not available|no such device",
                        re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    models: str
    vdd: float
    temp: float


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
}


@dataclass
class Case:
    """One transient: piecewise-linear inputs in seconds and volts, loads in farads.

    max_step caps ngspice's internal step; None keeps ngspice's default, the print step.
    reltol and trtol are set again for every case, so a case never inherits the one before.
    initial maps nets inside the cell to volts that the operating point holds (.ic), so that a
    run starts with that state stored and every other node as after an unbounded hold."""
    waves: dict
    loads: dict
    tstop: float
    tstep: float = 10e-12
    info: dict = field(default_factory=dict)
    gear: bool = False
    max_step: float = None
    reltol: float = RELTOL
    trtol: float = TRTOL
    initial: dict = field(default_factory=dict)


def subcircuit_ports(netlist, cell):
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise SimulationError("%s holds no subcircuit %s" % (netlist, cell))


def subcircuit_elements(netlist, cell):
    """name -> (nodes, parameters) of every element of a cell's subcircuit; an X or M line's last
    node is its model or subcircuit name."""
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError("netlist %s is missing" % path)
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    elements, inside, found = {}, False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) >= 2 and words[1] == cell
            found |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and not words[0].startswith("."):
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            elements[words[0]] = (nodes, params)
    if not found:
        raise SimulationError("%s holds no subcircuit %s" % (path, cell))
    return elements


def subcircuit_nets(netlist, cell):
    """Every net name inside a subcircuit: its ports and the terminals of its elements."""
    nets = set(subcircuit_ports(netlist, cell))
    for name, (nodes, _) in subcircuit_elements(netlist, cell).items():
        kind = name[:1].upper()
        if kind in "XM":
            nets.update(nodes[:-1])
        elif kind in "RCLDVI":
            nets.update(nodes[:2])
        else:
            raise SimulationError("element %s is of no kind that the stored state reads" % name)
    return nets


def _check_cases(cases, inputs, ports, outputs, supplies=()):
    for case in cases:
        if sorted(case.waves) != inputs:
            raise SimulationError("cases of one run drive different inputs")
        for pin in inputs:
            times = [t for t, _ in case.waves[pin]]
            if any(b <= a for a, b in zip(times, times[1:])):
                raise SimulationError("points of %s are not in time order" % pin)
        if case.gear != cases[0].gear:
            raise SimulationError("cases of one run ask for different integration methods")
        if case.initial != cases[0].initial:
            raise SimulationError("cases of one run start from different stored states")
    missing = [p for p in ports if p not in inputs and p not in outputs and p not in ("VDD", "VSS")
               and p not in supplies]
    if missing:
        raise SimulationError("ports with no source or load: %s" % " ".join(missing))


def initial_line(netlist, cell, initial):
    """The .ic line of a case's stored state, whose every net the cell must hold."""
    if not initial:
        return []
    nets = subcircuit_nets(netlist, cell)
    missing = sorted(set(initial) - nets)
    if missing:
        raise SimulationError("%s has no net %s inside %s for the stored state" % (netlist, " ".join(missing), cell))
    return [".ic " + " ".join("v(xdut.%s)=%.6g" % (net, float(volts)) for net, volts in sorted(initial.items()))]


def circuit_text(netlist, cell, ports, corner, inputs, outputs, gear, supplies=None, initial=None):
    """The circuit that a session loads once; every case alters its sources and loads.
    supplies maps each supply port beyond VDD and VSS to its voltage; initial is the stored state
    that the operating point holds (.ic), so cases that start from another one need a session of their own."""
    lines = ["* tessel characterisation of %s at %s" % (cell, corner.name),
             ".lib cornerMOSlv.lib %s" % corner.models,
             ".include %s" % Path(netlist).resolve(),
             ".temp %g" % corner.temp,
             ".option num_threads=1 noinit noopiter"]
    if gear:
        # Trapezoidal integration rings on the supply current of a quiet cell, so the long
        # leakage runs use Gear integration.
        lines.append(".option method=gear")
    lines.append("vvdd VDD 0 %g" % corner.vdd)
    lines.append("vvss VSS 0 0")
    for name, voltage in (supplies or {}).items():
        lines.append("v%s %s 0 %g" % (name.lower(), name, voltage))
    for pin in inputs:
        lines.append("v%s %s 0 pwl(0 0)" % (pin.lower(), pin))
    for pin in outputs:
        lines.append("c%s %s 0 0" % (pin.lower(), pin))
    lines.append("xdut %s %s" % (" ".join(ports), cell))
    return lines + initial_line(netlist, cell, initial)


def vector_names(inputs, outputs, supplies=()):
    vectors = ["v(%s)" % p.lower() for p in list(inputs) + list(outputs)]
    return vectors + ["i(vvdd)"] + supply_currents(supplies) + ["i(v%s)" % p.lower() for p in inputs]


def supply_currents(supplies):
    """Vectors of the source currents of the supplies beyond VDD and VSS."""
    return ["i(v%s)" % name.lower() for name in supplies]


def case_commands(case, n, folder, inputs, outputs, supplies=()):
    """Control lines that simulate one case and write it to folder/caseN.txt."""
    out = Path(folder).resolve() / ("case%d.txt" % n)
    if re.search(r"\s", str(out)):
        raise SimulationError("ngspice cannot write to a path with white space: %s" % out)
    lines = []
    for pin in inputs:
        points = " ".join("%.9g %.6g" % (t, v) for t, v in case.waves[pin])
        lines.append("alter @v%s[pwl] = [ %s ]" % (pin.lower(), points))
    for pin in outputs:
        lines.append("alter @c%s[capacitance] = %.6g" % (pin.lower(), case.loads.get(pin, 0.0)))
    lines.append("option reltol=%g trtol=%g" % (case.reltol, case.trtol))
    tran = "tran %.4g %.6g" % (case.tstep, case.tstop)
    if case.max_step is not None:
        tran += " 0 %.4g" % case.max_step
    lines += [tran, "wrdata %s %s" % (out, " ".join(vector_names(inputs, outputs, supplies))), "destroy all"]
    return lines


def write_deck(folder, circuit, commands):
    """A batch deck that repeats the run on its own: the session's circuit and the run's commands."""
    lines = circuit + [".control", "set rndseed=%d" % SEED, "set wr_singlescale", "set wr_vecnames"]
    lines += commands + ["quit", ".endc", ".end", ""]
    Path(folder, "deck.sp").write_text("\n".join(lines))


def read_waveform(path, vectors):
    """Read one wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError("%s is missing" % path)
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise SimulationError("%s holds no waveform" % path)
    header = rows[0].split()
    expected = ["time"] + vectors
    if [h.lower() for h in header] != [e.lower() for e in expected]:
        raise SimulationError("%s has columns %s, expected %s" % (path, header, expected))
    try:
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise SimulationError("%s has an unparsed line: %s" % (path, error)) from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise SimulationError("%s has ragged rows" % path)
    if not np.all(np.isfinite(data)):
        raise SimulationError("%s holds a value that is not finite" % path)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError("%s has time out of order" % path)
    return {name.lower(): data[:, i] for i, name in enumerate(expected)}


def check_log(text):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError("ngspice: %s" % line.strip())


class Session:
    """One ngspice in pipe mode that holds a loaded circuit; commands go in and replies are read
    up to an echoed mark. Loading the kit's models takes longer than a short transient, so a
    search or a table reuses the loaded circuit."""

    def __init__(self, folder, circuit):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.circuit = circuit
        (self.folder / "circuit.sp").write_text("\n".join(circuit + [".end", ""]))
        shutil.copyfile(SPICEINIT, self.folder / ".spiceinit")
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", "circuit.sp"], cwd=self.folder, env=env,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.marks = 0
        self.buffer = ""
        log = self.send(["set rndseed=%d" % SEED, "set wr_singlescale", "set wr_vecnames"])
        (self.folder / "load.log").write_text(log)
        check_log(log)

    def send(self, commands):
        """Send commands and return everything ngspice printed until the echoed mark."""
        self.marks += 1
        mark = "tessel-mark-%d" % self.marks
        try:
            self.process.stdin.write("\n".join(commands + ["echo " + mark, ""]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError("ngspice in %s has stopped" % self.folder) from None
        selector = selectors.DefaultSelector()
        selector.register(self.process.stdout, selectors.EVENT_READ)
        chunks = []
        try:
            while True:
                lines = self.buffer.split("\n")
                for k, line in enumerate(lines[:-1]):
                    if line.strip() == mark:
                        chunks.append("\n".join(lines[:k]))
                        self.buffer = "\n".join(lines[k + 1:])
                        return "\n".join(chunks)
                if not selector.select(REPLY_TIMEOUT_S):
                    self.close()
                    raise SimulationError("ngspice gave no reply in %d s in %s" % (REPLY_TIMEOUT_S, self.folder))
                data = os.read(self.process.stdout.fileno(), 65536).decode(errors="replace")
                if not data:
                    self.close()
                    raise SimulationError("ngspice in %s stopped: %s" % (self.folder, self.buffer[-2000:]))
                self.buffer += data
        finally:
            selector.close()

    def cpu_seconds(self):
        """User plus system time of the ngspice process so far."""
        try:
            fields = Path("/proc/%d/stat" % self.process.pid).read_text().rsplit(")", 1)[1].split()
        except OSError:
            return 0.0
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def alive(self):
        return self.process.poll() is None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()


_sessions = OrderedDict()
_started = count()
_finalizer = []


def session(root, circuit):
    """This worker's session for a circuit, started on first use; the least recently used closes."""
    key = "\n".join(circuit)
    found = _sessions.get(key)
    if found is not None and found.alive():
        _sessions.move_to_end(key)
        return found, False
    if found is not None:
        del _sessions[key]
    while len(_sessions) >= SESSIONS_PER_WORKER:
        _, old = _sessions.popitem(last=False)
        old.close()
    if not _finalizer:
        # A pool worker ends through multiprocessing's finalizers, not atexit, and its ngspice
        # must be waited for, so that its CPU time counts to the process that started the pool.
        _finalizer.append(multiprocessing.util.Finalize(None, close_sessions, exitpriority=10))
        atexit.register(close_sessions)
    folder = Path(root) / ("worker%d-%d" % (os.getpid(), next(_started)))
    started = Session(folder, circuit)
    _sessions[key] = started
    return started, True


def close_sessions():
    while _sessions:
        _, old = _sessions.popitem()
        old.close()


def run(folder, netlist, cell, ports, corner, cases, outputs, sessions="build/char/sessions", supplies=None):
    """Simulate the cases in this worker's ngspice for the circuit and return one waveform dict
    per case. The folder gets the run's own deck, its log and its usage."""
    if not cases:
        raise SimulationError("a run needs at least one case")
    inputs = sorted(cases[0].waves)
    supplies = dict(supplies or {})
    _check_cases(cases, inputs, ports, outputs, supplies)
    circuit = circuit_text(netlist, cell, ports, corner, inputs, outputs, cases[0].gear, supplies,
                           cases[0].initial)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("case*.txt"):
        old.unlink()
    commands = []
    for n, case in enumerate(cases):
        commands += case_commands(case, n, folder, inputs, outputs, supplies)
    write_deck(folder, circuit, commands)

    before = 0.0
    ngspice, started = session(sessions, circuit)
    if not started:
        before = ngspice.cpu_seconds()
    log = ngspice.send(commands)
    cpu = ngspice.cpu_seconds() - before
    (folder / "run.log").write_text(log)
    (folder / "usage.txt").write_text("transients %d\nprocesses %d\ncpu_s %.3f\n"
                                      % (len(cases), int(started), cpu))
    try:
        check_log(log)
    except SimulationError as error:
        raise SimulationError("%s in %s" % (error, folder)) from None
    vectors = vector_names(inputs, outputs, supplies)
    return [read_waveform(folder / ("case%d.txt" % n), vectors) for n in range(len(cases))]
