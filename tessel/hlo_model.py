"""The HLO-FF delay model of hlo_tff, fed from ngspice operating points of its netlist."""
# Equations (2) to (13) are those of Murata et al., "A novel high-speed latching operation flip-flop
# (HLO-FF) circuit and its application to a 19-Gb/s decision circuit using a 0.2-um GaAs MESFET",
# Section III. Values are in SI units: siemens, farads, ohms, volts, seconds and hertz.
import argparse
import importlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tessel import bench
from tessel import wiring as wiring_table

CELL = bench.HLO_CELL
PORTS = bench.HLO_PORTS
MODEL = "sg13_lv_nmos"
ITF = bench.KIT / "libs.tech/parasitics/itf/sg13g2_typ.itf"
SCHEMATIC = bench.ROOT / "build/schematic/hlo_tff.spice"
EXTRACTED = bench.ROOT / "build/extracted/hlo_tff.spice"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

PHASES = bench.HLO_PHASES
# the operating point must hold its state by at least this differential
LEAST_HELD = 0.1
PARAMETERS = ("ids", "gm", "gds", "cgs", "cgd", "cgsol", "cgdol", "cjd", "cjs")
LOAD_PARAMETER = "r_dc"


@dataclass(frozen=True)
class Latch:
    name: str
    node: str
    complement: str
    reading: tuple
    latching: tuple
    reads: str
    holds: str


LATCHES = (
    Latch("master", "m", "m_n", ("XMR1", "XMR2"), ("XML1", "XML2"), "CK low", "CK high"),
    Latch("slave", "s", "s_n", ("XSR1", "XSR2"), ("XSL1", "XSL2"), "CK high", "CK low"),
)
OUTPUT = ("XO1", "XO2")
OUTPUT_NODES = ("Q", "Q_N")
LATCHING_TAIL = "XTL"


class ModelError(bench.BenchError):
    pass


# delay expressions of the paper

def switch_delay(gm_c, gds_c, gds_l, cgs_c, cgd_c, cds_c, cgd_l, cds_l, rg_c, rl, c_node=0.0):
    """TDSW of (2). c_node is further capacitance on the output node, which (2) itself does not hold."""
    node = cgd_c + cds_c + cgd_l + cds_l + c_node
    return (cgd_c / gm_c + (cgd_c + cgs_c) * rg_c
            + (node * rl + cgd_c * gm_c * rg_c * rl) / (1 + (gds_c + gds_l) * rl))


def follower_delay(gm_f, gds_f, cgs_f, cgd_f, cds_f, rg_f, rl, rs, cl):
    """TDSF of (3), the source follower part."""
    r = rl + rg_f
    g = gm_f + gds_f + 1 / rs
    return cgd_f * r + cgs_f * (r + (1 - gm_f * r) / g - 1 / gm_f) + (cl + cds_f) / g


def propagation_delay(tdsw, tdsf):
    """tpd of (6)."""
    return tdsw + tdsf


def latching_delay(gm_l, cgs_l, cgd_l, cgd_c, cgd_f, cds_c, rl, c_node=0.0):
    """Tdelay of (10). c_node is further capacitance on the output node, as in switch_delay."""
    return (2 * cgd_l + cgs_l) / gm_l + (cgd_l + cgd_c + cgd_f + cds_c + c_node) * rl


def hlo_delay(tpd, tdelay, alpha, delta_v, vo):
    """TPD of (8), with alpha = WL/WR, beta = tpd/Tdelay and gamma = delta_v/vo of (9)."""
    if not 0 <= alpha <= 1:
        raise ModelError("WL/WR %g is outside 0 to 1" % alpha)
    gamma = delta_v / vo
    # (8) divides by 1 - alpha; at alpha = 1 it takes its limit, tpd (1 + gamma)
    if alpha == 1:
        return tpd * (1 + gamma)
    u = tdelay / (tpd * (1 - alpha))
    root = 1 - 2 * gamma * u + u * u
    if root < 0:
        raise ModelError("(8) has no real value at beta %g, gamma %g, WL/WR %g" % (tpd / tdelay, gamma, alpha))
    return tpd * (1 + u - math.sqrt(root))


