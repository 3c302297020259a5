"""Standby bench of the pixel: settled supply current with SLEEP high against pixel_kit, for four stored patterns.

It also prints the current that the pixel's input pins draw from their drivers while it sleeps."""
import math
import subprocess
import sys

from tessel import bench

CELL = "pixel"
KIT_CELL = "pixel_kit"
INPUTS = bench.PIXEL_INPUTS
PORTS = bench.PIXEL_PORTS
KIT_PORTS = bench.PIXEL_KIT_PORTS
KIT_NETLIST = bench.ROOT / "build/pixel_kit/pixel_kit.spice"
SWITCH_NETLIST = bench.ROOT / "build/extracted/dh_pswitch.spice"
SWITCHED_NET = "vdd_sw"
ALWAYS_ON = "VDDG"

PATTERNS = (0x00, 0x55, 0xAA, 0xFF)

# timing in ps: the pattern is shifted in, then SLEEP rises and the run lasts until the switched
# net has settled. The extracted pixel's rail settled by about 0.5 ms at typ, 0.1 ms at slow and
# 1 ms at fast (2026-12-23), so the current is read at 4 ms and must not have moved by more than
# SETTLED over the last quarter of the run.
PERIOD = 10000
HALF = PERIOD // 2
SLEW = 100
SLEEP_AT = 120000
STOP = 4e9
LAST_QUARTER = 0.75
SETTLED = 0.01
# the largest step: PWL corners still place a step at every edge of the load
MAX_STEP = 20e6

# a current below this is no current (A)
NO_CURRENT = 1e-15

# the pixel's options without the read-out bench's shunts, which would add about 12 pA a node
OPTIONS = bench.PIXEL_OPTIONS


class StandbyError(bench.BenchError):
    pass


def load_edges(pattern):
    """(ps, signal, level) changes that shift pattern in MSB first and leave SHIFT high, SCK low."""
    edges = [(HALF, "SHIFT", 1)]
    for k in range(8):
        start = PERIOD + k * PERIOD
        edges += [(start, "SI", pattern >> (7 - k) & 1), (start + HALF, "SCK", 1), (start + PERIOD, "SCK", 0)]
    edges.append((9 * PERIOD + HALF, "SI", 0))
    return edges


def load_end():
    return 9 * PERIOD + HALF + SLEW


def changes(edges):
    """Each signal's changes in time order as {signal: [(ps, level)]}."""
    found = {}
    for time, signal, level in sorted(edges):
        found.setdefault(signal, []).append((time, level))
    return found


def tag(pattern):
    return "%02x" % pattern


def levels_asleep():
    """pin -> the level that each input of the gated pixel holds while it sleeps, the same for every pattern."""
    levels = {pin: 0 for pin in INPUTS}
    for pin, steps in changes(load_edges(0)).items():
        levels[pin] = steps[-1][1]
    levels["SLEEP"] = 1
    return levels


def describe_levels(levels):
    """'SHIFT and SLEEP high, HIT, SCK low' from pin -> level."""
    high = [pin for pin in sorted(levels) if levels[pin]]
    low = [pin for pin in sorted(levels) if not levels[pin]]
    return "%s high and %s low" % (", ".join(high) or "no input", ", ".join(low) or "no input")


def input_sources(pattern, gated):
    """pin -> the voltage source that drives it in a pattern's deck; SLEEP only in a gated pixel's."""
    sources = {pin: "v" + pin.lower() for pin in INPUTS if pin != "SI"}
    sources["SI"] = "vsi_" + tag(pattern)
    if gated:
        sources["SLEEP"] = "vsleep"
    return sources


def has_net(netlist, cell, net):
    """Whether any element of the cell's subcircuit joins the net."""
    return any(net in nodes for nodes, _ in bench.subcircuit_elements(netlist, cell).values())


