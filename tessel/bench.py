"""Shared parts of the ngspice benches: corners, deck preambles, instances, sources, runs and probes."""
import argparse
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from tessel.characterise.simulate import SEED, SimulationError, check_log, read_waveform
from tessel.characterise.simulate import subcircuit_elements as simulate_elements

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_VERILOG = [KIT / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v", KIT / "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
CELL_LIMITS = ROOT / "signoff/tessel.limits.toml"
BLOCK_LIMITS = ROOT / "signoff/pixel.limits.toml"
CONFIG = ROOT / "signoff/tessel.toml"
CORNER_LIBRARY = {"sg13_lv": "cornerMOSlv.lib", "sg13_hv": "cornerMOShv.lib"}

# CMOS read thresholds as fractions of VDD
LOW = 0.2
HIGH = 0.8

# ngspice stopped on a time step too small in the pixel's transients, at one corner or another
# and wherever the options moved it, with its default solver and also with KLU and Gear alone.
# KLU, Gear, looser absolute tolerances and a 100 Gohm shunt on every node ran through everywhere.
SOLVER = "klu method=gear"
SHUNTS = "vntol=5e-5 abstol=1e-11 rshunt=1e11"
ROBUST = SOLVER + " " + SHUNTS

# The options of every transient of the power-gated pixel. With the default reltol of 1e-3 the
# step control let single steps of 100 to 250 ps cross a transition of the whole chain (an edge
# of SHIFT or SCK) and then refused every later step at SO, down to "timestep too small".
# reltol=1e-4 keeps those steps short. The standby bench takes no shunt, which adds a current.
PIXEL_OPTIONS = SOLVER + " reltol=1e-4"

# the CML level standard and hlo_tff's ports
CML_SWING = 0.35
HLO_CELL = "hlo_tff"
HLO_PORTS = ("CK", "CK_N", "Q", "Q_N", "SLEEP", "RST", "VBN", "VDD", "VSS")
Q_LOAD_F = 10e-15
# a CML pair reads as a state beyond this differential
LEAST_DIFFERENTIAL = 0.15

# dh_pswitch's ports
SWITCH_CELL = "dh_pswitch"
SWITCH_PORTS = ("SLEEP", "SLEEP_O", "VDDG", "VDD", "VSS")

# the power-gated pixel's ports, and those of pixel_kit, which has no header and one supply
PIXEL_INPUTS = ("HIT", "SHUTTER", "SI", "SCK", "SHIFT")
PIXEL_PORTS = PIXEL_INPUTS + ("SLEEP", "SLEEP_O", "SO", "VDDG", "VSS")
PIXEL_KIT_PORTS = PIXEL_INPUTS + ("SO", "VDD", "VSS")
SO_LOAD_F = 10e-15

VALUE = re.compile(r"^(\S+)\s+=\s+(\S+)$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class BenchError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError("unreadable number: %s" % text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def micrometres(text):
    """A SPICE length in um, rounded to 1 pm."""
    return round(spice_number(text) * 1e6, 6)


# corners and netlists

def read_toml(path):
    """A TOML file's table; one that does not parse fails."""
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError("%s is unreadable: %s" % (path, error)) from None


def limits_corners(limits_file):
    """The [[corner]] tables of a locked limits file, in its order; none, a corner without a name,
    or a missing or garbled file fails."""
    path = Path(limits_file)
    if not path.is_file():
        raise BenchError("%s is missing" % path)
    corners = read_toml(path).get("corner", [])
    if not corners or not all(isinstance(c.get("name"), str) and c["name"] for c in corners):
        raise BenchError("%s gives no named corners" % path)
    return corners


def corner_names(limits_file):
    """The names of the corners that a locked limits file gives, in its order."""
    return [c["name"] for c in limits_corners(limits_file)]


def corner_of(name, header=None, limits_file=CELL_LIMITS):
    """The corner's process, VDD and temperature: signoff's environment first, else the locked limits."""
    found = [c for c in limits_corners(limits_file) if c["name"] == name]
    if not found:
        raise BenchError("%s names no corner %s" % (limits_file, name))
    corner = dict(found[0])
    if os.environ.get("SIGNOFF_CORNER") == name:
        for key in ("vdd", "temp"):
            corner[key] = float(os.environ.get("SIGNOFF_%s" % key.upper()) or corner[key])
        corner["process"] = os.environ.get("SIGNOFF_PROCESS") or corner["process"]
    if header:
        if not Path(header).is_file():
            raise BenchError("header %s is missing" % header)
        corner["header"] = str(header)
    return corner


def subcircuit_ports(netlist, cell, expected):
    """The ports of a subcircuit as the netlist orders them; each must be one of the expected."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError("netlist %s is missing" % path)
    joined = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [w for w in words[2:] if "=" not in w]
            if sorted(p.upper() for p in ports) != sorted(p.upper() for p in expected):
                raise BenchError("%s in %s has ports %s, not %s" % (cell, path, " ".join(ports), " ".join(expected)))
            return ports
    raise BenchError("%s holds no subcircuit %s" % (path, cell))


def cell_fixture(cell, config=CONFIG):
    """The SPICE lines that stand in for a cell's bias, from its [[cell]] entry in the signoff file."""
    path = Path(config)
    if not path.is_file():
        raise BenchError("%s is missing" % path)
    found = [c for c in read_toml(path).get("cell", []) if c.get("name") == cell]
    if len(found) != 1 or not str(found[0].get("fixture", "")).strip():
        raise BenchError("%s holds no single [[cell]] %s with a fixture" % (path, cell))
    return [line for line in found[0]["fixture"].splitlines() if line.strip()]


# deck lines

def preamble(title, corner, includes=(), options="", families=("sg13_lv",), res=False, kit_cells=False):
    """Title, models and temperature of a corner, the included netlists and the options.

    signoff's header, where the corner has one, stands in for the kit's corner libraries."""
    lines = [title if title.startswith("*") else "* " + title]
    header = Path(corner["header"]).read_text(errors="replace") if corner.get("header") else None
    if header is not None:
        lines.append(".include %s" % Path(corner["header"]).resolve())
    else:
        for family in families:
            if family not in CORNER_LIBRARY:
                raise BenchError("no corner library is known for %s" % family)
            lines.append(".lib %s mos_%s" % (CORNER_LIBRARY[family], corner["process"]))
        if res:
            lines.append(".lib cornerRES.lib res_%s" % corner.get("res", "typ"))
        lines.append(".temp %g" % corner["temp"])
    lines += [".include %s" % Path(path).resolve() for path in includes]
    if kit_cells and (header is None or "sg13g2_stdcell.spice" not in header):
        lines.append(".include %s" % KIT_SPICE)
    lines.append((".option num_threads=1 " + options).strip())
    return lines


def supplies(vdd, **more):
    """VDD and VSS sources, and one for each further supply net named with its volts."""
    lines = ["vvdd VDD 0 %g" % vdd, "vvss VSS 0 0"]
    return lines + ["v%s %s 0 %g" % (net.lower(), net, volts) for net, volts in more.items()]


def instance(name, cell, ports, nets):
    """One subcircuit instance, its ports in the netlist's order joined to nets by port name."""
    try:
        joined = [nets[port] if port in nets else nets[port.upper()] for port in ports]
    except KeyError as error:
        raise BenchError("instance %s of %s has no net for port %s" % (name, cell, error)) from None
    return "%s %s %s" % (name, " ".join(joined), cell)


def levels(changes, low, high, initial, slew):
    """PWL points (ps, volts) from (ps, level) changes: a change starts at its time and lasts slew.

    A change at time 0 sets the starting level; a change to the level already held adds no point."""
    volts = {0: low, 1: high}
    level = initial
    points = []
    for time, new in changes:
        if time == 0:
            level = new
            continue
        if new != level:
            points += [(time, volts[level]), (time + slew, volts[new])]
            level = new
    start = changes[0][1] if changes and changes[0][0] == 0 else initial
    return [(0, volts[start])] + points


def pwl(name, node, points, per_line=4):
    """A PWL voltage source from (ps, volts) points, folded over continuation lines."""
    text = ["%.12g %.6g" % (time * 1e-12, volts) for time, volts in points]
    lines = ["%s %s 0 pwl(" % (name, node)]
    lines += ["+ " + " ".join(text[k:k + per_line]) for k in range(0, len(text), per_line)]
    return lines + ["+ )"]


def pulse(name, node, low, high, delay, rise, fall, width, period):
    """A periodic pulse source; times in ps, width is the flat top between the ramps."""
    return ["%s %s 0 pulse(%.6g %.6g %.12g %.12g %.12g %.12g %.12g)"
            % (name, node, low, high, delay * 1e-12, rise * 1e-12, fall * 1e-12, width * 1e-12, period * 1e-12)]


def tran(step, stop, max_step=None):
    """A transient analysis line; times in ps."""
    return "tran %gp %gp 0 %gp" % (step, stop, step if max_step is None else max_step)


def control(analysis, probes, wave=None):
    """The control block: one thread, the seed, the analysis, then the probes written to wave or printed."""
    lines = [".control", "set num_threads=1", "set rndseed=%d" % SEED]
    if wave:
        # wrdata prints 8 digits by default, which merges time points that ngspice takes a few
        # femtoseconds apart at a breakpoint after 1 us; 15 digits keep the time rising.
        lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=15", analysis,
                  "wrdata %s %s" % (wave, " ".join(probes))]
    else:
        lines += [analysis] + ["print %s" % probe for probe in probes]
    return lines + ["quit", ".endc", ".end", ""]


# runs

def wave_file(folder, name):
    """The absolute path that a deck's wrdata writes, folder/name.txt, cleared of an earlier run's file."""
    wave = (Path(folder) / ("%s.txt" % name)).resolve()
    if wave.exists():
        wave.unlink()
    if re.search(r"\s", str(wave)):
        raise BenchError("ngspice cannot write to a path with white space: %s" % wave)
    return wave


def run_deck(text, folder, name):
    """Write a deck to folder/name.sp and simulate it in one single-threaded ngspice process.

    Returns the log and the CPU seconds of ngspice; an exit code or an error line in the log fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("%s.sp" % name)
    path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    if "SPICE_USERINIT_DIR" not in environment:
        # Outside signoff, ngspice finds the kit's models and OSDI devices through the
        # kit's start-up file, which it reads from the working folder.
        shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    log = folder / ("%s.log" % name)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError("ngspice exited with %d, see %s" % (code, log))
    try:
        check_log(text)
    except SimulationError as error:
        raise BenchError("%s (see %s)" % (error, log)) from None
    return text, usage.ru_utime + usage.ru_stime


def read_probes(path, probes, stop):
    """Probes' waveform as wrdata wrote it, which must reach stop (ps)."""
    try:
        waveform = read_waveform(path, probes)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    if waveform["time"][-1] < stop * 1e-12 * (1 - 1e-9):
        raise BenchError("%s ends at %g s, before the end of the sequence" % (path, waveform["time"][-1]))
    return waveform


def read_values(log, probes=None):
    """Every 'name = number' line of an ngspice log, keyed in lower case; each probe asked for must be there."""
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError("unreadable value line: %s" % line.strip()) from None
    if probes is None:
        return values
    missing = [probe for probe in probes if probe.lower() not in values]
    if missing:
        raise BenchError("the run printed no %s" % " ".join(missing))
    return {probe: values[probe.lower()] for probe in probes}


def at(waveform, probe, time):
    """A probe's value at a time in ps."""
    return float(np.interp(time * 1e-12, waveform["time"], waveform[probe]))


def ratio(numerator, denominator):
    """numerator / denominator, two figures that must both be positive and finite."""
    if not (math.isfinite(numerator) and math.isfinite(denominator) and numerator > 0 and denominator > 0):
        raise BenchError("a comparison needs two positive figures, not %g and %g" % (numerator, denominator))
    return numerator / denominator


def differential_error(difference, state):
    """Why a CML pair's difference (volts) does not read as state, or None where it does."""
    reasons = []
    if difference * (1 if state else -1) < 0:
        reasons.append("wrong sign")
    if abs(difference) < LEAST_DIFFERENTIAL:
        reasons.append("under %.0f mV" % (LEAST_DIFFERENTIAL * 1000))
    return ", ".join(reasons) or None


# hlo_tff held with its clock stopped

# the clock stopped high with the master holding Q = 1, and stopped low with the slave holding it
HLO_PHASES = {
    "CK high": {"CK": 1, "m": 1, "s": 1, "Q": 1},
    "CK low": {"CK": 0, "m": 0, "s": 1, "Q": 1},
}
BALANCE_PROBE = "@n.xm.nsg13_lv_nmos[gm]"


def hlo_node_probe(net):
    """The probe of a port or an inner net of the hlo_tff instance xdut."""
    return "v(%s)" % (net if net in HLO_PORTS else "xdut." + net)


# the nets of hlo_tff that hold no state: pair sources, tails, bias and the sleep inverter
HLO_STATELESS = ("mr", "sr", "ml", "sl", "tr", "tl", "qs", "vbi", "sleep_n", "VBN")


def hlo_state_nodeset(state, vdd, guess=None):
    """A .nodeset line of a state of m, s and Q at the level standard, and of other nets at guessed volts."""
    low = vdd - CML_SWING
    pairs = []
    for node in ("m", "s", "Q"):
        complement = node + ("_N" if node == "Q" else "_n")
        high, other = (vdd, low) if state[node] else (low, vdd)
        pairs += ["%s=%g" % (hlo_node_probe(node), high), "%s=%g" % (hlo_node_probe(complement), other)]
    pairs += ["%s=%.6g" % (hlo_node_probe(net), volts) for net, volts in sorted((guess or {}).items())]
    return ".nodeset " + " ".join(pairs)


def hlo_held_deck(title, netlist, ports, corner, phase, probes, guess=None, held=True):
    """An operating point of hlo_tff with the clock stopped, started from the state that the phase names.

    guess gives more nets' starting volts. With held False the deck has no .nodeset, and ngspice
    settles at the balanced point."""
    vdd = corner["vdd"]
    low = vdd - CML_SWING
    state = HLO_PHASES[phase]
    lines = preamble(title, corner, [netlist], res=True) + supplies(vdd)
    lines += ["* bias fixture"] + hlo_fixture(netlist)
    clock = (vdd, low) if state["CK"] else (low, vdd)
    lines += ["vck CK 0 %g" % clock[0], "vck_n CK_N 0 %g" % clock[1], "vsleep SLEEP 0 0", "vrst RST 0 0",
              instance("xdut", HLO_CELL, ports, {port: port for port in HLO_PORTS})]
    if held:
        lines.append(hlo_state_nodeset(state, vdd, guess))
    return "\n".join(lines + control("op", probes))


def hlo_stateless_levels(netlist, ports, corner, phase, folder, name):
    """net -> volts of the stateless nets at the cell's balanced point, with the clock stopped in a phase.

    A Newton iteration from the state's levels alone can fail on a larger cell, and ngspice's gmin
    stepping then settles at balance, so a held point starts from these levels as well."""
    probes = [hlo_node_probe(net) for net in HLO_STATELESS]
    title = "* tessel: %s at %s, %s, balanced" % (HLO_CELL, corner["name"], phase)
    log, _ = run_deck(hlo_held_deck(title, netlist, ports, corner, phase, probes, held=False), folder, name)
    values = read_values(log, probes)
    return {net: values[hlo_node_probe(net)] for net in HLO_STATELESS}


def hlo_held_run(title, netlist, ports, corner, phase, probes, folder, name):
    """The log of a held operating point, started from the state and the balanced point's other levels."""
    guess = hlo_stateless_levels(netlist, ports, corner, phase, folder, name + "_balanced")
    log, _ = run_deck(hlo_held_deck(title, netlist, ports, corner, phase, probes, guess), folder, name)
    return log


def held_error(nodes, phase, least):
    """Why an operating point's nodes (net -> volts) do not hold the state that the phase names, or None."""
    for node, level in HLO_PHASES[phase].items():
        if node == "CK":
            continue
        difference = nodes[node] - nodes[node + ("_N" if node == "Q" else "_n")]
        if difference * (1 if level else -1) < least:
            return "%s: %s differential %.0f mV, not the state asked for" % (phase, node, difference * 1000)
    return None


def balance_deck(title, corner, w, l, current, drain, gate):
    """One NMOS of a pair at balance (w, l in um): a current forced into its source, its body on VSS."""
    lines = preamble(title, corner)
    lines += ["vd d 0 %g" % drain, "vg g 0 %g" % gate, "is src 0 %g" % current,
              "xm d g src 0 sg13_lv_nmos w=%gu l=%gu ng=1" % (w, l)]
    return "\n".join(lines + control("op", [BALANCE_PROBE]))


# devices and loads of a cell's netlist

MODELS = KIT / "libs.tech/ngspice/models"
# rppd model constants of the kit (resistors_mod.lib): width bias, head resistance per width, temperature terms
RPPD_DW = 0.006
RPPD_RZ = 35e-6
RPPD_TC1, RPPD_TC2, RPPD_TC1_HEAD = 170e-6, 0.4e-6, -950e-6
RPPD_TNOM = 27.0


def subcircuit_elements(path, cell):
    """name -> (nodes, parameters) of every element of a cell's subcircuit."""
    try:
        return simulate_elements(path, cell)
    except SimulationError as error:
        raise BenchError(str(error)) from None


def read_mos(path, cell, model="sg13_lv_nmos"):
    """name -> (drain, gate, source, w, l) of each transistor of one model in a cell's subcircuit."""
    devices = {}
    for name, (nodes, params) in subcircuit_elements(path, cell).items():
        if model in nodes:
            if len(nodes) != 5 or nodes[4] != model or "w" not in params or "l" not in params:
                raise BenchError("unreadable transistor %s in %s: %s" % (name, path, " ".join(nodes)))
            devices[name] = (nodes[0], nodes[1], nodes[2], params["w"], params["l"])
    if not devices:
        raise BenchError("%s holds no %s of %s" % (path, model, cell))
    return devices


def match_devices(schematic, extracted):
    """Schematic name -> extracted name, by terminal nets and size; drain and source may be exchanged."""
    def key(device):
        drain, gate, source, w, l = device
        return frozenset((drain, source)), gate, w, l

    found = {}
    for name, device in extracted.items():
        found.setdefault(key(device), []).append(name)
    names = {}
    for name, device in schematic.items():
        candidates = found.get(key(device), [])
        if len(candidates) != 1:
            raise BenchError("%s matches %d extracted devices" % (name, len(candidates)))
        names[name] = candidates[0]
    return names


def sheet_resistance(res, name="rsh_rppd"):
    """A sheet resistance of a resistor corner (typ, wcs, bcs) as the kit's cornerRES.lib gives it."""
    text = (MODELS / "cornerRES.lib").read_text()
    block = re.search(r"^\.LIB res_%s\s*$(.*?)^\.ENDL" % re.escape(res), text, flags=re.M | re.S | re.I)
    value = block and re.search(r"%s\s*=\s*([0-9.]+)" % re.escape(name), block.group(1))
    if not value:
        raise BenchError("the kit's cornerRES.lib gives no %s for res_%s" % (name, res))
    return float(value.group(1))


def load_ohms(w, l, res, temp):
    """Hand calculation of an rppd load (w, l in um): the body's squares at the corner's sheet resistance, and two heads."""
    rise = temp - RPPD_TNOM
    body = sheet_resistance(res) * l / (w + RPPD_DW) * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise * rise)
    heads = 2 * RPPD_RZ / (w * 1e-6) * (1 + RPPD_TC1_HEAD * rise)
    return body + heads


