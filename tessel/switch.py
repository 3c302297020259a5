"""Switch bench of dh_pswitch: its off current and standby ratio asleep and its droop awake, at one corner."""
import subprocess
import sys
from pathlib import Path

from tessel import header, hold, readout

ROOT = hold.ROOT
CELL = header.CELL
PORTS = header.CELL_PORTS
KIT_CELL = "pixel_kit"

# the pixel's mean supply current while it counts, from the header study's run of 2026-12-23
ACTIVE_UA = {"typ_1p20V_25C": 29.3, "slow_1p08V_125C": 26.2}


class SwitchError(RuntimeError):
    pass


def deck(corner, netlist, ports, kit_netlist, kit_ports, load_ua):
    """Operating points: the cell asleep with VDD at 0 V, the cell awake at the load, and pixel_kit."""
    vdd = corner["vdd"]
    lines = ["* tessel switch bench: %s at %s" % (CELL, corner["name"])]
    if corner.get("header"):
        lines.append(".include %s" % Path(corner["header"]).resolve())
    else:
        lines += [".lib cornerMOSlv.lib mos_%s" % corner["process"], ".temp %g" % corner["temp"]]
    lines += [".include %s" % Path(netlist).resolve(), ".include %s" % Path(kit_netlist).resolve(),
              ".include %s" % readout.KIT_SPICE, ".option num_threads=1",
              "vvss VSS 0 0",
              "vvddg_off vddg_off 0 %g" % vdd, "vsleep_off sleep_off 0 %g" % vdd, "vvdd_off vdd_off 0 0",
              "vvddg_on vddg_on 0 %g" % vdd, "vsleep_on sleep_on 0 0", "iload vdd_on 0 %gu" % load_ua,
              "vkit kit_vdd 0 %g" % vdd]
    for state in ("off", "on"):
        nets = {"SLEEP": "sleep_" + state, "SLEEP_O": "sleep_o_" + state, "VDDG": "vddg_" + state,
                "VDD": "vdd_" + state, "VSS": "VSS"}
        lines.append(header.instance("x" + state, CELL, ports, nets))
    kit_nets = {port: "0" for port in readout.INPUTS}
    kit_nets.update(SO="kit_so", VDD="kit_vdd", VSS="VSS")
    lines.append(header.instance("xkit", KIT_CELL, kit_ports, kit_nets))
    probes = ["i(vvddg_off)", "v(vdd_on)", "v(sleep_o_off)", "v(sleep_o_on)", "i(vkit)"]
    return "\n".join(lines + header.control("op", probes)), probes


def figures(values, vdd):
    """Off current in nA, droop in mV and the standby ratio, after the outputs have been read as their levels."""
    if values["v(sleep_o_off)"] < readout.HIGH * vdd or values["v(sleep_o_on)"] > readout.LOW * vdd:
        raise SwitchError("SLEEP_O reads %.3f V asleep and %.3f V awake" % (values["v(sleep_o_off)"],
                                                                            values["v(sleep_o_on)"]))
    off = -values["i(vvddg_off)"]
    kit = -values["i(vkit)"]
    try:
        ratio = header.standby_ratio(kit, off)
    except header.HeaderError as error:
        raise SwitchError(str(error)) from None
    return {"off_na": off * 1e9, "droop_mv": (vdd - values["v(vdd_on)"]) * 1e3, "standby_ratio": ratio,
            "kit_na": kit * 1e9}


def main(argv=None):
    args = hold.bench_arguments("switch", __doc__, argv)
    kit_netlist = ROOT / "build/pixel_kit/pixel_kit.spice"

    try:
        if not args.netlist:
            raise SwitchError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        if args.corner not in ACTIVE_UA:
            raise SwitchError("the header study gives no active current at %s" % args.corner)
        corner = readout.corner_of(args.corner, args.header, hold.LIMITS)
        folder = Path(args.folder or ROOT / "build/switch" / args.corner)
        folder.mkdir(parents=True, exist_ok=True)
        ports = readout.subcircuit_ports(args.netlist, CELL, PORTS)
        kit_ports = readout.subcircuit_ports(kit_netlist, KIT_CELL)
        text, probes = deck(corner, args.netlist, ports, kit_netlist, kit_ports, ACTIVE_UA[args.corner])
        log, cpu = header.spice(text, folder, "switch_%s" % CELL)
        found = figures(header.read_values(log, probes), corner["vdd"])
    except (SwitchError, header.HeaderError, readout.ReadoutError, OSError, subprocess.SubprocessError) as error:
        print("switch failed: %s" % error, file=sys.stderr)
        return 2

    lines = ["%s asleep with VDD at 0 V draws %.3f nA from VDDG; pixel_kit draws %.3f nA"
             % (CELL, found["off_na"], found["kit_na"]),
             "%s awake at %g uA droops %.2f mV" % (CELL, ACTIVE_UA[args.corner], found["droop_mv"]),
             "%s: ngspice %.1f s CPU at %s" % (CELL, cpu, corner["name"]),
             "off_na = %.4f" % found["off_na"],
             "droop_mv = %.3f" % found["droop_mv"],
             "standby_ratio = %.3f" % found["standby_ratio"]]
    (folder / "switch.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
