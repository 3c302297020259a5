"""The delay of hlo_tff's slave after one clock edge, against ln 2 RL C of the node that its pull-down releases.

C weights each capacitance on the node by 1 - dV / dV_node, where dV and dV_node are the changes of the net
at its other end and of the node over the edge. This is the Miller-equivalent capacitance of each coupling,
so a net that moves against the node adds to C and one that follows it subtracts."""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tessel import bench, hlo_model, wiring

CELL = bench.HLO_CELL
PORTS = bench.HLO_PORTS
MODEL = hlo_model.MODEL
SLAVE = next(latch for latch in hlo_model.LATCHES if latch.name == "slave")

# the slave holds with CK low, and after the rising edge it reads the master, and Q follows it
BEFORE = bench.HLO_PHASES["CK low"]
AFTER = {"CK": 1, "m": BEFORE["m"], "s": BEFORE["m"], "Q": BEFORE["m"]}

# timing in ps
EDGE = 50
START = 200
# The common sources of the pairs that switch off at the edge (mr, sl) creep up through leakage
# for several ns. The run is long enough for them to settle within FLAT before their level is read.
STOP = 12200
STEP = 1
MAX_STEP = 2
# a level is read where the wave moves less than FLAT volts over its window
FLAT = 0.005
TAIL = 1200

# capacitances of a PSP device that sit between a gate and the other three terminals
GATE = ("cgs", "cgd", "cgb", "cgsol", "cgdol")
PARAMETERS = GATE + ("cjd", "cjs")
DELAY_PER_RC = math.log(2)
# nets that the deck's sources hold, which keep their level over the edge
SUPPLIES = ("VDD", "VSS", "0")

FIGURES = ("latch_delay_ps", "rc_delay_ps", "ratio", "node_ff", "wiring_ff", "device_ff", "load_ohm")


class LatchDelayError(bench.BenchError):
    pass


# the wave

def rc_delay(rl, c):
    """The 50% delay of a node that rises through rl into c from a step: ln 2 RL C, the customary 0.69 RL C."""
    if not (rl > 0 and c > 0 and math.isfinite(rl) and math.isfinite(c)):
        raise LatchDelayError("ln 2 RL C needs a positive RL and C, not %g ohm and %g F" % (rl, c))
    return DELAY_PER_RC * rl * c


def crossing(time, wave, level, after):
    """The first time at or after `after` at which a wave rises through level, by linear interpolation.

    The wave must sit below level at `after`; one that is there already, or never reaches it, fails."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if not time[0] <= after < time[-1]:
        raise LatchDelayError("the wave from %g s to %g s does not hold %g s" % (time[0], time[-1], after))
    start = float(np.interp(after, time, wave))
    if start >= level:
        raise LatchDelayError("the wave is at %.4f V at %g s, already at or above %.4f V" % (start, after, level))
    inside = time > after
    t = np.concatenate(([after], time[inside]))
    v = np.concatenate(([start], wave[inside]))
    above = np.nonzero(v >= level)[0]
    if not above.size:
        raise LatchDelayError("the wave never reaches %.4f V after %g s (its peak is %.4f V)" % (level, after, v.max()))
    k = above[0]
    return float(t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]))


def flat_level(time, wave, start, end, name):
    """A wave's value at end, which must move less than FLAT volts from start to end."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise LatchDelayError("%s has under two points from %g s to %g s" % (name, start, end))
    moved = float(np.ptp(wave[inside]))
    if moved >= FLAT:
        raise LatchDelayError("%s moves %.1f mV from %g s to %g s, not a settled level"
                              % (name, moved * 1000, start, end))
    return float(np.interp(end, time, wave))


def released_node(levels, node, complement):
    """The node that rises of a latch's two, from their (before, after) levels, and its complement.

    The other must fall, and the differential must change sign with at least LEAST_HELD on each side."""
    rises = [net for net in (node, complement) if levels[net][1] > levels[net][0]]
    if len(rises) != 1:
        raise LatchDelayError("%s of %s and %s rise, not one" % (len(rises), node, complement))
    up = rises[0]
    down = complement if up == node else node
    before = levels[up][0] - levels[down][0]
    after = levels[up][1] - levels[down][1]
    if before > -hlo_model.LEAST_HELD or after < hlo_model.LEAST_HELD:
        raise LatchDelayError("%s - %s goes from %.0f mV to %.0f mV, not a new state of at least %.0f mV each way"
                              % (up, down, before * 1000, after * 1000, hlo_model.LEAST_HELD * 1000))
    return up, down


