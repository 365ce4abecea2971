"""The tuning loop: each logic cell redrawn at the points of its grid, signed off, extracted and ranked on
its FO4 bench.

    python3 -m bowl.tune --out doc/tune.csv [--workers N] cells/NAME.py ...
    python3 -m bowl.tune --beside REVISION --out doc/tune_beside.csv [--workers N] cells/NAME.py ...
"""

import argparse
import datetime
import itertools
import math
import multiprocessing
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import describe, figures, spice, template, variant

WORK = Path("build/tune")
LIMITS = Path("signoff/bowl.limits.toml")
CORNERS = ("tt", "ss")
LEAKAGE_CORNER = "tt"
MOST = 60

# A candidate is tried at every width up to six sites past its description's, where the study stops after four
# widths fail to route: a wider branch of the AND fails to route at 12 to 15 sites and routes at 16.
ROUTED = variant.WIDEST + 1

# candidates whose greatest spread over mean lies within this share of the best in their tier are tied
TIE = 0.02

# the cell that loads every FO4 bench, and so is tuned first as its own load
LOAD = figures.LOAD
LOAD_NETLIST = figures.EXTRACTED / f"{LOAD}.spice"

STAGES = ("draw", "signoff", "extract", "simulate")
STATUSES = ("ok", "size", "no order", "no route", "drc", "lvs", "error")
COLUMNS = ["cell", "candidate", "variant", "sizes", "load", "stage", "status", "sites", "area_um2"]
for _corner in CORNERS:
    COLUMNS += [f"{_corner}_{name}" for name in ("fastest_ps", "fastest_edge", "slowest_ps", "slowest_edge", "spread_ps",
                                                 "mean_ps", "spread_over_mean")]
COLUMNS += ["leakage_pw", "misses", "rank", "message"]
MEASURED = ["area_um2", "leakage_pw"] + [f"{corner}_{name}" for corner in CORNERS
                                         for name in ("fastest_ps", "slowest_ps", "spread_ps", "mean_ps",
                                                      "spread_over_mean")]

# the written figures are rounded, ps to 0.1 and the ratio to 1e-4, so a ratio is checked against its delays
# to within the rounding of both
RATIO_ROUNDING = 2e-3


class TuneError(RuntimeError):
    pass


# the grid
@dataclass(frozen=True)
class Candidate:
    cell: str
    index: int
    sizes: tuple          # (size, value) pairs in the grid's order

    @property
    def name(self):
        return f"{self.cell}_t{self.index}" if self.index else f"{self.cell}_first"

    def text(self):
        return sizes_text(dict(self.sizes))


def sizes_text(sizes):
    return " ".join(f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}" for key, value in sizes.items())


def candidates(cell):
    """The grid's points in order, the last size fastest, up to the cell's stated count."""
    if not cell.grid:
        raise TuneError(f"{cell.name}: its description gives no GRID")
    if cell.candidates > MOST:
        raise TuneError(f"{cell.name}: CANDIDATES is {cell.candidates}, past the loop's {MOST}")
    keys = list(cell.grid)
    points = list(itertools.product(*(cell.grid[key] for key in keys)))
    if cell.candidates > len(points):
        raise TuneError(f"{cell.name}: CANDIDATES is {cell.candidates}, but the grid holds {len(points)} points")
    return [Candidate(cell.name, index, tuple(zip(keys, values)))
            for index, values in enumerate(points[:cell.candidates], 1)]


# bounds
@dataclass(frozen=True)
class Bounds:
    leakage_pw: float
    area_um2: float


def bounds(cell, limits=LIMITS):
    """The specification's leakage row for the cell's bench and the area goal for the cell."""
    limits = Path(limits)
    if not limits.is_file():
        raise TuneError(f"no limits file at {limits}")
    try:
        table = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise TuneError(f"{limits} can't be read ({problem})") from None
    leakage = [row.get("max") for row in table.get("spec", []) if row.get("figure") == f"{cell.bench}.sleep_leakage_pw"]
    area = [row.get("max") for row in table.get("goal", []) if row.get("figure") == f"{cell.name}.area_um2"]
    for what, found in (("leakage row", leakage), ("area goal", area)):
        if len(found) != 1 or not isinstance(found[0], (int, float)):
            raise TuneError(f"{cell.name}: {limits} holds {len(found)} {what}s with a max, not one")
    return Bounds(float(leakage[0]), float(area[0]))


