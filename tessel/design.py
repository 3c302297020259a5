"""Candidate sizings of hlo_tff, each built, extracted and judged by the benches, the levels on Q and the delay model."""
import argparse
import copy
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from tessel import bench, hlo_model, toggle
from tessel import wiring as wiring_table

ROOT = bench.ROOT
CELL = bench.HLO_CELL
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
CORNERS = (TYP, SLOW)
SIZES = ROOT / "cells" / CELL / (CELL + ".yaml")
SWEEP = "signoff/sweep.toml"
AUTORUN = bench.KIT / "libs.tech/klayout/tech/pymacros/autorun.lym"
TECH = bench.KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
NAME = re.compile(r"\w[\w.+-]*")

# the tails are as wide as the reading pair, so that no tail is taller than the row, and short,
# so that they keep their margin at the reading pair's current density
TAIL_L = 0.3
CLOCK_SHARE = 0.8
GRID_NM = 5
SNAP_STEPS = 50

# the locked rows that judge a candidate, by the figure they bound
ROWS = {"hold_count_errors": "hold_count_errors", "hold_held_diff_mv": "hold_held_diff",
        "divider_count_errors": "divider_count_errors", "supply_ua": "supply_current"}

# CSV columns: what the candidate is, then its figures
GENERATED = "# written by python3 -m tessel.design; do not edit"
KEYS = ("candidate", "corner")
GIVEN = ("wr_um", "density_ua_um", "ratio")
SIZE_COLUMNS = GIVEN + ("load_l_um", "tail_w_um")
FIGURE_COLUMNS = ("area_um2", "c_m_ff", "c_m_n_ff", "c_s_ff", "c_s_n_ff", "c_m_m_n_ff", "c_s_s_n_ff",
                  "hold_count_errors", "hold_held_diff_mv", "divider_count_errors", "levels",
                  "gain_reading", "gain_latching", "gain_output", "max_ghz", "supply_ua", "model_ghz")
TEXT_COLUMNS = ("misses", "errors")
COLUMNS = KEYS + SIZE_COLUMNS + FIGURE_COLUMNS + TEXT_COLUMNS
# a figure that was not measured at the row's corner is left empty; one whose bench gave none reads
# NONE, with the reason among the misses; one whose run crashed or could not be read reads ERROR
NONE, ERROR = "none", "error"
VERDICTS = ("pass", "fail")
FORMS = {"area_um2": "%.1f", "hold_count_errors": "%d", "hold_held_diff_mv": "%.1f", "divider_count_errors": "%d",
         "gain_reading": "%.2f", "gain_latching": "%.2f", "gain_output": "%.2f", "max_ghz": "%.4f",
         "supply_ua": "%.1f", "model_ghz": "%.3f", "c_m_ff": "%.2f", "c_m_n_ff": "%.2f", "c_s_ff": "%.2f",
         "c_s_n_ff": "%.2f", "c_m_m_n_ff": "%.2f", "c_s_s_n_ff": "%.2f"}
WIRES = (("c_m_ff", "m", None), ("c_m_n_ff", "m_n", None), ("c_s_ff", "s", None), ("c_s_n_ff", "s_n", None),
         ("c_m_m_n_ff", "m", "m_n"), ("c_s_s_n_ff", "s", "s_n"))
DRAWN = ("area_um2",) + tuple(column for column, _, _ in WIRES)
GAIN = re.compile(r"^(reading|latching|output) pair at balance: gm .*, gain (\S+)$")


class DesignError(bench.BenchError):
    pass


# candidates and their sizes

@dataclass(frozen=True)
class Candidate:
    """A sizing: reading pair width WR (um), reading current density at typ (uA per um of WR) and WL/WR."""
    name: str
    wr: float
    density: float
    ratio: float