def read_wave(path, probes):
    """The transient's probes as wrdata wrote them, up to STOP."""
    return bench.read_probes(path, probes, STOP)


# the node's capacitance

@dataclass
class Part:
    """One capacitance on the node: the device, its terminal there and the net at the other end."""
    device: str
    terminal: str
    other: str
    farads: float


def device_parts(point, schematic, bulks, names, node):
    """Each capacitance that a transistor terminal on a node puts there, at one operating point.

    A gate carries the intrinsic cgd, cgs and cgb and both overlaps. A channel terminal carries its
    junction and its intrinsic and overlap part toward the gate, as hlo_model.terminal_capacitance
    adds them. PSP's drain is the channel terminal at the higher potential."""
    parts = []
    for member in sorted(schematic):
        drain, gate, source = schematic[member][:3]
        on = [terminal for terminal, net in (("gate", gate), ("drain", drain), ("source", source)) if net == node]
        if len(on) > 1:
            raise LatchDelayError("%s has its %s on %s, which this count does not split"
                                  % (member, " and ".join(on), node))
        if not on:
            continue

        def value(*parameters):
            return sum(point[hlo_model.device_probe(names[member], p)] for p in parameters)

        if on[0] == "gate":
            high = drain if hlo_model.terminal_side(point, schematic[member], member, drain) == "d" else source
            low = source if high == drain else drain
            parts += [Part(member, "gate", high, value("cgd", "cgdol")),
                      Part(member, "gate", low, value("cgs", "cgsol")),
                      Part(member, "gate", bulks[member], value("cgb"))]
        else:
            side = hlo_model.terminal_side(point, schematic[member], member, node)
            parts += [Part(member, on[0], gate, value("cg" + side, "cg%sol" % side)),
                      Part(member, on[0], bulks[member], value("cj" + side))]
    if not parts:
        raise LatchDelayError("no transistor of the schematic touches %s" % node)
    return parts


def mean_parts(groups):
    """The mean of each capacitance over several operating points' lists of parts."""
    sums = {}
    for parts in groups:
        for part in parts:
            key = (part.device, part.terminal, part.other)
            sums[key] = sums.get(key, 0.0) + part.farads / len(groups)
    return [Part(*key, farads) for key, farads in sums.items()]


def wiring_by_net(elements, node):
    """net -> farads of the extracted capacitors between a node and each other net."""
    return {b: farads for (a, b), farads in wiring.capacitors(elements).items() if a == node}


def miller_factor(swing, node_swing):
    """1 - swing / node_swing, what a capacitance to a net that moves by swing counts for on the node.

    A net that moves against the node by twice its swing counts 3 times, one that follows it exactly 0 times."""
    if not (math.isfinite(swing) and math.isfinite(node_swing) and node_swing > 0):
        raise LatchDelayError("a Miller factor needs a finite swing and a rising node, not %g V on %g V"
                              % (swing, node_swing))
    return 1 - swing / node_swing


def neighbours(schematic, bulks, wired, nodes):
    """Every net at the other end of a transistor or capacitor on any of the nodes, supplies left out."""
    found = set()
    for member, device in schematic.items():
        if set(device[:3]) & set(nodes):
            found |= set(device[:3]) | {bulks[member]}
    for node in nodes:
        found |= set(wired[node])
    return sorted(found - set(nodes) - set(SUPPLIES))