def deck(cell, netlist, ports, corner, patterns, wave, gated, switched=True):
    """One instance for each of the patterns, each with its own supply and SI, sharing the other inputs.

    A gated pixel's supply is VDDG and its SLEEP rises once the pattern is in; pixel_kit's is VDD.
    The switched net is probed where the netlist has one, and a gated pixel's input sources too."""
    vdd = corner["vdd"]
    title = "* tessel standby bench: %s at %s" % (cell, corner["name"])
    lines = bench.preamble(title, corner, [netlist], options=OPTIONS, kit_cells=True)
    lines.append("vvss VSS 0 0")
    shared = changes(load_edges(0))
    for signal in ("HIT", "SHUTTER", "SCK", "SHIFT"):
        lines += bench.pwl("v%s" % signal.lower(), signal, bench.levels(shared.get(signal, []), 0, vdd, 0, SLEW))
    if gated:
        lines += bench.pwl("vsleep", "SLEEP", bench.levels([(SLEEP_AT, 1)], 0, vdd, 0, SLEW))
    probes = []
    supply = "VDDG" if gated else "VDD"
    for pattern in patterns:
        name = tag(pattern)
        nets = {port: port for port in ports}
        nets.update({"SI": "si_" + name, "SO": "so_" + name, supply: "supply_" + name})
        if gated:
            nets["SLEEP_O"] = "sleep_o_" + name
        lines += bench.pwl("vsi_" + name, "si_" + name, bench.levels(changes(load_edges(pattern))["SI"], 0, vdd, 0, SLEW))
        lines.append("vsupply_%s supply_%s 0 %g" % (name, name, vdd))
        lines.append("cso_%s so_%s 0 %g" % (name, name, bench.SO_LOAD_F))
        lines.append(bench.instance("x" + name, cell, ports, nets))
        probes += ["i(vsupply_%s)" % name, "v(so_%s)" % name]
        if gated and switched:
            probes.append("v(x%s.%s)" % (name, SWITCHED_NET))
        if gated:
            probes += ["i(%s)" % source for source in input_sources(pattern, gated).values()]
    analysis = "tran %gp %gp 0 %gp" % (SLEW, STOP, MAX_STEP)
    return "\n".join(lines + bench.control(analysis, probes, wave)), probes


def read_run(waveform, patterns, vdd, switched, inputs=False):
    """Per pattern: the supply current (A) at the end and a quarter of the run earlier, the stored
    bit 7 read on SO before SLEEP rises, and the switched net's volts at the end.

    With inputs, also pin -> the current (A) that each input's driver gives the pixel at the end."""
    found = {}
    for pattern in patterns:
        name = tag(pattern)
        current = lambda time: -bench.at(waveform, "i(vsupply_%s)" % name, time)
        so = bench.at(waveform, "v(so_%s)" % name, SLEEP_AT - PERIOD)
        found[pattern] = {"end": current(STOP), "earlier": current(STOP * LAST_QUARTER),
                          "so": 1 if so > bench.HIGH * vdd else 0 if so < bench.LOW * vdd else None}
        if switched:
            found[pattern]["vsw"] = bench.at(waveform, "v(x%s.%s)" % (name, SWITCHED_NET), STOP)
        if inputs:
            # a source's current flows from its node into it, so a driver that feeds the pin reads negative
            found[pattern]["inputs"] = {pin: -bench.at(waveform, "i(%s)" % source, STOP)
                                        for pin, source in input_sources(pattern, True).items()}
    return found


def settled_current(label, pattern, run):
    """The current at the end, once it has stayed within SETTLED over the last quarter of the run."""
    end, earlier = run["end"], run["earlier"]
    if not (math.isfinite(end) and end > 0):
        raise StandbyError("%s 0x%02X draws %g A at the end, not a positive current" % (label, pattern, end))
    if abs(end - earlier) > SETTLED * end:
        raise StandbyError("%s 0x%02X has not settled: %.4g nA at %g ms against %.4g nA at %g ms"
                           % (label, pattern, end * 1e9, STOP * 1e-9, earlier * 1e9, STOP * LAST_QUARTER * 1e-9))
    return end


def stored_error(label, pattern, run):
    """Why SO before the sleep does not show the pattern's bit 7, or None."""
    expected = pattern >> 7 & 1
    if run["so"] != expected:
        return "%s 0x%02X: SO reads %s before the sleep, not bit 7 = %d" % (label, pattern, run["so"], expected)
    return None


def ratios(pixel, kit):
    """pattern -> pixel_kit's settled current over the sleeping pixel's."""
    if sorted(pixel) != sorted(kit):
        raise StandbyError("the pixel ran patterns %s and pixel_kit %s" % (sorted(pixel), sorted(kit)))
    return {pattern: bench.ratio(kit[pattern], pixel[pattern]) for pattern in pixel}


def least(values):
    """The pattern with the least value, and the value."""
    if not values:
        raise StandbyError("no pattern ran")
    pattern = min(values, key=lambda p: (values[p], p))
    return pattern, values[pattern]


def greatest(values):
    """The pattern with the greatest value, and the value."""
    if not values:
        raise StandbyError("no pattern ran")
    pattern = max(values, key=lambda p: (values[p], -p))
    return pattern, values[pattern]