def parse_candidate(text):
    """A candidate from NAME:WR:D:RATIO."""
    parts = text.split(":")
    if len(parts) != 4 or not NAME.fullmatch(parts[0]):
        raise DesignError("a candidate is NAME:WR:D:RATIO with a name of letters, digits and _ . + -, not %r" % text)
    try:
        wr, density, ratio = (float(part) for part in parts[1:])
    except ValueError:
        raise DesignError("unreadable number in candidate %r" % text) from None
    if not (math.isfinite(wr) and wr > 0 and math.isfinite(density) and density > 0):
        raise DesignError("candidate %s needs a positive WR and density" % parts[0])
    if not 0 < ratio <= 1:
        raise DesignError("candidate %s has WL/WR %g, outside 0 (not included) to 1" % (parts[0], ratio))
    return Candidate(parts[0], wr, density, ratio)


def typical_temperature():
    return bench.corner_of(TYP)["temp"]


def load_length(ohms, w, temp):
    """The rppd length (um) of a w um wide load of this many ohms at typ; the load is linear in its length."""
    heads = bench.load_ohms(w, 0.0, "typ", temp)
    per_um = bench.load_ohms(w, 1.0, "typ", temp) - heads
    return (ohms - heads) / per_um


def least_load_length(tech=TECH):
    """The kit's least rppd length in um, from its PCell technology file."""
    path = Path(tech)
    if not path.is_file():
        raise DesignError("%s is missing" % path)
    try:
        text = json.loads(path.read_text())["techParams"]["rppd_minL"]
    except (ValueError, KeyError, TypeError):
        raise DesignError("%s gives no techParams rppd_minL" % path) from None
    return bench.micrometres(text)


def on_grid(ratio, w):
    """Whether WL/WR times a width, as the schematic writer rounds it to 1 nm, lies on the kit's 5 nm grid."""
    return round(round(ratio * w, 3) * 1000) % GRID_NM == 0


def latching_width(ratio, target, what):
    """The width nearest target on the 0.01 um grid whose latching copy lies on the 5 nm grid.

    The kit's PCell snaps a device to 5 nm while the schematic keeps 1 nm, so an extracted
    latching device of another width would match no schematic device."""
    start = round(target, 2)
    for step in range(SNAP_STEPS):
        for w in (start - 0.01 * step, start + 0.01 * step):
            w = round(w, 2)
            if w > 0 and on_grid(ratio, w):
                return w
    raise DesignError("no %s within %d steps of %.2f um has its WL/WR = %g copy on the 5 nm grid"
                      % (what, SNAP_STEPS, start, ratio))


def candidate_sizes(candidate, base, least_length=None):
    """The sizes file of a candidate: base with its widths, load length, tails and ratio.

    The load carries the swing at the reading current d x WR at typ. The tails are WR wide and
    TAIL_L long. The clock pair moves to the nearest width whose latching copy is on the grid;
    WR itself must be."""
    temp = typical_temperature()
    current = candidate.density * candidate.wr * 1e-6
    w = float(base["load"]["w"])
    length = round(load_length(bench.CML_SWING / current, w, temp), 2)
    least = least_load_length() if least_length is None else least_length
    if length < least:
        raise DesignError("candidate %s needs a %.2f um load, shorter than the kit's least rppd length %g um"
                          % (candidate.name, length, least))
    wr = round(candidate.wr, 2)
    if not on_grid(candidate.ratio, wr):
        raise DesignError("candidate %s: WL/WR x WR = %g um is off the kit's 5 nm grid"
                          % (candidate.name, round(candidate.ratio * wr, 3)))
    sizes = copy.deepcopy(base)
    sizes["read"]["w"] = wr
    sizes["clock"]["w"] = latching_width(candidate.ratio, CLOCK_SHARE * candidate.wr, "clock pair width")
    sizes["out"]["w"] = wr
    sizes["out"]["tail_w"] = wr
    sizes["tail"]["w"] = wr
    sizes["tail"]["l"] = TAIL_L
    sizes["load"]["l"] = length
    sizes["ratio"] = candidate.ratio
    return sizes


