"""Static boundary of hlo_tff: the least WL/WR at which the extracted cell holds through the hold bench."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import yaml

from tessel import bench, design

ROOT = bench.ROOT
CELL = bench.HLO_CELL
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
RATIOS = ("0.3", "0.35", "0.4", "0.45", "0.5", "0.55", "0.6", "0.65", "0.7", "0.8", "0.9", "1.0")
# the locked hold rows: no count error, and at least 50 mV held
HELD_LIMIT_MV = 50.0
FIGURES = ("count_errors", "held_diff_mv")


class BoundaryError(bench.BenchError):
    pass


def read_figures(text):
    """count_errors and held_diff_mv from the hold bench's output; both must be there and numbers."""
    return bench.read_values(text, FIGURES)


def is_static(figures):
    return figures["count_errors"] == 0 and figures["held_diff_mv"] >= HELD_LIMIT_MV


def boundary(results):
    """The least ratio from which every larger ratio swept is static; results maps ratio to static."""
    if not results:
        raise BoundaryError("no ratio was swept")
    least = None
    for ratio in sorted(results, key=float, reverse=True):
        if not results[ratio]:
            break
        least = ratio
    if least is None:
        raise BoundaryError("the largest ratio swept, %s, is not static" % max(results, key=float))
    return least


run = design.run


def build(ratio, work):
    """Schematic, layout and extraction of the cell at one ratio, in its own folder."""
    sizes = yaml.safe_load((ROOT / "cells" / CELL / (CELL + ".yaml")).read_text())
    sizes["ratio"] = float(ratio)
    return design.build(work / ratio, sizes)


def hold(ratio, corner, netlist, work):
    folder = work / ratio / ("hold_" + corner)
    text = run([sys.executable, "-m", "tessel.hold", "--netlist", str(netlist), "--corner", corner,
                "--folder", str(folder)], work / ratio / ("hold_%s.log" % corner))
    return read_figures(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.boundary", description=__doc__)
    parser.add_argument("--ratios", nargs="+", default=list(RATIOS))
    parser.add_argument("--work", default="build/boundary")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    work = (ROOT / args.work).resolve()
    for ratio in args.ratios:
        if float(ratio) <= 0:
            print("boundary failed: ratio %s is not positive" % ratio, file=sys.stderr)
            return 2

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            netlists = dict(zip(args.ratios, pool.map(lambda r: build(r, work), args.ratios)))
            cases = [(r, c) for r in args.ratios for c in CORNERS]
            found = dict(zip(cases, pool.map(lambda rc: hold(rc[0], rc[1], netlists[rc[0]], work), cases)))
        lines = ["%-6s %-16s %13s %13s %s" % ("WL/WR", "corner", "count_errors", "held_diff_mv", "static")]
        for ratio, corner in cases:
            figures = found[(ratio, corner)]
            lines.append("%-6s %-16s %13d %13.1f %s" % (ratio, corner, figures["count_errors"],
                                                        figures["held_diff_mv"], "yes" if is_static(figures) else "no"))
        for corner in CORNERS:
            least = boundary({r: is_static(found[(r, corner)]) for r in args.ratios})
            lines.append("boundary_%s = %s" % (corner, least))
    except bench.BenchError as error:
        print("boundary failed: %s" % error, file=sys.stderr)
        return 2
    (work / "boundary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