def input_current(label, pattern, run):
    """The sum of the currents (A) that the input drivers give the sleeping pixel; each must be finite."""
    currents = run.get("inputs")
    if not currents:
        raise StandbyError("%s 0x%02X has no input currents" % (label, pattern))
    bad = sorted(pin for pin, value in currents.items() if not math.isfinite(value))
    if bad:
        raise StandbyError("%s 0x%02X: no finite current at %s" % (label, pattern, " ".join(bad)))
    return sum(currents.values())


# the hand comparison

def header_devices(netlist, cell=CELL, switched=SWITCHED_NET, always_on=ALWAYS_ON):
    """The transistors of a cell whose channel joins the always-on supply to the switched net."""
    found = []
    for name, (nodes, params) in bench.subcircuit_elements(netlist, cell).items():
        if len(nodes) == 5 and nodes[4].startswith("sg13_") and {nodes[0], nodes[2]} == {always_on, switched}:
            found.append((name, nodes, params))
    if not found:
        raise StandbyError("%s in %s has no transistor between %s and %s" % (cell, netlist, always_on, switched))
    return found


def hand_deck(corner, devices, vsw, switch_netlist, switch_ports):
    """Separate operating points: the header's devices alone, off, with the drain at the settled
    switched net; and dh_pswitch asleep with its rail held at VDDG, whose VDDG current is then its
    sleep buffer's leakage alone."""
    vdd = corner["vdd"]
    lines = bench.preamble("* tessel standby bench: hand comparison at %s" % corner["name"], corner,
                           [switch_netlist], options=OPTIONS)
    lines += ["vvss VSS 0 0", "vgate hg 0 %g" % vdd, "vsource hs 0 %g" % vdd, "vdrain hd 0 %.6g" % vsw,
              "vvddg cvddg 0 %g" % vdd, "vsleep csleep 0 %g" % vdd]
    terminals = {ALWAYS_ON: "hs", SWITCHED_NET: "hd"}
    for name, nodes, params in devices:
        drain, source = terminals[nodes[0]], terminals[nodes[2]]
        sizes = " ".join("%s=%s" % item for item in params.items())
        lines.append("xh%s %s hg %s hs %s %s" % (name.lower(), drain, source, nodes[4], sizes))
    nets = {"SLEEP": "csleep", "SLEEP_O": "csleep_o", "VDDG": "cvddg", "VDD": "cvddg", "VSS": "VSS"}
    lines.append(bench.instance("xswitch", bench.SWITCH_CELL, switch_ports, nets))
    probes = ["i(vsource)", "i(vvddg)", "v(csleep_o)"]
    return "\n".join(lines + bench.control("op", probes)), probes


def hand_figures(values, vdd):
    """The header's off current and the VDDG cells' leakage in A, once SLEEP_O reads high."""
    if values["v(csleep_o)"] < bench.HIGH * vdd:
        raise StandbyError("SLEEP_O of the lone dh_pswitch reads %.3f V asleep" % values["v(csleep_o)"])
    header, cells = -values["i(vsource)"], -values["i(vvddg)"]
    # a header with no voltage across it (its rail not switched off) passes nothing
    if not (math.isfinite(header) and header > -NO_CURRENT):
        raise StandbyError("the header's off current is %g A, a current of the wrong sign" % header)
    if not (math.isfinite(cells) and cells > 0):
        raise StandbyError("the VDDG cells' leakage is %g A, not a positive current" % cells)
    return max(header, 0.0), cells


# what holding an input high costs, by operating point

# ngspice's first direct Newton solve of the sleeping pixel warns of a singular matrix at a floating
# stack node before gmin stepping finds the point, so the point starts with gmin stepping. Both
# gave 0.28858 nA from VDDG at typ.
COST_OPTIONS = "noopiter"