# building a cell from a sizes file

def run(command, log):
    """A command from the project's root with its output in log; an exit code fails."""
    # The kit's PCell library writes and deletes one fixed file name in the temp folder, so
    # generators running side by side each get the run's own folder.
    temp = log.parent / "tmp"
    temp.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", TMPDIR=str(temp)))
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise DesignError("%s exited with %d, see %s" % (" ".join(command[:3]), done.returncode, log))
    return done.stdout


def build(folder, sizes):
    """Schematic, layout and extraction of hlo_tff from a sizes table, in a folder of its own."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    sizes_folder = folder / CELL
    sizes_folder.mkdir(parents=True)
    (sizes_folder / (CELL + ".yaml")).write_text(yaml.safe_dump(sizes))
    shutil.copyfile(ROOT / "cells" / CELL / (CELL + ".spice.in"), sizes_folder / (CELL + ".spice.in"))
    run([sys.executable, "-m", "tessel.schematic", str(sizes_folder), "--out", str(folder)], folder / "schematic.log")
    run(["klayout", "-b", "-rm", str(AUTORUN), "-r", str(ROOT / "cells" / CELL / (CELL + ".rb")),
         "-rd", "out=%s" % folder, "-rd", "schematic=%s" % (folder / (CELL + ".spice")),
         "-rd", "sizes=%s" % (sizes_folder / (CELL + ".yaml"))], folder / "layout.log")
    run(["signoff", "extract", "-j", "1", "-D", "folder=%s" % folder, "--out", str(folder / "signoff"),
         "--to", str(folder / "extracted"), SWEEP, CELL], folder / "extract.log")
    netlist = folder / "extracted" / (CELL + ".spice")
    if not netlist.is_file():
        raise DesignError("signoff extract wrote no %s" % netlist)
    return netlist


# what a built candidate is judged by

def spec_rows(limits=bench.CELL_LIMITS):
    """The locked [[spec]] rows by name."""
    return {row["name"]: row for row in bench.read_toml(limits).get("spec", [])}


def row_misses(figures, specs):
    """Why figures miss the locked rows that bound them."""
    misses = []
    for figure, value in figures.items():
        row = specs.get(ROWS.get(figure))
        if row is None or isinstance(value, str):
            continue
        if "max" in row and value > row["max"]:
            misses.append("%s %g over %g" % (figure, value, row["max"]))
        if "min" in row and value < row["min"]:
            misses.append("%s %g under %g" % (figure, value, row["min"]))
    return misses


@dataclass
class Outcome:
    """What one run gave: figures by column, misses of the candidate, notes, and the error that stopped it."""
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    error: str = ""


def failure(columns, error):
    """The Outcome of a run that crashed or could not be read: ERROR in each of its columns, and why."""
    return Outcome({column: ERROR for column in columns}, error="%s: %s" % (type(error).__name__, error))


def attempt(columns, work):
    """Run work, which returns an Outcome; any failure to run or to read leaves ERROR in each of its columns."""
    try:
        return work()
    except Exception as error:  # a crash of one run is a figure of the table, not of the sweep
        return failure(columns, error)


def bench_figures(text, names, prefix, specs):
    """An Outcome from a bench's printed figures, each under prefix_NAME, judged by the locked rows."""
    found = {"%s_%s" % (prefix, name): value for name, value in bench.read_values(text, names).items()}
    return Outcome(found, row_misses(found, specs))


def script(module, netlist, corner, folder, log, *more):
    """A bench module's output for one netlist and corner; its exit code must be 0."""
    return run([sys.executable, "-m", "tessel.%s" % module, "--netlist", str(netlist), "--corner", corner,
                "--folder", str(folder), *more], log)