def check_elements(elements, extracted, schematic, node):
    """Every element on the node must be a counted transistor, a load or a wiring capacitor."""
    transistors = [name for name in extracted if node in extracted[name][:3]]
    drawn = [name for name in schematic if node in schematic[name][:3]]
    if len(transistors) != len(drawn):
        raise LatchDelayError("%d extracted transistors touch %s against %d in the schematic"
                              % (len(transistors), node, len(drawn)))
    for name, (nodes, _params) in elements.items():
        if node not in nodes or name in extracted or "rppd" in nodes or name.upper().startswith("C"):
            continue
        raise LatchDelayError("%s on %s is neither a %s, an rppd nor a capacitor" % (name, node, MODEL))


# decks

def held_nodeset(point):
    """A .nodeset line of the watched nets, and of the stateless nets it holds, at their levels in an operating point."""
    missing = [net for net in WATCHED if bench.hlo_node_probe(net) not in point]
    if missing:
        raise LatchDelayError("the operating point holds no level of %s" % ", ".join(missing))
    nets = list(WATCHED) + [net for net in bench.HLO_STATELESS if bench.hlo_node_probe(net) in point]
    return ".nodeset " + " ".join("%s=%.6g" % (bench.hlo_node_probe(net), point[bench.hlo_node_probe(net)])
                                  for net in nets)


def deck(title, netlist, ports, corner, nodeset, clock, analysis, probes, wave=None, options=""):
    """hlo_tff with the bias fixture, started from a .nodeset line, its clock from the given source lines."""
    vdd = corner["vdd"]
    lines = bench.preamble(title, corner, [netlist], options=options, res=True) + bench.supplies(vdd)
    lines += ["* bias fixture"] + bench.hlo_fixture(netlist)
    lines += clock + ["vsleep SLEEP 0 0", "vrst RST 0 0",
                      bench.instance("xdut", CELL, ports, {port: port for port in PORTS}), nodeset]
    return "\n".join(lines + bench.control(analysis, probes, wave))


def held_clock(corner, state):
    vdd = corner["vdd"]
    high, low = (vdd, vdd - bench.CML_SWING) if state["CK"] else (vdd - bench.CML_SWING, vdd)
    return ["vck CK 0 %g" % high, "vck_n CK_N 0 %g" % low]


def edge_clock(corner):
    """CK rises and CK_N falls over EDGE from START, so they cross at START + EDGE / 2."""
    vdd = corner["vdd"]
    low = vdd - bench.CML_SWING
    return (bench.pwl("vck", "CK", bench.levels([(START, 1)], low, vdd, 0, EDGE))
            + bench.pwl("vck_n", "CK_N", bench.levels([(START, 0)], low, vdd, 1, EDGE)))


# the measurement

# nets whose levels the transient records, the slave's two first
WATCHED = (SLAVE.node, SLAVE.complement, "m", "m_n", "Q", "Q_N")


@dataclass
class Result:
    corner: str
    node: str
    low: float
    high: float
    clock_s: float
    node_s: float
    rl: float
    parts: list
    wiring_by_net: dict
    swings: dict

    def by_net(self):
        """net -> [device farads, wiring farads] between the node and that net."""
        nets = {}
        for part in self.parts:
            nets.setdefault(part.other, [0.0, 0.0])[0] += part.farads
        for net, farads in self.wiring_by_net.items():
            nets.setdefault(net, [0.0, 0.0])[1] += farads
        return nets

    def factor(self, net):
        if net not in self.swings:
            raise LatchDelayError("no swing of %s over the edge, which couples to %s" % (net, self.node))
        return miller_factor(self.swings[net], self.high - self.low)

    def counted(self, column):
        return sum(farads[column] * self.factor(net) for net, farads in self.by_net().items())

    @property
    def device(self):
        return self.counted(0)

    @property
    def wiring(self):
        return self.counted(1)

    @property
    def capacitance(self):
        return self.device + self.wiring

    @property
    def delay(self):
        return self.node_s - self.clock_s

    @property
    def hand(self):
        return rc_delay(self.rl, self.capacitance)

    def figures(self):
        return {"latch_delay_ps": self.delay * 1e12, "rc_delay_ps": self.hand * 1e12,
                "ratio": bench.ratio(self.delay, self.hand), "node_ff": self.capacitance * 1e15,
                "wiring_ff": self.wiring * 1e15, "device_ff": self.device * 1e15, "load_ohm": self.rl}


