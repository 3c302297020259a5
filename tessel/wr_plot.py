"""Toggle rate of the hlo_tff candidates against WR, from the toggle bench and the delay model, beside the kit's stage."""
import argparse
import sys
from pathlib import Path

from tessel import bench, design

# the model's points are hollow
SERIES = (("max_ghz", "bench", "-", True), ("model_ghz", "model (13)", "--", False))
COLOURS = {design.TYP: "tab:blue", design.SLOW: "tab:red"}


def budget_ua(limits=bench.CELL_LIMITS):
    """The supply current budget at typ, from the locked supply row."""
    row = design.spec_rows(limits).get("supply_current")
    if not row or "max" not in row:
        raise design.DesignError("%s holds no supply_current row with a max" % limits)
    return float(row["max"])


def numeric(rows, column):
    return [row for row in rows if not isinstance(row[column], str)]


def largest_within(rows, budget):
    """The typ row of the largest WR whose supply current at 1 GHz is within the budget, or None."""
    within = [row for row in numeric(rows, "supply_ua") if row["corner"] == design.TYP and row["supply_ua"] <= budget]
    return max(within, key=lambda row: row["wr_um"]) if within else None


def families(rows):
    """The (density, WL/WR) pairs of the rows, each a line of candidates that differ in WR alone."""
    return sorted({(row["density_ua_um"], row["ratio"]) for row in rows})


def points(rows, corner, column, family):
    """(WR, GHz, name) of the rows of one corner and family that have the figure, in rising WR."""
    found = [(row["wr_um"], row[column], row["candidate"]) for row in numeric(rows, column)
             if row["corner"] == corner and (row["density_ua_um"], row["ratio"]) == family]
    return sorted(found)


def left_out(rows):
    """A line for every rate that a row lacks, with what stands there."""
    return ["%s %s: %s reads %s" % (row["candidate"], row["corner"], column, row[column] or "nothing")
            for row in rows for column, _, _, _ in SERIES if isinstance(row[column], str)]


def draw(rows, kit, budget, out):
    """The plot as a PNG; kit maps each corner to the dfrbp_1 stage's maximum rate in GHz."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(10, 4.5))
    drawn = 0
    markers = "osD^v<>ph*"
    for corner in design.CORNERS:
        colour = COLOURS[corner]
        for column, label, line, filled in SERIES:
            for k, family in enumerate(families(rows)):
                found = points(rows, corner, column, family)
                if not found:
                    continue
                axes.plot([p[0] for p in found], [p[1] for p in found], line, marker=markers[k % len(markers)],
                          color=colour, markerfacecolor=colour if filled else "none", label="hlo_tff %s, %s, d %g, WL/WR %g" % (label, corner, *family))
                for wr, ghz, name in found:
                    axes.annotate(name, (wr, ghz), textcoords="offset points", xytext=(4, 3), fontsize=6)
                drawn += len(found)
        axes.axhline(kit[corner], color=colour, linestyle=":", label="dfrbp_1 stage, %s" % corner)
    if not drawn:
        raise design.DesignError("no row has a toggle rate to draw")
    best = largest_within(rows, budget)
    if best:
        axes.axvline(best["wr_um"], color="grey", linestyle="-.",
                     label="largest WR within %g uA at typ (%s)" % (budget, best["candidate"]))
    axes.set_xlabel("WR, reading pair width (um)")
    axes.set_ylabel("maximum toggle rate (GHz)")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)
    pyplot.close(figure)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.wr_plot", description=__doc__)
    parser.add_argument("--csv", default="build/design/design.csv")
    parser.add_argument("--kit-typ", type=float, required=True, help="dfrbp_1 stage's maximum rate at typ (GHz)")
    parser.add_argument("--kit-slow", type=float, required=True, help="dfrbp_1 stage's maximum rate at slow (GHz)")
    parser.add_argument("--out", default="build/design/wr_plot.png")
    args = parser.parse_args(argv)
    try:
        if not (args.kit_typ > 0 and args.kit_slow > 0):
            raise design.DesignError("the kit's rates must be positive")
        rows = design.read_csv(args.csv)
        budget = budget_ua()
        best = draw(rows, {design.TYP: args.kit_typ, design.SLOW: args.kit_slow}, budget, args.out)
    except bench.BenchError as error:
        print("wr_plot failed: %s" % error, file=sys.stderr)
        return 2
    lines = left_out(rows)
    lines.append("largest WR within %g uA at typ: %s" % (budget, "%g um (%s, %.1f uA)" % (
        best["wr_um"], best["candidate"], best["supply_ua"]) if best else "none"))
    lines.append("wrote %s" % args.out)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