def hold(netlist, corner, folder, specs):
    text = script("hold", netlist, corner, folder / ("hold_" + corner), folder / ("hold_%s.log" % corner))
    return bench_figures(text, ("count_errors", "held_diff_mv"), "hold", specs)


def divider(netlist, corner, folder, specs):
    text = script("divider", netlist, corner, folder / ("divider_" + corner), folder / ("divider_%s.log" % corner))
    return bench_figures(text, ("count_errors",), "divider", specs)


def read_gains(text):
    """The reading, latching and output stage gains that tessel.headroom prints; all three must be there."""
    gains = {}
    for line in text.splitlines():
        match = GAIN.match(line.strip())
        if match:
            try:
                gains["gain_" + match.group(1)] = float(match.group(2))
            except ValueError:
                raise DesignError("unreadable gain: %s" % line.strip()) from None
    missing = [role for role in ("reading", "latching", "output") if "gain_" + role not in gains]
    if missing:
        raise DesignError("the headroom run printed no %s gain" % " ".join(missing))
    return gains


def headroom(netlist, schematic, folder):
    text = script("headroom", netlist, SLOW, folder / "headroom", folder / "headroom.log", "--schematic", str(schematic))
    return Outcome(read_gains(text))


def toggle_rate(netlist, corner, folder):
    """The hlo_tff chain's maximum rate; a bound that does not hold is a miss and leaves no figure."""
    rig = toggle.setup({"hlo": netlist}, bench.corner_of(corner), folder / ("toggle_" + corner))
    search = toggle.Search(rig, toggle.HLO, "max")
    toggle.searched(search, toggle.search_max)
    if search.error:
        return Outcome({"max_ghz": NONE}, [search.error])
    return Outcome({"max_ghz": search.value})


def supply(netlist, folder, specs):
    """The first cell's supply current at 1 GHz at typ, judged by the supply row."""
    search = toggle.Search(toggle.setup({"hlo": netlist}, bench.corner_of(TYP), folder / ("toggle_" + TYP)),
                           toggle.HLO, "supply")
    toggle.searched(search, toggle.search_supply)
    found = {"supply_ua": search.value}
    return Outcome(found, row_misses(found, specs), [search.note] if search.note else [])


def model(netlist, schematic, corner, folder):
    found = hlo_model.model_corner(netlist, schematic, bench.corner_of(corner), folder / ("model_" + corner))
    return Outcome({"model_ghz": found.f_toggle / 1e9})


def read_levels(report, code):
    """Pass or fail from signoff's logic check in its report.json, with the failed items' text.

    A pass must come with the verdict PARTIAL and exit code 0, and a fail with FAIL and 1. Anything
    else, or a report without its verdict and logic check, is an error."""
    path = Path(report)
    if not path.is_file():
        raise DesignError("signoff wrote no %s" % path)
    try:
        found = json.loads(path.read_text())
        verdict, check = found["verdict"], found["checks"]["logic"]
        status, items = check["status"], check["items"]
        failed = ["%s: %s" % (item["name"], item["text"]) for item in items if item["status"] == "fail"]
    except (ValueError, KeyError, TypeError):
        raise DesignError("%s holds no verdict and logic check with its items" % path) from None
    if {"pass": ("PARTIAL", 0, False), "fail": ("FAIL", 1, True)}.get(status) != (verdict, code, bool(failed)):
        raise DesignError("signoff's logic check reads %s with %d failed items, the verdict %s and exit code %d"
                          % (status, len(failed), verdict, code))
    return Outcome({"levels": status}, failed)


