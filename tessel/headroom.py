"""Operating points of every node and stack device of the extracted hlo_tff, with the clock stopped in each phase."""
import argparse
import os
import re
import sys
from pathlib import Path

from tessel import hold, readout

ROOT = Path(__file__).resolve().parent.parent
CELL = hold.CELL
NODES = ("m", "m_n", "s", "s_n", "Q", "Q_N", "mr", "sr", "ml", "sl", "tr", "tl", "qs", "vbi")
# the clock stopped high with the master holding Q = 1, and stopped low with the slave holding it
PHASES = {
    "CK high": {"CK": 1, "m": 1, "s": 1, "Q": 1},
    "CK low": {"CK": 0, "m": 0, "s": 1, "Q": 1},
}
PAIRS = (("reading", ("XMR1", "XMR2", "XSR1", "XSR2"), "XTR"), ("latching", ("XML1", "XML2", "XSL1", "XSL2"), "XTL"),
         ("output", ("XO1", "XO2"), "XTO"))
VALUE = re.compile(r"^(\S+)\s+=\s+(\S+)$")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
LOADS = ("XRO1", "XRO2")
# rppd model constants of the kit (resistors_mod.lib): width bias, head resistance per width, temperature terms
RPPD_DW = 0.006
RPPD_RZ = 35e-6
RPPD_TC1, RPPD_TC2, RPPD_TC1_HEAD = 170e-6, 0.4e-6, -950e-6
RPPD_TNOM = 27.0
DEVICE = re.compile(r"^@n\.xdut\.(x\w+)\.nsg13_lv_nmos\[(\w+)\]$")
PARAMETERS = ("ids", "vdss", "vth", "gm")


class HeadroomError(RuntimeError):
    pass


def read_mos(path):
    """name -> (drain, gate, source, w, l) of each sg13_lv_nmos in the cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError("netlist %s is missing" % path)
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    devices, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == CELL
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "sg13_lv_nmos" in words:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words if "=" in w)
            if len(nodes) != 5 or "w" not in params or "l" not in params:
                raise HeadroomError("unreadable transistor in %s: %s" % (path, line))
            devices[words[0]] = (nodes[0], nodes[1], nodes[2], params["w"], params["l"])
    if not devices:
        raise HeadroomError("%s holds no NMOS of %s" % (path, CELL))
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
            raise HeadroomError("%s matches %d extracted devices" % (name, len(candidates)))
        names[name] = candidates[0]
    return names


def read_values(log):
    """Every 'name = number' line of an ngspice log."""
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise HeadroomError("unreadable value line: %s" % line.strip()) from None
    return values


def deck(netlist, ports, corner, phase, devices):
    """An operating point with the clock stopped, started from the state that the phase names."""
    vdd = corner["vdd"]
    low = vdd - hold.SWING
    state = PHASES[phase]
    lines = hold.preamble("* tessel headroom: %s at %s, %s" % (CELL, corner["name"], phase), netlist, corner)
    clock = (vdd, low) if state["CK"] else (low, vdd)
    lines += ["vck CK 0 %g" % clock[0], "vck_n CK_N 0 %g" % clock[1], "vsleep SLEEP 0 0", "vrst RST 0 0",
              hold.instance("xdut", ports, {port: port for port in hold.PORTS})]
    nodeset = []
    for node, port in (("xdut.m", "m"), ("xdut.s", "s"), ("Q", "Q")):
        high = state[port] == 1
        nodeset += ["v(%s)=%g" % (node, vdd if high else low), "v(%s_n)=%g" % (node, low if high else vdd)]
    lines.append(".nodeset " + " ".join(nodeset))
    probes = ["v(%s)" % (node if node in ("Q", "Q_N") else "xdut." + node) for node in NODES]
    probes += ["@n.xdut.%s.nsg13_lv_nmos[%s]" % (name.lower(), p) for name in devices for p in PARAMETERS]
    lines += [".control", "set num_threads=1", "op"]
    lines += ["print %s" % probe for probe in probes]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(netlist, corner, phase, devices, folder):
    ports = readout.subcircuit_ports(netlist, CELL, hold.PORTS)
    name = "headroom_%s" % phase.replace(" ", "_").lower()
    try:
        readout.run_deck(deck(netlist, ports, corner, phase, devices), folder, name)
    except readout.ReadoutError as error:
        raise HeadroomError(str(error)) from None
    values = read_values((Path(folder) / ("%s.log" % name)).read_text(errors="replace"))
    nodes = {}
    for node in NODES:
        key = "v(%s)" % (node.lower() if node in ("Q", "Q_N") else "xdut." + node)
        if key not in values:
            raise HeadroomError("the %s operating point printed no %s" % (phase, key))
        nodes[node] = values[key]
    params = {}
    for name in devices:
        for p in PARAMETERS:
            key = "@n.xdut.%s.nsg13_lv_nmos[%s]" % (name.lower(), p)
            if key not in values:
                raise HeadroomError("the %s operating point printed no %s" % (phase, key))
            params[(name, p)] = values[key]
    check_state(nodes, phase)
    return nodes, params


def check_state(nodes, phase):
    """The operating point must hold the state that the phase names, or the table describes another circuit."""
    for port, level in PHASES[phase].items():
        if port == "CK":
            continue
        difference = nodes[port] - nodes[port + "_N" if port == "Q" else port + "_n"]
        if difference * (1 if level else -1) < 0.1:
            raise HeadroomError("%s: %s differential %.0f mV, not the state asked for" % (phase, port, difference * 1000))


def levels(corner, phase, nodes):
    """Net name -> volts in one phase: the supplies, the stopped clock and the operating point's nodes."""
    vdd = corner["vdd"]
    high = PHASES[phase]["CK"] == 1
    found = {"VSS": 0.0, "VDD": vdd, "CK": vdd if high else vdd - hold.SWING, "CK_N": vdd - hold.SWING if high else vdd}
    found.update(nodes)
    return found