def operating_point(netlist, ports, corner, state, probes, folder, name):
    """probe -> value of hlo_tff held in a state with its clock stopped; the state must hold."""
    title = "* tessel latch delay: %s at %s, held %s" % (CELL, corner["name"], name)
    phase = "CK high" if state["CK"] else "CK low"
    guess = bench.hlo_stateless_levels(netlist, ports, corner, phase, Path(folder) / name, name + "_balanced")
    nodeset = bench.hlo_state_nodeset(state, corner["vdd"], guess)
    text = deck(title, netlist, ports, corner, nodeset, held_clock(corner, state), "op", probes)
    log, _ = bench.run_deck(text, Path(folder) / name, name)
    point = hlo_model.read_point(log, probes)
    for node in ("m", "s", "Q"):
        complement = node + ("_N" if node == "Q" else "_n")
        difference = point[bench.hlo_node_probe(node)] - point[bench.hlo_node_probe(complement)]
        if difference * (1 if state[node] else -1) < hlo_model.LEAST_HELD:
            raise LatchDelayError("%s: %s differential %.0f mV, not the state asked for"
                                  % (name, node, difference * 1000))
    return point


def edge_wave(netlist, ports, corner, folder, held, nets=WATCHED):
    """The transient of one rising clock edge from the held state BEFORE, with the waves of the nets.

    The run starts from held, the operating point of BEFORE. From the ideal CML levels of
    bench.hlo_state_nodeset, ngspice can fall back to gmin stepping here and settle on the symmetric point."""
    folder = Path(folder) / "edge"
    folder.mkdir(parents=True, exist_ok=True)
    probes = ["v(ck)", "v(ck_n)"]
    probes += [bench.hlo_node_probe(net) for net in nets if bench.hlo_node_probe(net).lower() not in probes]
    wave = bench.wave_file(folder, "edge")
    title = "* tessel latch delay: %s at %s, one rising clock edge" % (CELL, corner["name"])
    text = deck(title, netlist, ports, corner, held_nodeset(held), edge_clock(corner),
                bench.tran(STEP, STOP, MAX_STEP), probes, wave, bench.ROBUST)
    bench.run_deck(text, folder, "edge")
    return read_wave(wave, probes)


def timing(waveform, nets=WATCHED):
    """The released node, each net's levels before and after the edge, and the clock's and node's crossings.

    Every net must hold a settled level before the edge and after it."""
    time = waveform["time"]
    start, stop = START * 1e-12, STOP * 1e-12
    levels = {}
    for net in nets:
        wave = waveform[bench.hlo_node_probe(net).lower()]
        levels[net] = (flat_level(time, wave, start / 2, start, "%s before the edge" % net),
                       flat_level(time, wave, stop - TAIL * 1e-12, stop, "%s after the edge" % net))
    node, _ = released_node(levels, SLAVE.node, SLAVE.complement)
    low, high = levels[node]
    clock_s = crossing(time, waveform["v(ck)"] - waveform["v(ck_n)"], 0.0, start)
    node_s = crossing(time, waveform[bench.hlo_node_probe(node).lower()], (low + high) / 2, clock_s)
    return node, levels, clock_s, node_s