def cost_deck(netlist, ports, corner, high):
    """An operating point of the gated pixel asleep: SLEEP and the inputs in high at VDD, the other
    inputs low, VDDG on; SO is loaded as in the transient."""
    vdd = corner["vdd"]
    lines = bench.preamble("* tessel standby bench: %s asleep at %s, %s" % (CELL, corner["name"],
                                                                          " ".join(sorted(high)) or "inputs low"),
                           corner, [netlist], options=OPTIONS + " " + COST_OPTIONS, kit_cells=True)
    lines += ["vvss VSS 0 0", "vvddg VDDG 0 %g" % vdd, "cso SO 0 %g" % bench.SO_LOAD_F]
    pins = INPUTS + ("SLEEP",)
    unknown = sorted(set(high) - set(pins))
    if unknown:
        raise StandbyError("%s has no input %s" % (CELL, " ".join(unknown)))
    lines += ["v%s %s 0 %g" % (pin.lower(), pin, vdd if pin in high or pin == "SLEEP" else 0) for pin in pins]
    nets = {port: port for port in ports}
    lines.append(bench.instance("xdut", CELL, ports, nets))
    probes = ["i(v%s)" % pin.lower() for pin in pins] + ["i(vvddg)"]
    if has_net(netlist, CELL, SWITCHED_NET):
        probes.append("v(xdut.%s)" % SWITCHED_NET)
    return "\n".join(lines + bench.control("op", probes)), probes


def cost_figures(values):
    """pin -> the current (A) that its driver gives, and the VDDG current (A), from an operating point."""
    found = {}
    for probe, value in values.items():
        if not math.isfinite(value):
            raise StandbyError("the operating point gives %s = %g" % (probe, value))
        if probe.startswith("i(v") and probe != "i(vvddg)":
            found[probe[3:-1].upper()] = -value
    return found, -values["i(vvddg)"]


def input_costs(netlist, corner, folder):
    """Lines of the cost table: inputs low, each input high alone and the bench's levels, by operating point."""
    ports = bench.subcircuit_ports(netlist, CELL, PORTS)
    asleep = levels_asleep()
    bench_case = tuple(pin for pin in INPUTS if asleep[pin])
    cases = list(dict.fromkeys([()] + [(pin,) for pin in INPUTS] + [bench_case]))
    lines = ["%s asleep at %s by operating point; SLEEP high, the inputs named high, the others low"
             % (CELL, corner["name"]),
             "the standby bench's levels: %s" % describe_levels(asleep),
             "%-14s %s %12s %12s" % ("high", " ".join("%10s" % pin for pin in INPUTS + ("SLEEP",)),
                                     "inputs (pA)", "VDDG (nA)")]
    for high in cases:
        text, probes = cost_deck(netlist, ports, corner, high)
        log, _ = bench.run_deck(text, folder, "input_cost_%s" % ("_".join(high).lower() or "none"))
        pins, vddg = cost_figures(bench.read_values(log, probes))
        lines.append("%-14s %s %12.3f %12.4f" % (" ".join(high) or "-", " ".join("%10.3f" % (pins[pin] * 1e12)
                                                                               for pin in INPUTS + ("SLEEP",)),
                                               sum(pins.values()) * 1e12, vddg * 1e9))
    return lines


def options(parser):
    parser.add_argument("--kit-netlist", default=str(KIT_NETLIST), help="pixel_kit, the kit-cell reference")
    parser.add_argument("--switch-netlist", default=str(SWITCH_NETLIST),
                        help="the extracted dh_pswitch, for the hand comparison")
    parser.add_argument("--input-cost", action="store_true",
                        help="instead of the bench, print what each input held high costs asleep, by operating point")


