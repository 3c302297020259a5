"""ngspice runs: one process with one thread per run, each in its own folder."""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
RUN_TIMEOUT_S = 600
SEED = 1

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|no such vector|"
                        r"could not find|unknown (device|model|subckt)|simulation\(s\) aborted",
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
    """One transient: piecewise-linear inputs in seconds and volts, loads in farads."""
    waves: dict
    loads: dict
    tstop: float
    tstep: float = 10e-12
    info: dict = field(default_factory=dict)
    gear: bool = False


def subcircuit_ports(netlist, cell):
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise SimulationError("%s holds no subcircuit %s" % (netlist, cell))


def _param(pin, kind, k):
    return "p_%s_%s%d" % (pin.lower(), kind, k)


def write_deck(folder, netlist, cell, ports, corner, cases, outputs):
    """Write deck.sp for the cases; every case must give each input the same number of points."""
    first = cases[0]
    inputs = sorted(first.waves)
    for case in cases:
        if sorted(case.waves) != inputs:
            raise SimulationError("cases of one run drive different inputs")
        for pin in inputs:
            if len(case.waves[pin]) != len(first.waves[pin]):
                raise SimulationError("cases of one run give %s different point counts" % pin)
            times = [t for t, _ in case.waves[pin]]
            if any(b <= a for a, b in zip(times, times[1:])):
                raise SimulationError("points of %s are not in time order" % pin)
    missing = [p for p in ports if p not in inputs and p not in outputs and p not in ("VDD", "VSS")]
    if missing:
        raise SimulationError("ports with no source or load: %s" % " ".join(missing))

    lines = ["* tessel characterisation of %s at %s" % (cell, corner.name),
             ".lib cornerMOSlv.lib %s" % corner.models,
             ".include %s" % Path(netlist).resolve(),
             ".temp %g" % corner.temp,
             ".option num_threads=1"]
    if any(case.gear for case in cases):
        # Trapezoidal integration rings on the supply current of a quiet cell, so the long
        # leakage runs use Gear integration.
        if not all(case.gear for case in cases):
            raise SimulationError("cases of one run ask for different integration methods")
        lines.append(".option method=gear")
    params = []
    for pin in inputs:
        for k, (t, v) in enumerate(first.waves[pin]):
            params.append("%s=%.6g %s=%.6g" % (_param(pin, "t", k), t, _param(pin, "v", k), v))
    for pin in outputs:
        params.append("cl_%s=%.6g" % (pin.lower(), first.loads.get(pin, 0.0)))
    for item in params:
        lines.append(".param " + item)
    lines.append("vvdd VDD 0 %g" % corner.vdd)
    lines.append("vvss VSS 0 0")
    for pin in inputs:
        points = " ".join("{%s} {%s}" % (_param(pin, "t", k), _param(pin, "v", k))
                          for k in range(len(first.waves[pin])))
        lines.append("v%s %s 0 pwl(%s)" % (pin.lower(), pin, points))
    for pin in outputs:
        lines.append("c%s %s 0 {cl_%s}" % (pin.lower(), pin, pin.lower()))
    lines.append("xdut %s %s" % (" ".join(ports), cell))

    vectors = ["v(%s)" % p.lower() for p in inputs + list(outputs)]
    vectors += ["i(vvdd)"] + ["i(v%s)" % p.lower() for p in inputs]
    lines += [".control", "set rndseed=%d" % SEED, "set wr_singlescale", "set wr_vecnames"]
    for n, case in enumerate(cases):
        for pin in inputs:
            for k, (t, v) in enumerate(case.waves[pin]):
                lines.append("alterparam %s=%.9g" % (_param(pin, "t", k), t))
                lines.append("alterparam %s=%.6g" % (_param(pin, "v", k), v))
        for pin in outputs:
            lines.append("alterparam cl_%s=%.6g" % (pin.lower(), case.loads.get(pin, 0.0)))
        lines.append("reset")
        lines.append("tran %.4g %.6g" % (case.tstep, case.tstop))
        lines.append("wrdata case%d.txt %s" % (n, " ".join(vectors)))
        lines.append("destroy all")
    lines += ["echo tessel run complete", "quit", ".endc", ".end", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("case*.txt"):
        old.unlink()
    (folder / "deck.sp").write_text("\n".join(lines))
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    return vectors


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
    if "tessel run complete" not in text:
        raise SimulationError("ngspice stopped before the end of its control block")


def run(folder, netlist, cell, ports, corner, cases, outputs):
    """Simulate the cases in one ngspice process and return one waveform dict per case."""
    if not cases:
        raise SimulationError("a run needs at least one case")
    vectors = write_deck(folder, netlist, cell, ports, corner, cases, outputs)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError("ngspice timed out in %s" % folder) from None
    log = done.stdout + done.stderr
    Path(folder, "run.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError("ngspice exited with %d in %s" % (done.returncode, folder))
    try:
        check_log(log)
    except SimulationError as error:
        raise SimulationError("%s in %s" % (error, folder)) from None
    return [read_waveform(Path(folder, "case%d.txt" % n), vectors) for n in range(len(cases))]
