"""Static boundary of hlo_tff: the least WL/WR at which the extracted cell holds through the hold bench."""
import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import yaml

from tessel import bench

ROOT = bench.ROOT
CELL = bench.HLO_CELL
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
RATIOS = ("0.3", "0.35", "0.4", "0.45", "0.5", "0.55", "0.6", "0.7", "0.8")
AUTORUN = bench.KIT / "libs.tech/klayout/tech/pymacros/autorun.lym"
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


def run(command, log):
    # The kit's PCell library writes and deletes one fixed file name in the temp folder, so
    # generators running side by side each get the run's own folder.
    temp = log.parent / "tmp"
    temp.mkdir(exist_ok=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", TMPDIR=str(temp)))
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BoundaryError("%s exited with %d, see %s" % (command[0], done.returncode, log))
    return done.stdout


def build(ratio, work):
    """Schematic, layout and extraction of the cell at one ratio, in its own folder."""
    folder = work / ratio
    if folder.exists():
        shutil.rmtree(folder)
    sizes_folder = folder / CELL
    sizes_folder.mkdir(parents=True)
    sizes = yaml.safe_load((ROOT / "cells" / CELL / (CELL + ".yaml")).read_text())
    sizes["ratio"] = float(ratio)
    (sizes_folder / (CELL + ".yaml")).write_text(yaml.safe_dump(sizes))
    shutil.copyfile(ROOT / "cells" / CELL / (CELL + ".spice.in"), sizes_folder / (CELL + ".spice.in"))
    run([sys.executable, "-m", "tessel.schematic", str(sizes_folder), "--out", str(folder)], folder / "schematic.log")
    run(["klayout", "-b", "-rm", str(AUTORUN), "-r", str(ROOT / "cells" / CELL / (CELL + ".rb")),
         "-rd", "out=%s" % folder, "-rd", "schematic=%s" % (folder / (CELL + ".spice")),
         "-rd", "sizes=%s" % (sizes_folder / (CELL + ".yaml"))], folder / "layout.log")
    run(["signoff", "extract", "-j", "1", "-D", "ratio=%s" % ratio, "--out", str(folder / "signoff"),
         "--to", str(folder / "extracted"), "signoff/sweep.toml", CELL], folder / "extract.log")
    netlist = folder / "extracted" / (CELL + ".spice")
    if not netlist.is_file():
        raise BoundaryError("signoff extract wrote no %s" % netlist)
    return netlist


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