# the ranking
@dataclass
class Ranked:
    row: dict
    misses: tuple
    worst: float
    tied: bool = False


def worst_spread(row):
    """The greatest spread over mean across the corners."""
    return max(row[f"{corner}_spread_over_mean"] for corner in CORNERS)


def missed(row, limits):
    found = []
    if row["leakage_pw"] > limits.leakage_pw:
        found.append("leakage")
    if row["area_um2"] > limits.area_um2:
        found.append("area")
    return tuple(found)


def rank(rows, limits):
    """The measured candidates of one cell, best first. The key: the count of bounds missed, whether the
    leakage row is missed, the greatest spread over mean across the corners with every candidate within TIE
    of the best in its tier tied, then the lower leakage, the smaller area and grid order."""
    measured = [row for row in rows if row["status"] == "ok"]
    if not measured:
        raise TuneError("no candidate was measured, so none can be ranked")
    cells = {row["cell"] for row in rows}
    if len(cells) != 1:
        raise TuneError(f"the rows are of {len(cells)} cells ({', '.join(sorted(cells))}), not one")
    ranked = [Ranked(row, missed(row, limits), worst_spread(row)) for row in measured]
    tiers = {}
    for entry in ranked:
        tiers.setdefault((len(entry.misses), "leakage" in entry.misses), []).append(entry)
    for members in tiers.values():
        best = min(entry.worst for entry in members)
        for entry in members:
            entry.tied = entry.worst <= best * (1 + TIE) + 1e-12

    def key(entry):
        row = entry.row
        spread = 0.0 if entry.tied else entry.worst
        return (len(entry.misses), "leakage" in entry.misses, not entry.tied, spread, row["leakage_pw"],
                row["area_um2"], row["candidate"])
    return sorted(ranked, key=key)


def chosen(rows, limits):
    return rank(rows, limits)[0]


# one candidate
@dataclass
class Outcome:
    candidate: Candidate
    load: str
    stage: str = "draw"
    status: str = "ok"
    message: str = ""
    sites: int = 0
    area: float = 0.0
    corners: dict = field(default_factory=dict)      # corner: {fastest, slowest, mean}
    leakage: float = math.nan


def named(path, candidate, sites):
    """The candidate as a cell. Its order is always searched, as in the runs of doc/tune.csv, even where the
    description now gives the order that the search chose for the committed sizes."""
    cell = describe.load(path, dict(candidate.sizes) or None)
    cell.name = candidate.name
    cell.sites = sites
    cell.rows, cell.pitch = {}, {}
    return cell


def figures_at(edges):
    if not edges:
        raise spice.MeasureError("the bench measured no edge")
    fastest = min(edges, key=lambda edge: edge.delay)
    slowest = max(edges, key=lambda edge: edge.delay)
    mean = sum(edge.delay for edge in edges) / len(edges)
    return {"fastest": fastest, "slowest": slowest, "mean": mean}


def run_candidate(job):
    """One candidate drawn, signed off for drc and lvs, extracted and simulated; a miss is recorded, not raised.
    `load` is the netlist of the FO4 load, or None for a candidate loaded by copies of itself."""
    path, candidate, first, slew, load = job
    folder = WORK / candidate.name
    outcome = Outcome(candidate, load="")
    try:
        cell, outcome.sites, outcome.message = variant.draw(lambda sites: named(path, candidate, sites), first, folder,
                                                            ROUTED)
        outcome.area = outcome.sites * template.SITE * template.HEIGHT / 1e6
        outcome.stage = "signoff"
        variant.check(candidate.name, folder)
        outcome.stage = "extract"
        netlist = variant.extract(candidate.name, folder)
        outcome.stage = "simulate"
        load_netlist, load_name = (netlist, candidate.name) if load is None else (Path(load), LOAD)
        outcome.load = load_netlist.as_posix()
        bench = figures.Bench(cell, netlist, load_netlist, figures.data_pins(cell), outcome.area, load_name=load_name)
        for corner in CORNERS:
            leaks = corner == LEAKAGE_CORNER
            result = figures.run_bench((bench, slew, folder / corner, spice.CORNERS[corner], leaks))
            outcome.corners[corner] = figures_at(result.edges)
            if leaks:
                outcome.leakage = sum(result.leakage) / len(result.leakage)
    except describe.CellError as problem:
        outcome.status, outcome.message = "size", " ".join(str(problem).split())
    except variant.Miss as miss:
        outcome.status, outcome.message = miss.status, str(miss)
    except (spice.SpiceError, spice.MeasureError, variant.VariantError, figures.FiguresError) as problem:
        outcome.status, outcome.message = "error", " ".join(str(problem).split())
    return outcome