def table(corner, names, schematic, points):
    """The node table and the stack devices' VDS against VDSAT, in each phase."""
    phases = list(points)
    lines = ["Operating points of the extracted hlo_tff at %s, Q = 1" % corner["name"], "",
             "%-10s %s" % ("node", " ".join("%9s" % p for p in phases))]
    for node in NODES:
        lines.append("%-10s %s" % (node, " ".join("%9.3f" % points[p][0][node] for p in phases)))
    lines += ["", "%-6s %-8s %-5s %7s %7s %7s %7s %7s %7s"
              % ("device", "role", "CK", "VGS", "VTH", "VDS", "VDSAT", "margin", "ID/uA")]
    groups = PAIRS + (("clock", ("XCR1", "XCR2", "XCL1", "XCL2"), None),)
    for role, members, tail in groups:
        for name in members + ((tail,) if tail else ()):
            if name not in names:
                continue
            drain, gate, source = schematic[name][:3]
            for phase in phases:
                nodes, params = points[phase]
                volts = levels(corner, phase, nodes)
                vd, vg, vs = volts[drain], volts[gate], volts[source]
                vds = abs(vd - vs)
                vdsat = params[(names[name], "vdss")]
                lines.append("%-6s %-8s %-5s %7.3f %7.3f %7.3f %7.3f %7.3f %7.1f"
                             % (name, role if name in members else "tail", phase.split()[1], vg - min(vd, vs),
                                params[(names[name], "vth")], vds, vdsat, vds - vdsat,
                                abs(params[(names[name], "ids")]) * 1e6))
    return lines


def sheet_resistance(res):
    """rsh_rppd of a resistor corner (typ, wcs, bcs) as the kit's corner file gives it."""
    text = (KIT / "cornerRES.lib").read_text()
    block = re.search(r"^\.LIB res_%s\s*$(.*?)^\.ENDL" % re.escape(res), text, flags=re.M | re.S | re.I)
    value = block and re.search(r"rsh_rppd\s*=\s*([0-9.]+)", block.group(1))
    if not value:
        raise HeadroomError("the kit's cornerRES.lib gives no rsh_rppd for res_%s" % res)
    return float(value.group(1))


def load_ohms(w, l, res, temp):
    """Hand calculation of an rppd load: the body's squares at the corner's sheet resistance, and two heads."""
    rise = temp - RPPD_TNOM
    body = sheet_resistance(res) * l / (w + RPPD_DW) * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise * rise)
    heads = 2 * RPPD_RZ / (w * 1e-6) * (1 + RPPD_TC1_HEAD * rise)
    return body + heads