# the bias fixture of hlo_tff

def hlo_fixture_lines(load_w, load_l, tail_w, tail_l):
    """The SPICE lines that stand in for hlo_tff's bias, sizes in um.

    A replica rppd of a load's size is held at the swing, and its current is mirrored into a
    diode of the reading tail's size, so that the tails carry the swing over a load at each corner."""
    return ["XRB VDD rbv VSS rppd w=%gu l=%gu" % (load_w, load_l),
            "ERB rbe VSS VDD VSS 1",
            "VRB rbe rbv %g" % CML_SWING,
            "FRB VDD VBN VRB -1",
            "XMB VBN VBN VSS VSS sg13_lv_nmos w=%gu l=%gu ng=1" % (tail_w, tail_l)]


def read_bias_sizes(path, cell=HLO_CELL):
    """w and l in um of the load on net m and of the reading tail (gate vbi, drain tr) of hlo_tff.

    The extractor writes some devices source first, so tr may stand on either channel terminal."""
    loads, tails = [], []
    for name, (nodes, params) in subcircuit_elements(path, cell).items():
        if "rppd" in nodes and "m" in nodes[:2]:
            loads.append((name, params))
        elif "sg13_lv_nmos" in nodes and len(nodes) == 5 and nodes[1] == "vbi" and "tr" in (nodes[0], nodes[2]):
            tails.append((name, params))
    found = []
    for what, devices in (("loads on m", loads), ("reading tails (gate vbi, drain tr)", tails)):
        if len(devices) != 1:
            sizes = ", ".join("%s w=%s l=%s" % (name, params.get("w"), params.get("l")) for name, params in devices)
            raise BenchError("%s in %s has %d %s, not one%s" % (cell, path, len(devices), what, sizes and ": " + sizes))
        name, params = devices[0]
        try:
            found += [micrometres(params[key]) for key in ("w", "l")]
        except KeyError as error:
            raise BenchError("%s in %s has no %s" % (name, path, error)) from None
    return tuple(found)