def spread_text(fastest_ps, slowest_ps):
    """The FO4 spread as the table gives it: the written slowest delay less the written fastest."""
    return f"{float(slowest_ps) - float(fastest_ps):.1f}"


def row(outcome):
    candidate = outcome.candidate
    found = {"cell": candidate.cell, "candidate": str(candidate.index), "variant": candidate.name,
             "sizes": candidate.text(), "load": outcome.load, "stage": outcome.stage, "status": outcome.status,
             "message": outcome.message}
    # a candidate that fails keeps whatever it measured before it failed, and is never ranked
    if outcome.sites:
        found |= {"sites": str(outcome.sites), "area_um2": f"{outcome.area:.4f}"}
    if math.isfinite(outcome.leakage):
        found["leakage_pw"] = f"{outcome.leakage * 1e12:.3f}"
    for corner, measured in outcome.corners.items():
        fastest, slowest, mean = measured["fastest"], measured["slowest"], measured["mean"]
        fastest_ps, slowest_ps = f"{fastest.delay * 1e12:.1f}", f"{slowest.delay * 1e12:.1f}"
        found |= {f"{corner}_fastest_ps": fastest_ps, f"{corner}_fastest_edge": figures.edge_text(fastest),
                  f"{corner}_slowest_ps": slowest_ps, f"{corner}_slowest_edge": figures.edge_text(slowest),
                  f"{corner}_spread_ps": spread_text(fastest_ps, slowest_ps),
                  f"{corner}_mean_ps": f"{mean * 1e12:.1f}",
                  f"{corner}_spread_over_mean": f"{(slowest.delay - fastest.delay) / mean:.4f}"}
    return {column: found.get(column, "") for column in COLUMNS}


def ranked_rows(rows, limits):
    """The rows with their bounds missed and rank filled in from the rows as written."""
    table = read_rows([dict(row) for row in rows], "the new rows")
    order = rank(table, limits)
    places = {entry.row["candidate"]: (number, entry.misses) for number, entry in enumerate(order, 1)}
    for text_row, typed in zip(rows, table):
        if typed["candidate"] in places:
            number, misses = places[typed["candidate"]]
            text_row["rank"] = str(number)
            text_row["misses"] = " ".join(misses) or "none"
    return rows, order[0]