def sweep_fixture(defines, config=ROOT / SWEEP):
    """The fixture lines of the sweep configuration's [[cell]] hlo_tff, with its [vars] and the defines put in."""
    found = bench.read_toml(config)
    values = dict(found.get("vars", {}), **defines)
    cells = [cell for cell in found.get("cell", []) if cell.get("name") == CELL]
    if len(cells) != 1 or not str(cells[0].get("fixture", "")).strip():
        raise DesignError("%s holds no single [[cell]] %s with a fixture" % (config, CELL))

    def value(match):
        name = match.group(1) or match.group(2)
        if name not in values:
            raise DesignError("%s: the fixture names $%s, which [vars] does not hold" % (config, name))
        return str(values[name])

    text = re.sub(r"\$\{(\w+)\}|\$(\w+)", value, cells[0]["fixture"])
    return [line for line in text.splitlines() if line.strip()]


def levels(folder, sizes, netlist):
    """signoff's logic check on the candidate's layout, with a fixture of its own load and tail.

    The fixture that signoff writes must be the one that the benches derive from the netlist."""
    defines = {"load_l": "%g" % sizes["load"]["l"], "tail_w": "%g" % sizes["tail"]["w"],
               "tail_l": "%g" % sizes["tail"]["l"]}
    if sweep_fixture(defines) != bench.hlo_fixture(netlist):
        raise DesignError("%s's fixture at load_l %s, tail_w %s and tail_l %s is not that of %s"
                          % (SWEEP, defines["load_l"], defines["tail_w"], defines["tail_l"], netlist))
    out = folder / "levels"
    command = ["signoff", "run", "-j", "1", "-D", "folder=%s" % folder]
    command += [word for name, text in defines.items() for word in ("-D", "%s=%s" % (name, text))]
    command += ["--out", str(out), "--only", "logic", SWEEP]
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "levels.log").write_text(done.stdout)
    return read_levels(out / "report.json", done.returncode)


def area(gds):
    """The block's area in um2 from the bounding box of its top cell, as signoff reports it."""
    return wiring_table.area_um2(gds)[2]


def wiring(netlist):
    """fF of the extracted capacitors on m, m_n, s and s_n, and between each and its complement."""
    caps = wiring_table.capacitors(hlo_model.read_elements(netlist, CELL))
    found = {}
    for column, node, other in WIRES:
        if other is None:
            total = sum(value for (a, _b), value in caps.items() if a == node)
        else:
            total = caps.get((node, other), 0.0)
        found[column] = total * 1e15
    return found


def drawn(folder):
    found = {"area_um2": area(Path(folder) / (CELL + ".gds"))}
    found.update(wiring(Path(folder) / "extracted" / (CELL + ".spice")))
    return Outcome(found)


# the sweep

@dataclass
class Task:
    """One run of a candidate: its corner (None for the whole cell), the columns it fills, and the work."""
    candidate: str
    corner: str
    label: str
    columns: tuple
    work: object
    outcome: Outcome = None


def tasks(candidate, folder, netlist, sizes, specs):
    """Every run that judges a built candidate, the longest first."""
    schematic = folder / (CELL + ".spice")
    found = []
    for corner in CORNERS:
        found += [Task(candidate, corner, "toggle", ("max_ghz",),
                       lambda c=corner: toggle_rate(netlist, c, folder)),
                  Task(candidate, corner, "hold", ("hold_count_errors", "hold_held_diff_mv"),
                       lambda c=corner: hold(netlist, c, folder, specs)),
                  Task(candidate, corner, "divider", ("divider_count_errors",),
                       lambda c=corner: divider(netlist, c, folder, specs)),
                  Task(candidate, corner, "model", ("model_ghz",),
                       lambda c=corner: model(netlist, schematic, c, folder))]
    found += [Task(candidate, TYP, "supply", ("supply_ua",), lambda: supply(netlist, folder, specs)),
              Task(candidate, SLOW, "headroom", ("gain_reading", "gain_latching", "gain_output"),
                   lambda: headroom(netlist, schematic, folder)),
              Task(candidate, None, "levels", ("levels",), lambda: levels(folder, sizes, netlist)),
              Task(candidate, None, "layout", DRAWN, lambda: drawn(folder))]
    return found