def hlo_fixture(netlist):
    """The bias fixture of the hlo_tff in a netlist, sized from its own load and reading tail."""
    return hlo_fixture_lines(*read_bias_sizes(netlist))


def read_loads(path):
    """w and l in um of each rppd of a netlist."""
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    loads = {}
    for line in text.splitlines():
        words = line.split()
        if "rppd" in words:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            try:
                loads[words[0]] = tuple(float(params[k].rstrip("u")) for k in ("w", "l"))
            except (KeyError, ValueError):
                raise BenchError("unreadable rppd: %s" % line) from None
    return loads


# command line

def arguments(bench, description, argv, netlist_help="netlist that holds the cell", more=None):
    """The options of a signoff [[bench]] command, with signoff's environment as their defaults.

    more, if given, adds a bench's own options to the parser before it reads argv."""
    parser = argparse.ArgumentParser(prog="python3 -m tessel.%s" % bench, description=description)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="%s (default $SIGNOFF_NETLIST)" % netlist_help)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and temperature (default $SIGNOFF_HEADER, else the kit's models for the corner)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ_1p20V_25C"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR, else build/%s/CORNER)" % bench)
    if more:
        more(parser)
    args = parser.parse_args(argv)
    if not args.netlist:
        raise BenchError("no netlist: give --netlist or set SIGNOFF_NETLIST")
    args.folder = Path(args.folder or ROOT / "build" / bench / args.corner)
    args.folder.mkdir(parents=True, exist_ok=True)
    return args


if __name__ == "__main__":
    # python3 -m tessel.bench corners LIMITS: the corner names, for the Makefile
    import sys
    if len(sys.argv) != 3 or sys.argv[1] != "corners":
        sys.exit("usage: python3 -m tessel.bench corners LIMITS")
    try:
        print(" ".join(corner_names(sys.argv[2])))
    except BenchError as error:
        sys.exit("bench: %s" % error)