# the table
def number(path, line, column, text):
    try:
        value = float(text)
    except ValueError:
        raise TuneError(f"{path}: line {line}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TuneError(f"{path}: line {line}: {column} is {text}")
    return value


def whole(path, line, column, text):
    if not re.fullmatch("[0-9]+", text) or int(text) < 1:
        raise TuneError(f"{path}: line {line}: {column} '{text}' is not a positive whole number")
    return int(text)


def read_rows(rows, path, first=2):
    """Typed copies of text rows, each checked for its stage, status, numbers and counts."""
    table = []
    for line, text in enumerate(rows, first):
        if None in text or any(value is None for value in text.values()):
            raise TuneError(f"{path}: line {line} does not have {len(COLUMNS)} fields")
        row = dict(text)
        if row["stage"] not in STAGES:
            raise TuneError(f"{path}: line {line}: stage '{row['stage']}' is none of {', '.join(STAGES)}")
        if row["status"] not in STATUSES:
            raise TuneError(f"{path}: line {line}: status '{row['status']}' is none of {', '.join(STATUSES)}")
        row["candidate"] = whole(path, line, "candidate", row["candidate"])
        if row["status"] != "ok":
            if not row["message"]:
                raise TuneError(f"{path}: line {line} is a miss ({row['status']}) with no message")
            if row["rank"] or row["misses"]:
                raise TuneError(f"{path}: line {line} is a miss ({row['status']}) with a rank")
            for column in MEASURED:
                if row[column]:
                    row[column] = number(path, line, column, row[column])
            if row["sites"]:
                row["sites"] = whole(path, line, "sites", row["sites"])
            table.append(row)
            continue
        if row["stage"] != "simulate":
            raise TuneError(f"{path}: line {line} is measured but stopped at stage {row['stage']}")
        for column in MEASURED:
            row[column] = number(path, line, column, row[column])
        row["sites"] = whole(path, line, "sites", row["sites"])
        if row["rank"]:
            row["rank"] = whole(path, line, "rank", row["rank"])
        for corner in CORNERS:
            fastest, slowest, mean = (row[f"{corner}_{name}"] for name in ("fastest_ps", "slowest_ps", "mean_ps"))
            if not 0 < fastest <= mean <= slowest:
                raise TuneError(f"{path}: line {line}: at {corner} the delays are not fastest <= mean <= slowest "
                                f"({fastest:g}, {mean:g}, {slowest:g} ps)")
            if abs(row[f"{corner}_spread_ps"] - (slowest - fastest)) > 0.05 + 1e-9:
                raise TuneError(f"{path}: line {line}: {corner}_spread_ps {row[f'{corner}_spread_ps']:g} is not "
                                f"slowest_ps less fastest_ps ({slowest - fastest:.1f})")
            ratio = (slowest - fastest) / mean
            if abs(ratio - row[f"{corner}_spread_over_mean"]) > RATIO_ROUNDING:
                raise TuneError(f"{path}: line {line}: {corner}_spread_over_mean {row[f'{corner}_spread_over_mean']:g} "
                                f"is not (slowest - fastest) / mean = {ratio:.4f}")
        table.append(row)
    return table


RUN = re.compile(r"# run of (\S+): (.*)$")


def read_texts(path):
    """doc/tune.csv's rows as texts, once each is checked, its typed rows and each cell's run line."""
    texts, comments = figures.read_csv(path, COLUMNS, "tuning table", "tune", TuneError)
    runs = {match[1]: match[2] for match in (RUN.match(line) for line in comments) if match}
    rows = read_rows(texts, path)
    if not rows:
        raise TuneError(f"{path} holds no candidate")
    return texts, rows, runs


def read(path):
    """doc/tune.csv's rows, typed and checked, and each cell's run line."""
    _, rows, runs = read_texts(path)
    return rows, runs


def write(path, cells):
    """The table with the rows of `cells` ({cell: (run line, text rows)}) replacing any that it held."""
    path = Path(path)
    kept, runs = ([], {})
    if path.is_file():
        texts, _, runs = read_texts(path)
        kept = [row for row in texts if row["cell"] not in cells]
    for cell, (run, _) in cells.items():
        runs[cell] = run
    rows = kept + [row for _, new in cells.values() for row in new]
    order = list(dict.fromkeys(row["cell"] for row in rows))
    header = ["# generated by bowl.tune; each cell's candidates come from the run named on its line, which writes "
              "them anew",
              f"# every candidate is its cell redrawn at the sizes given, signed off for drc and lvs and extracted by "
              f"signoff, on the FO4 bench of doc/cells.csv at tt ({spice.CORNERS['tt'].vdd:.2f} V, "
              f"{spice.CORNERS['tt'].temp} C) and ss ({spice.CORNERS['ss'].vdd:.2f} V, {spice.CORNERS['ss'].temp} C); "
              f"load: the netlist whose {LOAD} is the FO4 load; leakage_pw at {LEAKAGE_CORNER}",
              "# spread_ps: slowest_ps less fastest_ps; mean_ps: the mean delay over every edge; spread_over_mean: "
              "slowest less fastest over that mean, from the delays before rounding; area_um2: sites times the site",
              f"# misses: the bounds that a candidate misses (the leakage row, the area goal); rank: the loop's order, "
              f"1 chosen, candidates within {TIE * 100:g} % of the best greatest spread over mean in their tier tied"]
    header += [f"# run of {cell}: {runs[cell]}" for cell in order if cell in runs]
    return figures.write_csv(path, header, COLUMNS, rows)


# the run
def differs(description, row):
    """The sizes in which a cell's description differs from a row of the table."""
    sizes = dict(pair.split("=", 1) for pair in row["sizes"].split())
    return [key for key, value in sizes.items() if str(description.sizes.get(key)) != value
            and not (isinstance(description.sizes.get(key), float) and float(value) == description.sizes[key])]


def load_for(cell, table_path):
    """The FO4 load: None, for the load cell itself, or the library's extracted load, whose sizes must be the
    ones that the table chose for it."""
    if cell.name == LOAD:
        return None
    rows, _ = read(table_path) if Path(table_path).is_file() else ([], {})
    loads = [row for row in rows if row["cell"] == LOAD]
    if not loads:
        raise TuneError(f"{cell.name} is tuned against the tuned {LOAD}, and {table_path} holds none of its rows; "
                        f"tune {LOAD} first")
    description = describe.load(Path(cell.source).parent / f"{LOAD}.py")
    best = chosen(loads, bounds(description)).row
    differing = differs(description, best)
    if differing:
        raise TuneError(f"{LOAD}'s description differs from its chosen {best['variant']} in {', '.join(differing)}; "
                        "write those SIZES into it and run make views first")
    if not LOAD_NETLIST.is_file():
        raise TuneError(f"no extracted {LOAD} at {LOAD_NETLIST}; `make tune` extracts it")
    return LOAD_NETLIST


def tune(path, table_path, requested=None):
    cell = describe.load(path)
    grid = candidates(cell)
    limits = bounds(cell)
    load = load_for(cell, table_path)
    slew = figures.input_slew(cell.kits)
    jobs = [(path, candidate, cell.sites, slew, load) for candidate in grid]
    with multiprocessing.Pool(figures.workers(len(jobs), requested)) as pool:
        outcomes = pool.map(run_candidate, jobs, chunksize=1)
    rows = [row(outcome) for outcome in outcomes]
    if not any(outcome.status == "ok" for outcome in outcomes):
        return cell, rows, None, limits, outcomes
    rows, best = ranked_rows(rows, limits)
    return cell, rows, best, limits, outcomes


def report(cell, best, limits):
    row = best.row
    misses = {"leakage": f"the leakage row ({row['leakage_pw']:g} pW against {limits.leakage_pw:g})",
              "area": f"the area goal ({row['area_um2']:g} um2 against {limits.area_um2:g})"}
    figures_text = ", ".join(f"{row[f'{corner}_spread_over_mean']:.4f} at {corner}" for corner in CORNERS)
    return (f"{cell.name}: chosen {row['variant']} ({row['sizes']}), {row['sites']} sites; spread over mean "
            f"{figures_text}; leakage {row['leakage_pw']:g} pW; misses "
            f"{' and '.join(misses[name] for name in best.misses) or 'no bound'}")


# the chosen cells beside their first sizes and the kit's cells
BESIDE_COLUMNS = ["tuned", "cell", "what", "netlist", "corner", "fastest_ps", "slowest_ps", "spread_ps", "mean_ps",
                  "spread_over_mean",
                  "leakage_pw", "area_um2", "message"]


def first_description(path, revision):
    """The cell's description as it stood at `revision`, in build/tune/first."""
    done = subprocess.run(["git", "show", f"{revision}:{Path(path).as_posix()}"], capture_output=True, text=True)
    if done.returncode:
        raise TuneError(f"git can't show {path} at {revision}: {done.stderr.strip()}")
    copy = WORK / "first" / Path(path).name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(done.stdout)
    return copy


def bench_rows(bench, slew, folder, tuned, what):
    found = []
    for corner in CORNERS:
        leaks = corner == LEAKAGE_CORNER
        result = figures.run_bench((bench, slew, folder / corner, spice.CORNERS[corner], leaks))
        measured = figures_at(result.edges)
        fastest, slowest, mean = measured["fastest"].delay, measured["slowest"].delay, measured["mean"]
        fastest_ps, slowest_ps = f"{fastest * 1e12:.1f}", f"{slowest * 1e12:.1f}"
        found.append({"tuned": tuned, "cell": bench.cell.name, "what": what, "netlist": Path(bench.netlist).as_posix(),
                      "corner": corner, "fastest_ps": fastest_ps, "slowest_ps": slowest_ps,
                      "spread_ps": spread_text(fastest_ps, slowest_ps),
                      "mean_ps": f"{mean * 1e12:.1f}", "spread_over_mean": f"{(slowest - fastest) / mean:.4f}",
                      "leakage_pw": f"{sum(result.leakage) / len(result.leakage) * 1e12:.3f}" if leaks else "",
                      "area_um2": f"{bench.area:.4f}", "message": ""})
    return found


def beside_job(job):
    kind, *rest = job
    if kind == "first":
        path, cell_name, sites, slew, load = rest
        candidate = Candidate(cell_name, 0, ())
        outcome = run_candidate((path, candidate, sites, slew, load))
        if outcome.status != "ok":
            raise TuneError(f"{candidate.name}: {outcome.stage}: {outcome.status}: {outcome.message}")
        return [row(outcome) | {"sizes": sizes_text(describe.load(path).sizes)}]
    bench, slew, folder, tuned, what = rest
    return bench_rows(bench, slew, Path(folder), tuned, what)


def beside(paths, revision, requested=None):
    """Each cell's first sizes (its description at `revision`) and the library's cell and its kit cells, all
    on the loop's FO4 bench with the library's load."""
    cells = [describe.load(path) for path in paths]
    kits = [name for cell in cells for name in cell.kits]
    netlists = figures.extracted(list(dict.fromkeys([LOAD] + [cell.name for cell in cells] + kits)))
    slew = figures.input_slew(kits)
    jobs = []
    for path, cell in zip(paths, cells):
        load = None if cell.name == LOAD else LOAD_NETLIST
        old = first_description(path, revision)
        jobs.append(("first", old, cell.name, describe.load(old).sites, slew, load))
        library = figures.Bench(cell, netlists[cell.name], netlists[LOAD], figures.data_pins(cell),
                                figures.lef_area(figures.LEF / f"{cell.name}.lef"))
        jobs.append(("bench", library, slew, WORK / "beside" / cell.name, cell.name, "chosen"))
        for name in cell.kits:
            kit, area = figures.kit_cell(name)
            pins = figures.netlist_data_pins(netlists[name], name, kit.inputs)
            bench = figures.Bench(kit, netlists[name], netlists[LOAD], pins, area)
            jobs.append(("bench", bench, slew, WORK / "beside" / name, cell.name, "kit"))
    with multiprocessing.Pool(figures.workers(len(jobs), requested)) as pool:
        results = pool.map(beside_job, jobs, chunksize=1)
    found = []
    for job, result in zip(jobs, results):
        if job[0] == "bench":
            found += result
            continue
        first = result[0]
        for corner in CORNERS:
            found.append({"tuned": first["cell"], "cell": first["variant"], "what": f"first sizes at {revision}",
                          "netlist": f"build/tune/{first['variant']}/extracted/{first['variant']}.spice", "corner": corner,
                          **{name: first[f"{corner}_{name}"] for name in ("fastest_ps", "slowest_ps", "spread_ps",
                                                                           "mean_ps", "spread_over_mean")},
                          "leakage_pw": first["leakage_pw"] if corner == LEAKAGE_CORNER else "",
                          "area_um2": first["area_um2"], "message": first["sizes"]})
    return found


def write_beside(path, command, rows, made=None, revision=None):
    made = made or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    revision = revision or figures.commit(path)
    header = [f"# generated by bowl.tune: `{command}`, {made}, commit {revision}",
              f"# each tuned cell (chosen: the library's cell as drawn and extracted), its first sizes redrawn from its "
              f"description at the named commit, and the kit's cells of the same function, on the loop's FO4 "
              f"bench with the library's {LOAD} as the load; leakage_pw at {LEAKAGE_CORNER}; mean_ps over every edge"]
    return figures.write_csv(path, header, BESIDE_COLUMNS, rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m bowl.tune")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--beside", metavar="REVISION", help="set the library's cells beside their sizes at REVISION "
                        "and the kit's cells, rather than tune")
    options = parser.parse_args(argv)
    command = "python3 -m bowl.tune " + shlex.join(argv)
    revision = figures.commit(options.out)
    if options.beside:
        rows = beside(options.cells, options.beside, options.workers)
        print(f"wrote {write_beside(options.out, command, rows, revision=revision)}")
        return 0
    for path in options.cells:
        made = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        cell, rows, best, limits, outcomes = tune(path, options.out, options.workers)
        run = f"`{command}`, {made}, commit {revision}"
        print(f"wrote {write(options.out, {cell.name: (run, rows)})}")
        for outcome in outcomes:
            if outcome.status != "ok":
                print(f"miss: {outcome.candidate.name}: {outcome.stage}: {outcome.status}: {outcome.message}")
        if best is None:
            # the misses are written for the record, but the later cells can't be tuned against nothing
            print(f"failed: no candidate of {cell.name} was measured, so none can be chosen", file=sys.stderr)
            return 1
        print(report(cell, best, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