def read_loads(path):
    """w and l in um of each rppd of the cell's subcircuit."""
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    loads = {}
    for line in text.splitlines():
        words = line.split()
        if "rppd" in words:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            try:
                loads[words[0]] = tuple(float(params[k].rstrip("u")) for k in ("w", "l"))
            except (KeyError, ValueError):
                raise HeadroomError("unreadable rppd: %s" % line) from None
    return loads


def swing(corner, points, names, loads):
    """The output swing from the operating point, and its hand calculation: the output tail's current through a load."""
    nodes, params = points["CK high"]
    simulated = nodes["Q"] - nodes["Q_N"]
    w, l = loads[LOADS[0]]
    current = abs(params[(names["XO1"], "ids")])
    return simulated, current * load_ohms(w, l, corner.get("res", "typ"), corner["temp"])


def gain_deck(corner, w, l, current, drain, gate):
    """One device of a pair at balance: half the tail current forced into its source, body on VSS."""
    lines = [".title balanced pair device"]
    lines += [".lib cornerMOSlv.lib mos_%s" % corner["process"], ".temp %g" % corner["temp"],
              ".option num_threads=1", "vd d 0 %g" % drain, "vg g 0 %g" % gate, "is src 0 %g" % current,
              "xm d g src 0 sg13_lv_nmos w=%gu l=%gu ng=1" % (w, l),
              ".control", "set num_threads=1", "op", "print @n.xm.nsg13_lv_nmos[gm]", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def stage_gains(corner, schematic, names, points, folder):
    """gm at balance times the load, for the reading, latching and output pairs."""
    nodes, params = points["CK high"]
    vdd = corner["vdd"]
    mid = vdd - hold.SWING / 2
    found = []
    for role, members, tail in PAIRS:
        if members[0] not in names:
            continue
        on = max(members, key=lambda name: abs(params[(names[name], "ids")]))
        tail_current = abs(params[(names[tail], "ids")])
        drain, _gate, _source, w, l = schematic[on]
        load = (vdd - nodes[drain]) / abs(params[(names[on], "ids")])
        name = "gain_%s" % role
        readout.run_deck(gain_deck(corner, float(w.rstrip("u")), float(l.rstrip("u")), tail_current / 2, mid, mid),
                         folder, name)
        values = read_values((Path(folder) / ("%s.log" % name)).read_text(errors="replace"))
        gm = values.get("@n.xm.nsg13_lv_nmos[gm]")
        if gm is None:
            raise HeadroomError("the %s gain deck printed no gm" % role)
        found.append((role, gm, load, gm * load))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.headroom", description=__doc__)
    parser.add_argument("--netlist", default="build/extracted/hlo_tff.spice")
    parser.add_argument("--schematic", default="build/schematic/hlo_tff.spice")
    parser.add_argument("--corner", default="slow_1p08V_125C")
    parser.add_argument("--folder", default="build/headroom")
    args = parser.parse_args(argv)
    try:
        corner = readout.corner_of(args.corner, None, hold.LIMITS)
        folder = Path(args.folder) / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        schematic = read_mos(args.schematic)
        extracted = read_mos(args.netlist)
        names = match_devices(schematic, extracted)
        points = {phase: operating_point(args.netlist, corner, phase, list(extracted), folder) for phase in PHASES}
        lines = table(corner, names, schematic, points)
        simulated, calculated = swing(corner, points, names, read_loads(args.schematic))
        lines += ["", "output swing %.1f mV, hand calculation %.1f mV (output tail current times the load)"
                  % (simulated * 1000, calculated * 1000)]
        lines += ["%s pair at balance: gm %.0f uS, load %.0f ohm, gain %.2f" % (role, gm * 1e6, load, gm * load)
                  for role, gm, load, _ in stage_gains(corner, schematic, names, points, folder)]
    except (HeadroomError, readout.ReadoutError, hold.HoldError, OSError) as error:
        print("headroom failed: %s" % error, file=sys.stderr)
        return 2
    (folder / "headroom.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