def load_capacitance(cgs_l, cgd_l, av_l, cgs_c, cgd_c, av_c):
    """CL of (11): the latching and reading gates that the output drives, their Cgd multiplied by the gain."""
    return gate_load(cgs_l, cgd_l, av_l) + gate_load(cgs_c, cgd_c, av_c)


def gate_load(cgs, cgd, av):
    """One gate's share of (11)."""
    return cgs + (1 + av) * cgd


def source_resistance(gds_f):
    """RS of (12)."""
    return 1 / gds_f


def toggle_frequency(tpd):
    """f_toggle of (13)."""
    return 1 / (2 * tpd)


def voltage_gain(gm, gds, rl):
    """Av of a switch part, its transfer function A(s) of (A-3) at s = 0, with gds the sum on the node."""
    return gm * rl / (1 + gds * rl)


def gate_resistance(w, l, ng, sheet):
    """Rg of a MOS gate of ng fingers, each contacted at one end: a third of its distributed resistance."""
    return sheet * w / (3 * l * ng * ng)


def poly_sheet_resistance(res):
    """GatPoly's sheet resistance at a resistor corner (typ, wcs, bcs).

    cornerRES.lib gives it per corner as rsh_rsil, the kit's silicided GatPoly resistor. The kit's
    parasitic stack (libs.tech/parasitics/itf/sg13g2_typ.itf) gives GatPoly RPSQ only at typ."""
    return bench.sheet_resistance(res, "rsh_rsil")


def itf_sheet_resistance(layer="GatPoly", path=ITF):
    """RPSQ of a conductor in the kit's typical parasitic stack."""
    path = Path(path)
    if not path.is_file():
        raise ModelError("%s is missing" % path)
    found = re.search(r"^CONDUCTOR\s+%s\s+\{[^}]*RPSQ=([0-9.]+)" % re.escape(layer), path.read_text(), flags=re.M)
    if not found:
        raise ModelError("%s gives no RPSQ for %s" % (path, layer))
    return float(found.group(1))


# netlist

def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    try:
        return bench.spice_number(text)
    except bench.BenchError as error:
        raise ModelError(str(error)) from None


def read_elements(path, cell):
    """name -> (nodes, parameters) of every element of a cell's subcircuit."""
    try:
        return bench.subcircuit_elements(path, cell)
    except bench.BenchError as error:
        raise ModelError(str(error)) from None


def read_loads(elements):
    """Load node -> name of each rppd, which hangs from VDD."""
    loads = {}
    for name, (nodes, _params) in elements.items():
        if "rppd" in nodes:
            if len(nodes) != 4 or "VDD" not in nodes[:2]:
                raise ModelError("rppd %s does not hang from VDD: %s" % (name, " ".join(nodes)))
            loads[nodes[1] if nodes[0] == "VDD" else nodes[0]] = name
    return loads


def wiring(elements, node, complement):
    """The capacitors to a node, those to its complement counted twice, as the two swing opposite ways."""
    try:
        caps = wiring_table.capacitors(elements)
    except bench.BenchError as error:
        raise ModelError(str(error)) from None
    return sum(value * (2 if other == complement else 1) for (end, other), value in caps.items() if end == node)


def fingers(elements, name):
    """ng of a transistor, 1 where the netlist gives none (the kit's default)."""
    return int(spice_number(elements[name][1].get("ng", "1")))


# operating points

node_probe = bench.hlo_node_probe


def device_probe(name, parameter):
    return "@n.xdut.%s.%s[%s]" % (name.lower(), "n" + MODEL, parameter)


def load_probe(name):
    return "@n.xdut.%s.nr1[%s]" % (name.lower(), LOAD_PARAMETER)