def rows_of(candidate, sizes, done):
    """One row per corner from a candidate's finished tasks; each row takes its corner's and the whole cell's."""
    rows = []
    for corner in CORNERS:
        row = {column: "" for column in COLUMNS}
        row.update(candidate=candidate.name, corner=corner, wr_um=candidate.wr, density_ua_um=candidate.density,
                   ratio=candidate.ratio, load_l_um=sizes["load"]["l"] if sizes else NONE,
                   tail_w_um=sizes["tail"]["w"] if sizes else NONE)
        misses, errors = [], []
        for task in done:
            if task.corner not in (None, corner):
                continue
            row.update(task.outcome.figures)
            where = task.label if task.corner is None else "%s %s" % (task.label, corner)
            misses += ["%s: %s" % (where, text) for text in task.outcome.misses + task.outcome.notes]
            if task.outcome.error:
                errors.append("%s: %s" % (where, str(task.outcome.error).replace(str(ROOT) + "/", "")))
        row["misses"] = "; ".join(misses)
        row["errors"] = "; ".join(errors)
        rows.append(row)
    return rows


def shown(column, value):
    if isinstance(value, str):
        return value
    return FORMS.get(column, "%.4g") % value


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        out.write(GENERATED + "\n")
        writer = csv.DictWriter(out, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({column: shown(column, row[column]) for column in COLUMNS})


def read_csv(path):
    """The rows of a design CSV: sizes and figures as numbers, or as '', none or error; levels pass or fail.

    WR, d and WL/WR must be numbers. A missing file or column, or a cell that is none of these, fails."""
    path = Path(path)
    if not path.is_file():
        raise DesignError("%s is missing" % path)
    with open(path, newline="") as source:
        reader = csv.DictReader(line for line in source if not line.startswith("#"))
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise DesignError("%s has no column %s" % (path, " ".join(missing)))
        rows = []
        for number, raw in enumerate(reader, 2):
            row = dict(raw)
            for column in SIZE_COLUMNS + FIGURE_COLUMNS:
                text = (raw[column] or "").strip()
                if column == "levels":
                    if text not in VERDICTS + ("", NONE, ERROR):
                        raise DesignError("%s line %d: levels reads %r" % (path, number, text))
                    continue
                if text in ("", NONE, ERROR) and column not in GIVEN:
                    row[column] = text
                    continue
                try:
                    row[column] = float(text)
                except ValueError:
                    raise DesignError("%s line %d: %s reads %r, not a number" % (path, number, column, text)) from None
                if not math.isfinite(row[column]):
                    raise DesignError("%s line %d: %s reads %r" % (path, number, column, text))
            rows.append(row)
    if not rows:
        raise DesignError("%s holds no candidate" % path)
    return rows


TABLE = (("candidate", "%-10s"), ("corner", "%-16s"), ("wr_um", "%5s"), ("density_ua_um", "%6s"), ("ratio", "%5s"),
         ("load_l_um", "%6s"), ("tail_w_um", "%6s"), ("area_um2", "%7s"), ("c_m_m_n_ff", "%6s"),
         ("c_s_s_n_ff", "%6s"), ("hold_count_errors", "%5s"), ("hold_held_diff_mv", "%6s"),
         ("divider_count_errors", "%5s"), ("levels", "%6s"), ("gain_reading", "%5s"), ("gain_latching", "%5s"),
         ("gain_output", "%5s"), ("max_ghz", "%6s"), ("supply_ua", "%6s"), ("model_ghz", "%6s"))
HEADINGS = ("name", "corner", "WR", "d", "WL/WR", "l", "tail", "um2", "Cmm_n", "Css_n", "hold", "held", "div",
            "levels", "Ar", "Al", "Ao", "GHz", "uA", "model")


def table(rows):
    """The printed table, one line per candidate and corner, then each row's misses and errors."""
    lines = [" ".join(form % heading for (_, form), heading in zip(TABLE, HEADINGS))]
    for row in rows:
        lines.append(" ".join(form % shown(column, row[column]) for column, form in TABLE))
    for row in rows:
        for column in TEXT_COLUMNS:
            if row[column]:
                lines.append("%s %s %s: %s" % (row["candidate"], row["corner"], column, row[column]))
    return lines


def figures_text(candidate, sizes, rows):
    """A candidate's figures.txt: its sizes, and each figure as 'corner.column = value'."""
    lines = ["candidate %s: WR %g um, d %g uA/um, WL/WR %g" % (candidate.name, candidate.wr, candidate.density,
                                                               candidate.ratio)]
    if sizes:
        lines.append("sizes: " + json.dumps(sizes, sort_keys=True))
    for row in rows:
        lines += ["%s.%s = %s" % (row["corner"], column, shown(column, row[column]))
                  for column in FIGURE_COLUMNS if row[column] != ""]
        lines += ["%s %s: %s" % (row["corner"], column, row[column]) for column in TEXT_COLUMNS if row[column]]
    return "\n".join(lines) + "\n"


def sweep(candidates, work, jobs):
    """Build every candidate, run its tasks side by side, and write each figures.txt and the CSV."""
    base = yaml.safe_load(SIZES.read_text())
    specs = spec_rows()
    sizes, stopped = {}, {}
    for candidate in candidates:
        try:
            sizes[candidate.name] = candidate_sizes(candidate, base)
        except DesignError as error:
            # a sizing that the kit cannot draw is a figure of the candidate
            sizes[candidate.name] = None
            stopped[candidate.name] = Task(candidate.name, None, "sizes", FIGURE_COLUMNS, None,
                                           Outcome({column: NONE for column in FIGURE_COLUMNS}, [str(error)]))

    def built(candidate):
        try:
            return build(work / candidate.name, sizes[candidate.name]), None
        except Exception as error:  # one candidate's failed build is its rows' error
            return None, failure(FIGURE_COLUMNS, error)

    def finish(task):
        task.outcome = attempt(task.columns, task.work)
        return task

    ready = [candidate for candidate in candidates if sizes[candidate.name]]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        waiting = []
        for candidate, (netlist, outcome) in zip(ready, pool.map(built, ready)):
            if outcome:
                stopped[candidate.name] = Task(candidate.name, None, "build", FIGURE_COLUMNS, None, outcome)
            else:
                waiting += tasks(candidate.name, work / candidate.name, netlist, sizes[candidate.name], specs)
        done = list(pool.map(finish, waiting))

    rows = []
    for candidate in candidates:
        mine = [stopped[candidate.name]] if candidate.name in stopped else [
            task for task in done if task.candidate == candidate.name]
        found = rows_of(candidate, sizes[candidate.name], mine)
        rows += found
        folder = work / candidate.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "figures.txt").write_text(figures_text(candidate, sizes[candidate.name], found))
    write_csv(rows, work / "design.csv")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.design", description=__doc__)
    parser.add_argument("--candidate", action="append", required=True, metavar="NAME:WR:D:RATIO",
                        help="WR in um, D the reading current density at typ in uA per um of WR (repeatable)")
    parser.add_argument("--jobs", type=int, default=max((os.cpu_count() or 2) - 1, 1))
    parser.add_argument("--work", default="build/design")
    args = parser.parse_args(argv)
    try:
        candidates = [parse_candidate(text) for text in args.candidate]
        names = [candidate.name for candidate in candidates]
        if len(set(names)) != len(names):
            raise DesignError("two candidates share a name")
        if args.jobs < 1:
            raise DesignError("--jobs must be at least 1")
        rows = sweep(candidates, (ROOT / args.work).resolve(), args.jobs)
    except bench.BenchError as error:
        print("design failed: %s" % error, file=sys.stderr)
        return 2
    print("\n".join(table(rows)))
    return 1 if any(row["errors"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
