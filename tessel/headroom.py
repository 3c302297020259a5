"""Operating points of every node and stack device of the extracted hlo_tff, with the clock stopped in each phase."""
import argparse
import sys
from pathlib import Path

from tessel import bench

CELL = bench.HLO_CELL
PORTS = bench.HLO_PORTS
SWING = bench.CML_SWING
NODES = ("m", "m_n", "s", "s_n", "Q", "Q_N", "mr", "sr", "ml", "sl", "tr", "tl", "qs", "vbi")
PHASES = bench.HLO_PHASES
PAIRS = (("reading", ("XMR1", "XMR2", "XSR1", "XSR2"), "XTR"), ("latching", ("XML1", "XML2", "XSL1", "XSL2"), "XTL"),
         ("output", ("XO1", "XO2"), "XTO"))
LOADS = ("XRO1", "XRO2")
PARAMETERS = ("ids", "vdss", "vth", "gm")


class HeadroomError(bench.BenchError):
    pass


node_probe = bench.hlo_node_probe


def device_probe(name, parameter):
    return "@n.xdut.%s.nsg13_lv_nmos[%s]" % (name.lower(), parameter)


def operating_point(netlist, corner, phase, devices, folder):
    """Node volts and device values with the clock stopped, started from the state that the phase names."""
    ports = bench.subcircuit_ports(netlist, CELL, PORTS)
    name = "headroom_%s" % phase.replace(" ", "_").lower()
    probes = [node_probe(node) for node in NODES]
    probes += [device_probe(name, p) for name in devices for p in PARAMETERS]
    title = "* tessel headroom: %s at %s, %s" % (CELL, corner["name"], phase)
    log = bench.hlo_held_run(title, netlist, ports, corner, phase, probes, folder, name)
    values = bench.read_values(log, probes)
    nodes = {node: values[node_probe(node)] for node in NODES}
    params = {(name, p): values[device_probe(name, p)] for name in devices for p in PARAMETERS}
    check_state(nodes, phase)
    return nodes, params


def check_state(nodes, phase):
    """The operating point must hold the state that the phase names, or the table describes another circuit."""
    error = bench.held_error(nodes, phase, 0.1)
    if error:
        raise HeadroomError(error)


def levels(corner, phase, nodes):
    """Net name -> volts in one phase: the supplies, the stopped clock and the operating point's nodes."""
    vdd = corner["vdd"]
    high = PHASES[phase]["CK"] == 1
    found = {"VSS": 0.0, "VDD": vdd, "CK": vdd if high else vdd - SWING, "CK_N": vdd - SWING if high else vdd}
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


def swing(corner, points, names, loads):
    """The output swing from the operating point, and its hand calculation: the output tail's current through a load."""
    nodes, params = points["CK high"]
    simulated = nodes["Q"] - nodes["Q_N"]
    w, l = loads[LOADS[0]]
    current = abs(params[(names["XO1"], "ids")])
    return simulated, current * bench.load_ohms(w, l, corner.get("res", "typ"), corner["temp"])


def stage_gains(corner, schematic, names, points, folder):
    """gm at balance times the load, for the reading, latching and output pairs."""
    nodes, params = points["CK high"]
    vdd = corner["vdd"]
    mid = vdd - SWING / 2
    found = []
    for role, members, tail in PAIRS:
        if members[0] not in names:
            continue
        on = max(members, key=lambda name: abs(params[(names[name], "ids")]))
        tail_current = abs(params[(names[tail], "ids")])
        drain, _gate, _source, w, l = schematic[on]
        load = (vdd - nodes[drain]) / abs(params[(names[on], "ids")])
        text = bench.balance_deck("* tessel headroom: balanced pair device at %s" % corner["name"], corner,
                                  float(w.rstrip("u")), float(l.rstrip("u")), tail_current / 2, mid, mid)
        log, _ = bench.run_deck(text, folder, "gain_%s" % role)
        gm = bench.read_values(log, [bench.BALANCE_PROBE])[bench.BALANCE_PROBE]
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
        corner = bench.corner_of(args.corner)
        folder = Path(args.folder) / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        schematic = bench.read_mos(args.schematic, CELL)
        extracted = bench.read_mos(args.netlist, CELL)
        names = bench.match_devices(schematic, extracted)
        points = {phase: operating_point(args.netlist, corner, phase, list(extracted), folder) for phase in PHASES}
        lines = table(corner, names, schematic, points)
        simulated, calculated = swing(corner, points, names, bench.read_loads(args.schematic))
        lines += ["", "output swing %.1f mV, hand calculation %.1f mV (output tail current times the load)"
                  % (simulated * 1000, calculated * 1000)]
        lines += ["%s pair at balance: gm %.0f uS, load %.0f ohm, gain %.2f" % (role, gm * 1e6, load, gm * load)
                  for role, gm, load, _ in stage_gains(corner, schematic, names, points, folder)]
    except (bench.BenchError, OSError) as error:
        print("headroom failed: %s" % error, file=sys.stderr)
        return 2
    (folder / "headroom.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