def main(argv=None):
    try:
        args = bench.arguments("standby", __doc__, argv, "netlist that holds the pixel", more=options)
        corner = bench.corner_of(args.corner, args.header, bench.BLOCK_LIMITS)
        vdd = corner["vdd"]
        folder = args.folder
        if args.input_cost:
            lines = input_costs(args.netlist, corner, folder)
            (folder / "input_cost.txt").write_text("\n".join(lines) + "\n")
            print("\n".join(lines))
            return 0

        # one run a pattern: with four pixels in one deck ngspice stopped on a time step too small
        # at typ while the pattern was shifted in, and with one or two it ran through
        # A pixel whose rows are joined to VDDG has no switched net of its own: its current is
        # still judged, and the switched net's volts and the hand comparison are not printed.
        switched = has_net(args.netlist, CELL, SWITCHED_NET)
        runs, cpu = {}, {}
        targets = (("pixel", CELL, args.netlist, PORTS, True), ("kit", KIT_CELL, args.kit_netlist, KIT_PORTS, False))
        for label, cell, netlist, expected, gated in targets:
            ports = bench.subcircuit_ports(netlist, cell, expected)
            runs[label], cpu[label] = {}, 0.0
            for pattern in PATTERNS:
                name = "standby_%s_%s" % (label, tag(pattern))
                wave = bench.wave_file(folder, name)
                text, probes = deck(cell, netlist, ports, corner, (pattern,), wave, gated, switched)
                _, seconds = bench.run_deck(text, folder, name)
                cpu[label] += seconds
                runs[label].update(read_run(bench.read_probes(wave, probes, STOP), (pattern,), vdd,
                                            gated and switched, inputs=gated))

        # a pattern that did not load is counted, not fatal: a header on the wrong phase of SLEEP
        # leaves the pixel unpowered while it loads, and its ratio must still be judged
        errors = [e for label in runs for p in PATTERNS if (e := stored_error(label, p, runs[label][p]))]
        currents = {label: {p: settled_current(label, p, runs[label][p]) for p in PATTERNS} for label in runs}
        found = ratios(currents["pixel"], currents["kit"])
        worst, ratio = least(found)
        inputs = {p: input_current("pixel", p, runs["pixel"][p]) for p in PATTERNS}
        input_least, input_greatest = least(inputs), greatest(inputs)

        hand = {}
        switch_ports = bench.subcircuit_ports(args.switch_netlist, bench.SWITCH_CELL, bench.SWITCH_PORTS)
        devices = header_devices(args.netlist) if switched else []
        for pattern in PATTERNS if switched else ():
            vsw = runs["pixel"][pattern]["vsw"]
            text, probes = hand_deck(corner, devices, vsw, args.switch_netlist, switch_ports)
            log, _ = bench.run_deck(text, folder, "standby_hand_%s" % tag(pattern))
            header, cells = hand_figures(bench.read_values(log, probes), vdd)
            hand[pattern] = (header, cells, bench.ratio(currents["pixel"][pattern], header + cells))
    except (bench.BenchError, OSError, subprocess.SubprocessError) as error:
        print("standby failed: %s" % error, file=sys.stderr)
        return 2

    lines = ["%-4s %12s %12s %8s %10s %12s %12s %8s %12s" % ("word", "pixel (nA)", "kit (nA)", "ratio", "vsw (mV)",
                                                            "header (nA)", "cells (nA)", "over sum", "inputs (nA)")]
    for pattern in PATTERNS:
        if switched:
            header, cells, agreement = hand[pattern]
            more = "%10.2f %12.4f %12.4f %8.3f" % (runs["pixel"][pattern]["vsw"] * 1e3, header * 1e9, cells * 1e9,
                                                   agreement)
        else:
            more = "%10s %12s %12s %8s" % ("-", "-", "-", "-")
        lines.append("0x%02X %12.4f %12.4f %8.2f %s %12.5f" % (pattern, currents["pixel"][pattern] * 1e9,
                                                              currents["kit"][pattern] * 1e9, found[pattern], more,
                                                              inputs[pattern] * 1e9))
    if not switched:
        lines.append("the pixel has no net %s apart from %s: its rows are fed around the header" % (SWITCHED_NET,
                                                                                                    ALWAYS_ON))
    lines.append("least ratio at 0x%02X; current read at %g ms, settled within %g%% over the last %g ms"
                 % (worst, STOP * 1e-9, SETTLED * 100, STOP * (1 - LAST_QUARTER) * 1e-9))
    lines.append("asleep with %s; each input's driver gives (nA):" % describe_levels(levels_asleep()))
    for pattern in PATTERNS:
        pins = runs["pixel"][pattern]["inputs"]
        lines.append("  0x%02X %s" % (pattern, " ".join("%s %.5f" % (pin, pins[pin] * 1e9) for pin in sorted(pins))))
    lines.append("least input current at 0x%02X, greatest at 0x%02X" % (input_least[0], input_greatest[0]))
    lines += ["load error: %s" % error for error in errors]
    lines += ["%s: ngspice %.1f s CPU at %s" % (label, cpu[label], corner["name"]) for label in cpu]
    for pattern in PATTERNS:
        name = tag(pattern)
        lines += ["pixel_na_%s = %.5g" % (name, currents["pixel"][pattern] * 1e9),
                  "kit_na_%s = %.5g" % (name, currents["kit"][pattern] * 1e9)]
        if switched:
            lines.append("vsw_mv_%s = %.4g" % (name, runs["pixel"][pattern]["vsw"] * 1e3))
    if switched:
        agreements = [hand[p][2] for p in PATTERNS]
        lines += ["hand_ratio_min = %.4f" % min(agreements), "hand_ratio_max = %.4f" % max(agreements)]
    lines += ["input_na_min = %.5g" % (input_least[1] * 1e9), "input_na_max = %.5g" % (input_greatest[1] * 1e9)]
    lines += ["load_errors = %d" % len(errors), "ratio = %.4f" % ratio]
    (folder / "standby.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