def read_point(log, probes):
    """probe -> value from an operating point's log; a missing, garbled or non-finite value fails."""
    values = bench.read_values(log, probes)
    bad = [probe for probe, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ModelError("the run printed no finite %s" % " ".join(bad))
    return values


def check_state(point, phase):
    """The operating point must hold the state that the phase names, or its values describe another circuit."""
    nodes = {net: point[node_probe(net)] for net in ("m", "m_n", "s", "s_n", "Q", "Q_N")}
    error = bench.held_error(nodes, phase, LEAST_HELD)
    if error:
        raise ModelError(error)


@dataclass
class Pair:
    """Small-signal values of a differential pair averaged over its swing, for one of its devices."""
    gmmax: float
    gm: float
    gds: float
    cgs: float
    cgd: float
    cds: float
    w: float
    l: float
    ng: int


def terminal_side(point, device, name, net):
    """'d' or 's': the side of the operating point's values that belongs to a terminal net.

    PSP reports a device's operating point with the terminal at the higher potential as its drain,
    whichever way round the netlist writes it, and extraction writes some devices source first."""
    drain, _gate, source = device[:3]
    if net not in (drain, source):
        raise ModelError("%s has no channel terminal on %s" % (name, net))
    other = source if net == drain else drain
    return "d" if point[node_probe(net)] >= point[node_probe(other)] else "s"


def average_pair(point, schematic, names, members, ng=1):
    """A pair's values at a held operating point, in the paper's averaging over the swing.

    gm is half the on device's (5). gds and the capacitances are the mean of the on and the off
    device: Cgs and Cgd are intrinsic plus overlap, and Cds is the drain junction, whose bulk is on
    VSS like the pair's common source at the differential signal."""
    values = []
    for member in members:
        name = names[member]
        if terminal_side(point, schematic[member], member, schematic[member][0]) != "d":
            raise ModelError("%s conducts from its drain net %s upwards" % (member, schematic[member][0]))
        values.append({p: point[device_probe(name, p)] for p in PARAMETERS})
    on = max(values, key=lambda v: abs(v["ids"]))
    w, l = (spice_number(text) for text in schematic[members[0]][3:5])
    return Pair(gmmax=on["gm"], gm=on["gm"] / 2,
                gds=sum(v["gds"] for v in values) / len(values),
                cgs=sum(v["cgs"] + v["cgsol"] for v in values) / len(values),
                cgd=sum(v["cgd"] + v["cgdol"] for v in values) / len(values),
                cds=sum(v["cjd"] for v in values) / len(values),
                w=w, l=l, ng=ng)


def terminal_capacitance(point, schematic, names, member, net):
    """The capacitance that a device's channel terminal puts on its net: junction, overlap and intrinsic gate."""
    side = terminal_side(point, schematic[member], member, net)
    name = names[member]
    parts = ("cjd", "cgd", "cgdol") if side == "d" else ("cjs", "cgs", "cgsol")
    return sum(point[device_probe(name, p)] for p in parts)


# the model of hlo_tff

@dataclass
class Node:
    """What loads one latch's output node, the mean of the node and its complement."""
    rl: float
    cl: float
    cgd_f: float
    wiring: float
    others: float
    vo: float


@dataclass
class LatchModel:
    name: str
    reading: Pair
    latching: Pair
    node: Node
    rg_c: float
    alpha: float
    delta_v: float
    tpd: float
    tdelay: float
    big_tpd: float


@dataclass
class CornerModel:
    corner: str
    latches: list
    current_l: float
    gm_balance: float
    f_toggle: float


def slowest(latches):
    """The latch of the longest TPD, which sets the toggle rate: with a 50% clock each half period holds one TPD."""
    if not latches:
        raise ModelError("no latch to choose from")
    return max(latches, key=lambda model: model.big_tpd)


def operating_points(netlist, corner, schematic, names, loads, folder):
    """Both held operating points: phase -> probe -> value."""
    ports = bench.subcircuit_ports(netlist, CELL, PORTS)
    nets = sorted({net for device in schematic.values() for net in device[:3]} | set(OUTPUT_NODES))
    probes = [node_probe(net) for net in nets]
    probes += [device_probe(names[member], p) for member in sorted(names) for p in PARAMETERS]
    probes += [load_probe(name) for name in loads.values()]
    points = {}
    for phase in PHASES:
        run = "op_%s" % phase.replace(" ", "_").lower()
        title = "* tessel hlo model: %s at %s, %s" % (CELL, corner["name"], phase)
        log = bench.hlo_held_run(title, netlist, ports, corner, phase, probes, folder, run)
        points[phase] = read_point(log, probes)
        check_state(points[phase], phase)
    return points


def node_load(latch, schematic, names, elements, point, pairs, gains, roles, rl):
    """CL, Cgd(F), wiring and the other devices' capacitance on a latch's node, the mean of it and its complement.

    CL of (11) is the latch's own latching gate and the other latch's reading gate, and the output
    stage's gate where it hangs on the node. Cgd(F) of (10) is the Cgd of the gates from the next
    stages; the own latching gate's is Cgd(L) of (10) already."""
    l = pairs[(latch.name, "L")]
    cl = cgd_f = others = wire = 0.0
    for node, complement in ((latch.node, latch.complement), (latch.complement, latch.node)):
        gates = [member for member, device in schematic.items() if device[1] == node]
        own = [m for m in gates if m in latch.latching]
        reading = [m for m in gates if m in roles and roles[m][1] == "C" and roles[m][0] != latch.name]
        further = [m for m in gates if m not in own + reading]
        if len(own) != 1 or len(reading) != 1:
            raise ModelError("%s carries the gates %s, not one latching and one reading gate" % (node, " ".join(gates)))
        unknown = [m for m in further if m not in roles]
        if unknown:
            raise ModelError("%s carries the gate of %s, which has no role in the model" % (node, " ".join(unknown)))
        after = pairs[roles[reading[0]]]
        cl += load_capacitance(l.cgs, l.cgd, gains[(latch.name, "L")], after.cgs, after.cgd, gains[roles[reading[0]]])
        cl += sum(gate_load(pairs[roles[m]].cgs, pairs[roles[m]].cgd, gains[roles[m]]) for m in further)
        cgd_f += after.cgd + sum(pairs[roles[m]].cgd for m in further)

        # reset devices, dummies and any other channel on the node
        counted = set(latch.reading + latch.latching)
        for member, device in schematic.items():
            if member not in counted and node in (device[0], device[2]):
                others += terminal_capacitance(point, schematic, names, member, node)
        wire += wiring(elements, node, complement)
    return Node(rl=rl, cl=cl / 2, cgd_f=cgd_f / 2, wiring=wire / 2, others=others / 2,
                vo=abs(point[node_probe(latch.node)] - point[node_probe(latch.complement)]))


def model_corner(netlist, schematic_path, corner, folder):
    """The delay model of one corner from the netlist's operating points."""
    folder = Path(folder)
    schematic = bench.read_mos(schematic_path, CELL, MODEL)
    extracted = bench.read_mos(netlist, CELL, MODEL)
    names = bench.match_devices(schematic, extracted)
    elements = read_elements(netlist, CELL)
    drawn = read_elements(schematic_path, CELL)
    loads = read_loads(elements)
    points = operating_points(netlist, corner, schematic, names, loads, folder)

    pairs = {}
    for latch in LATCHES:
        pairs[(latch.name, "C")] = average_pair(points[latch.reads], schematic, names, latch.reading,
                                                fingers(drawn, latch.reading[0]))
        pairs[(latch.name, "L")] = average_pair(points[latch.holds], schematic, names, latch.latching,
                                                fingers(drawn, latch.latching[0]))
    pairs[("output", "O")] = average_pair(points["CK high"], schematic, names, OUTPUT)

    def mean_load(point, nodes):
        for node in nodes:
            if node not in loads:
                raise ModelError("%s holds no rppd on %s" % (netlist, node))
        return sum(point[load_probe(loads[node])] for node in nodes) / len(nodes)

    rl = {latch.name: mean_load(points[latch.reads], (latch.node, latch.complement)) for latch in LATCHES}
    rl_output = mean_load(points["CK high"], OUTPUT_NODES)
    gains = {}
    for latch in LATCHES:
        c, l = pairs[(latch.name, "C")], pairs[(latch.name, "L")]
        gains[(latch.name, "C")] = voltage_gain(c.gm, c.gds + l.gds, rl[latch.name])
        gains[(latch.name, "L")] = voltage_gain(l.gm, c.gds + l.gds, rl[latch.name])
    output = pairs[("output", "O")]
    gains[("output", "O")] = voltage_gain(output.gm, output.gds, rl_output)
    roles = {member: (latch.name, role) for latch in LATCHES
             for role, members in (("C", latch.reading), ("L", latch.latching)) for member in members}
    roles.update({member: ("output", "O") for member in OUTPUT})

    # the latching tail and one latching device at balance, for delta V
    high = points["CK high"]
    current_l = abs(high[device_probe(names[LATCHING_TAIL], "ids")])
    sample = pairs[("master", "L")]
    mid = corner["vdd"] - bench.CML_SWING / 2
    text = bench.balance_deck("* tessel hlo model: latching device at balance", corner, sample.w * 1e6, sample.l * 1e6,
                              current_l / 2, mid, mid)
    log, _seconds = bench.run_deck(text, folder, "balance")
    gm_balance = read_point(log, [bench.BALANCE_PROBE])[bench.BALANCE_PROBE]
    delta_v = current_l / gm_balance

    latches = []
    for latch in LATCHES:
        c, l = pairs[(latch.name, "C")], pairs[(latch.name, "L")]
        point = points[latch.reads]
        node = node_load(latch, schematic, names, elements, point, pairs, gains, roles, rl[latch.name])

        rg_c = gate_resistance(c.w, c.l, c.ng, poly_sheet_resistance(corner.get("res", "typ")))
        tdsw = switch_delay(c.gm, c.gds, l.gds, c.cgs, c.cgd, c.cds, l.cgd, l.cds, rg_c, node.rl,
                            c_node=node.cl + node.wiring + node.others)
        # no source follower in the loop: its load CL sits on the latch's node in (2)
        tpd = propagation_delay(tdsw, 0.0)
        tdelay = latching_delay(l.gm, l.cgs, l.cgd, c.cgd, node.cgd_f, c.cds, node.rl,
                                c_node=node.wiring + node.others)
        alpha = l.w / c.w
        big_tpd = hlo_delay(tpd, tdelay, alpha, delta_v, node.vo)
        latches.append(LatchModel(latch.name, c, l, node, rg_c, alpha, delta_v, tpd, tdelay, big_tpd))

    f_toggle = toggle_frequency(slowest(latches).big_tpd)
    return CornerModel(corner["name"], latches, current_l, gm_balance, f_toggle)


# report

def values_table(models):
    lines = ["%-16s %-7s %-4s %7s %7s %7s %7s %7s %7s %7s"
             % ("corner", "latch", "pair", "gmmax", "gm", "gds", "Cgs", "Cgd", "Cds", "Rg"),
             "%-16s %-7s %-4s %7s %7s %7s %7s %7s %7s %7s" % ("", "", "", "uS", "uS", "uS", "fF", "fF", "fF", "ohm")]
    for model in models:
        for latch in model.latches:
            for role, pair, rg in (("C", latch.reading, latch.rg_c), ("L", latch.latching, None)):
                lines.append("%-16s %-7s %-4s %7.0f %7.0f %7.1f %7.2f %7.2f %7.2f %7s"
                             % (model.corner, latch.name, role, pair.gmmax * 1e6, pair.gm * 1e6, pair.gds * 1e6,
                                pair.cgs * 1e15, pair.cgd * 1e15, pair.cds * 1e15, "%.0f" % rg if rg else "-"))
    lines += ["", "%-16s %-7s %7s %7s %7s %7s %7s %7s %7s %7s"
              % ("corner", "latch", "RL", "CL", "Cgd(F)", "wiring", "others", "Vo", "dV", "WL/WR"),
              "%-16s %-7s %7s %7s %7s %7s %7s %7s %7s %7s" % ("", "", "ohm", "fF", "fF", "fF", "fF", "mV", "mV", "")]
    for model in models:
        for latch in model.latches:
            node = latch.node
            lines.append("%-16s %-7s %7.0f %7.2f %7.2f %7.2f %7.2f %7.1f %7.1f %7.2f"
                         % (model.corner, latch.name, node.rl, node.cl * 1e15, node.cgd_f * 1e15, node.wiring * 1e15,
                            node.others * 1e15, node.vo * 1e3, latch.delta_v * 1e3, latch.alpha))
    lines += ["", "dV = I_L / gm at balance: " + ", ".join(
        "%s I_L %.1f uA, gm %.0f uS" % (m.corner, m.current_l * 1e6, m.gm_balance * 1e6) for m in models)]
    return lines


def delay_table(models, rates):
    lines = ["%-16s %-7s %8s %10s %8s" % ("corner", "latch", "tpd/ps", "Tdelay/ps", "TPD/ps")]
    for model in models:
        for latch in model.latches:
            lines.append("%-16s %-7s %8.1f %10.1f %8.1f"
                         % (model.corner, latch.name, latch.tpd * 1e12, latch.tdelay * 1e12, latch.big_tpd * 1e12))
    lines += ["", "%-16s %15s %15s %12s" % ("corner", "f_toggle/GHz", "bench max/GHz", "model/bench")]
    for model in models:
        rate = rates.get(model.corner)
        lines.append("%-16s %15.2f %15s %12s" % (model.corner, model.f_toggle / 1e9,
                                                  "%.2f" % rate if rate else "-",
                                                  "%.2f" % (model.f_toggle / 1e9 / rate) if rate else "-"))
    return lines


def bench_rate(netlist, corner, folder, jobs):
    """The toggle bench's maximum rate in GHz for the same netlist."""
    try:
        toggle = importlib.import_module("tessel.toggle")
    except ImportError as error:
        raise ModelError("the toggle bench is missing: %s" % error) from None
    return toggle.max_rate(netlist, corner, folder, jobs=jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.hlo_model", description=__doc__)
    parser.add_argument("--netlist", default=str(EXTRACTED))
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="the schematic whose device names the model uses")
    parser.add_argument("--corner", action="append", help="corner (repeatable, default both)")
    parser.add_argument("--folder", default=str(bench.ROOT / "build/hlo-model"))
    parser.add_argument("--jobs", type=int, default=1, help="toggle bench processes")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    models, rates, lines = [], {}, []
    try:
        for name in args.corner or CORNERS:
            corner = bench.corner_of(name)
            models.append(model_corner(args.netlist, args.schematic, corner, folder / name))
        lines = ["HLO delay model of %s" % args.netlist, ""] + values_table(models)
        print("\n".join(lines), flush=True)
        for model in models:
            corner = bench.corner_of(model.corner)
            rates[model.corner] = bench_rate(args.netlist, corner, folder / model.corner / "toggle", args.jobs)
    except (bench.BenchError, OSError) as error:
        if models:
            print("\n" + "\n".join(delay_table(models, rates)))
        print("hlo model failed: %s" % error, file=sys.stderr)
        return 2
    delays = delay_table(models, rates)
    print("\n" + "\n".join(delays))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.txt").write_text("\n".join(lines + [""] + delays) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
