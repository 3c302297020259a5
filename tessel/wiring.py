"""Extracted wiring of hlo_tff's complementary nodes, and the block's area."""
import argparse
import sys
from pathlib import Path

from tessel import bench

CELL = bench.HLO_CELL
COMPLEMENTS = (("m", "m_n"), ("s", "s_n"), ("Q", "Q_N"), ("CK", "CK_N"))


class WiringError(bench.BenchError):
    pass


def capacitors(elements):
    """(net, net) -> farads of every capacitor between two different nets, in both orders."""
    found = {}
    for name, (nodes, _params) in elements.items():
        if not name.upper().startswith("C"):
            continue
        if len(nodes) != 3:
            raise WiringError("unreadable capacitor %s: %s" % (name, " ".join(nodes)))
        a, b, value = nodes
        if a == b:
            continue
        farads = bench.spice_number(value)
        found[(a, b)] = found.get((a, b), 0.0) + farads
        found[(b, a)] = found.get((b, a), 0.0) + farads
    return found


def node_row(caps, node, complement):
    """fF from a node to its complement, to VSS, to every other net, in all, and with the complement twice."""
    to_complement = caps.get((node, complement), 0.0)
    to_ground = caps.get((node, "VSS"), 0.0) + caps.get((node, "0"), 0.0)
    total = sum(value for (a, _b), value in caps.items() if a == node)
    if total == 0.0:
        raise WiringError("no capacitor reaches %s" % node)
    other = total - to_complement - to_ground
    return {"complement": to_complement * 1e15, "ground": to_ground * 1e15, "other": other * 1e15,
            "total": total * 1e15, "effective": (total + to_complement) * 1e15}


def table(netlist):
    caps = capacitors(bench.subcircuit_elements(netlist, CELL))
    rows = {}
    for a, b in COMPLEMENTS:
        rows[a] = node_row(caps, a, b)
        rows[b] = node_row(caps, b, a)
    return rows


def area_um2(gds):
    """Width, height and area in um of the bounding box of the layout's top cell, as signoff reports it."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise WiringError("layout %s is missing" % path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)
    if cell is None or cell.bbox().empty():
        raise WiringError("%s holds no drawn cell %s" % (path, CELL))
    box = cell.dbbox()
    return box.width(), box.height(), box.width() * box.height()


def lines(rows, size=None):
    text = ["%-5s %12s %8s %8s %8s %10s" % ("node", "complement", "VSS", "other", "total", "effective")]
    for node, row in rows.items():
        text.append("%-5s %12.2f %8.2f %8.2f %8.2f %10.2f" % (node, row["complement"], row["ground"], row["other"],
                                                             row["total"], row["effective"]))
    if size:
        text.append("area = %.1f um2 (%.2f x %.2f um)" % (size[2], size[0], size[1]))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.wiring", description=__doc__)
    parser.add_argument("--netlist", default="build/extracted/hlo_tff.spice")
    parser.add_argument("--gds", default="build/gds/hlo_tff.gds")
    args = parser.parse_args(argv)
    try:
        print("\n".join(lines(table(args.netlist), area_um2(args.gds))))
    except bench.BenchError as error:
        print("wiring failed: %s" % error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