def measure(netlist, schematic_path, corner, folder):
    """The slave's delay after a rising clock edge and its hand figure at one corner."""
    folder = Path(folder)
    ports = bench.subcircuit_ports(netlist, CELL, PORTS)
    schematic = bench.read_mos(schematic_path, CELL, MODEL)
    extracted = bench.read_mos(netlist, CELL, MODEL)
    names = bench.match_devices(schematic, extracted)
    bulks = {name: nodes[3] for name, (nodes, _params) in hlo_model.read_elements(schematic_path, CELL).items()
             if name in schematic}
    elements = hlo_model.read_elements(netlist, CELL)
    loads = hlo_model.read_loads(elements)
    slave = (SLAVE.node, SLAVE.complement)
    wired = {net: wiring_by_net(elements, net) for net in slave}

    # operating points before and after the edge, with the devices and loads of both slave nodes
    touching = [member for member, device in schematic.items() if set(device[:3]) & set(slave)]
    nets = sorted({net for member in touching for net in schematic[member][:3]} | set(WATCHED)
                  | set(bench.HLO_STATELESS))
    probes = [bench.hlo_node_probe(net) for net in nets]
    probes += [hlo_model.device_probe(names[member], p) for member in touching for p in PARAMETERS]
    probes += [hlo_model.load_probe(loads[net]) for net in slave if net in loads]
    points = [operating_point(netlist, ports, corner, state, probes, folder, name)
              for name, state in (("before", BEFORE), ("after", AFTER))]

    # levels of every net that couples to either slave node, for the swings of the count
    coupled = list(WATCHED) + [net for net in neighbours(schematic, bulks, wired, slave) if net not in WATCHED]
    node, levels, clock_s, node_s = timing(edge_wave(netlist, ports, corner, folder, points[0], coupled), coupled)
    if node not in loads:
        raise LatchDelayError("%s holds no rppd on %s" % (netlist, node))
    check_elements(elements, extracted, schematic, node)

    # device capacitance and load, each the mean of the two operating points
    parts = mean_parts([device_parts(point, schematic, bulks, names, node) for point in points])
    rl = sum(point[hlo_model.load_probe(loads[node])] for point in points) / len(points)

    swings = {net: after - before for net, (before, after) in levels.items()}
    swings.update({net: 0.0 for net in SUPPLIES})
    return Result(corner["name"], node, *levels[node], clock_s, node_s, rl, parts, wired[node], swings)


def breakdown(result):
    """The node's capacitance by the net at the other end, with that net's swing and factor, largest count first."""
    rows = [(net, devices, wires, result.factor(net), result.swings[net])
            for net, (devices, wires) in result.by_net().items()]
    rows.sort(key=lambda row: (-(row[1] + row[2]) * row[3], row[0]))
    lines = ["%-16s %9s %9s %9s %7s %9s" % ("other end", "devices", "wiring", "swing", "factor", "counted"),
             "%-16s %9s %9s %9s %7s %9s" % ("", "fF", "fF", "mV", "", "fF")]
    for net, devices, wires, factor, swing in rows:
        lines.append("%-16s %9.2f %9.2f %9.1f %7.3f %9.2f"
                     % (net, devices * 1e15, wires * 1e15, swing * 1000, factor, (devices + wires) * factor * 1e15))
    return lines


def report(result, netlist):
    lines = ["latch delay of %s in %s at %s: %s rises from %.4f V to %.4f V"
             % (CELL, netlist, result.corner, result.node, result.low, result.high),
             "clock crossing %.1f ps, %s at 50%% %.1f ps" % (result.clock_s * 1e12, result.node, result.node_s * 1e12),
             "", "device capacitance on %s, the mean of the operating points before and after the edge:" % result.node]
    lines += ["  %-6s %-6s to %-6s %7.2f fF" % (part.device, part.terminal, part.other, part.farads * 1e15)
              for part in sorted(result.parts, key=lambda part: (part.device, part.terminal, part.other))]
    lines += ["", "capacitance on %s by the net at its other end, each counted 1 - swing / %.1f mV times:"
              % (result.node, (result.high - result.low) * 1000)]
    lines += ["  " + line for line in breakdown(result)]
    return lines + [""] + ["%s = %.6g" % (name, value) for name, value in result.figures().items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.latch_delay", description=__doc__)
    parser.add_argument("--netlist", default=str(hlo_model.EXTRACTED))
    parser.add_argument("--schematic", default=str(hlo_model.SCHEMATIC),
                        help="the schematic whose device names are used")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--folder", default=str(bench.ROOT / "build/latch-delay"))
    args = parser.parse_args(argv)
    try:
        corner = bench.corner_of(args.corner)
        folder = Path(args.folder) / corner["name"]
        result = measure(str(Path(args.netlist).resolve()), args.schematic, corner, folder)
        lines = report(result, args.netlist)
    except (bench.BenchError, OSError) as error:
        print("latch delay failed: %s" % error, file=sys.stderr)
        return 2
    (folder / "latch_delay.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
