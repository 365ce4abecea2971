"""The tuning loop's choice proven by re-simulation. Each tuned cell's chosen point, its grid neighbours (one
step in one size, both ways where the grid has them) and the candidates that the ranking tied with it are
redrawn, extracted by signoff and run at tt and ss on the cell's plain FO4 deck in benches/, which shares no
code with the loop. Their figures are set against doc/tune.csv, and the chosen point against the others by the
ranking's own rule.

    python3 -m bowl.proof [--table doc/tune.csv] [--workers N] cells/NAME.py ...
"""

import argparse
import math
import multiprocessing
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, describe, figures, spice, template, tune, variant

WORK = Path("build/check_tune")
TABLE = Path("doc/tune.csv")
BENCHES = Path("benches")

# a deck's figure agrees with the table's within this share, or, for delays, within PS picoseconds
SHARE = 0.02
PS = 2.0
# a re-simulated candidate that ranks ahead of the chosen point fails the proof only by more than this share
AHEAD = 0.02

# a point that fails at these stages could not be built; the loop records such misses and goes on
UNBUILT = ("draw", "signoff")
# the figures that a deck prints, each once
PRINTED = ("sleep_leakage_pw", "fastest_ps", "slowest_ps", "mean_ps", "spread_over_mean")
EDGE = re.compile(r"^edge (.+): (\S+) ps$")
# echo prints an edge's delay to six digits, and print the figures to eleven
EDGE_ROUNDING = 5e-3


class ProofError(RuntimeError):
    pass


# the points
@dataclass(frozen=True)
class Point:
    candidate: tune.Candidate
    role: str             # chosen, tied, or the size and value in which a neighbour differs


def grid_points(cell):
    return {candidate.sizes: candidate for candidate in tune.candidates(cell)}


def along(cell, points, chosen, key, distance):
    """The grid's candidate `distance` steps from the chosen one in the size `key`, or None past the grid's end
    or its count."""
    values = cell.grid[key]
    sizes = dict(chosen.sizes)
    index = values.index(sizes[key]) + distance
    if not 0 <= index < len(values):
        return None
    sizes[key] = values[index]
    return points.get(tuple(sizes.items()))


def value_text(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


# the figures of a deck's run
@dataclass
class Deck:
    edges: dict                 # edge text: delay in ps
    fastest_ps: float
    slowest_ps: float
    mean_ps: float
    spread_over_mean: float
    leakage_pw: float

    def fastest(self):
        return min(self.edges, key=self.edges.get)

    def slowest(self):
        return max(self.edges, key=self.edges.get)


def read_deck(log, source):
    """The figures that a FO4 deck prints: each of PRINTED once as a number, and one line for each edge.
    A missing figure, a garbled line or figures that don't follow from the edges fail."""
    found = {}
    for name in PRINTED:
        values = re.findall(rf"^{name}\s*=\s*(.*)$", log, re.M)
        if len(values) != 1:
            raise ProofError(f"{source}: the deck printed {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0].strip())
        except ValueError:
            raise ProofError(f"{source}: {name} = {values[0].strip()} is not a number") from None
        if not math.isfinite(found[name]):
            raise ProofError(f"{source}: {name} is {values[0].strip()}")
    edges = {}
    for line in log.splitlines():
        if not line.startswith("edge"):
            continue
        match = EDGE.match(line.strip())
        if not match:
            raise ProofError(f"{source}: the line '{line.strip()}' is not an edge and its delay in ps")
        try:
            delay = float(match[2])
        except ValueError:
            raise ProofError(f"{source}: the delay of {match[1]} is {match[2]}, not a number") from None
        if not math.isfinite(delay) or delay <= 0:
            raise ProofError(f"{source}: the delay of {match[1]} is {match[2]} ps")
        if match[1] in edges:
            raise ProofError(f"{source}: the deck printed {match[1]} twice")
        edges[match[1]] = delay
    if not edges:
        raise ProofError(f"{source}: the deck printed no edge")
    deck = Deck(edges, found["fastest_ps"], found["slowest_ps"], found["mean_ps"], found["spread_over_mean"],
                found["sleep_leakage_pw"])
    mean = sum(edges.values()) / len(edges)
    for name, own, from_edges in (("fastest_ps", deck.fastest_ps, min(edges.values())),
                                  ("slowest_ps", deck.slowest_ps, max(edges.values())), ("mean_ps", deck.mean_ps, mean)):
        if abs(own - from_edges) > EDGE_ROUNDING:
            raise ProofError(f"{source}: {name} is {own:g}, but its {len(edges)} edges give {from_edges:g}")
    ratio = (deck.slowest_ps - deck.fastest_ps) / deck.mean_ps
    if abs(ratio - deck.spread_over_mean) > 1e-6:
        raise ProofError(f"{source}: spread_over_mean is {deck.spread_over_mean:g}, not (slowest_ps - fastest_ps) / "
                         f"mean_ps = {ratio:g}")
    return deck


# running a deck
def deck_text(deck, cell, candidate, netlist, load, corner, library_ports):
    """The plain deck with the models of the corner, its supply, the candidate's netlist under the library
    cell's name (a subcircuit that holds the candidate alone, where the names differ), and the load's netlist
    where the candidate is not its own load. The deck's title line gives way to one that names the candidate
    and the corner."""
    lines = Path(deck).read_text().splitlines()
    own = characterise.subckt_ports(netlist, candidate)
    if sorted(own) != sorted(library_ports):
        raise ProofError(f"{candidate}'s ports ({' '.join(own)}) are not {cell}'s ({' '.join(library_ports)})")
    header = [f"* {lines[0].lstrip('* ')}: {candidate} at {corner.name}", spice.models(corner).rstrip(),
              f".param vdd={corner.vdd}", f".include {Path(netlist).resolve()}"]
    if load is not None:
        header.append(f".include {Path(load).resolve()}")
    if candidate != cell:
        header += [f".subckt {cell} {' '.join(library_ports)}", f"xcandidate {' '.join(own)} {candidate}",
                   f".ends {cell}"]
    return "\n".join(header + lines[1:]) + "\n"


def run_deck(deck, cell, candidate, netlist, load, corner, library_ports, folder):
    text = deck_text(deck, cell, candidate, netlist, load, corner, library_ports)
    log = spice.run(text, folder, Path(deck).stem)
    return read_deck(log, f"{folder}/{Path(deck).stem}.log")


# one point: drawn, extracted and simulated; a miss is recorded in the row, not raised
def first_width(row, sites):
    """Where to begin drawing a point. A point that the loop drew begins at the width that it took: the loop's
    refusals of the narrower widths cost most of its time, and the width drawn is still checked. A point that
    it couldn't draw begins where the loop did, at the first width that its message names, or the
    description's width where it names none."""
    if row["status"] == "ok":
        return row["sites"]
    match = re.match(r"(\d+) (?:to \d+ )?sites: ", row.get("message") or "")
    return int(match[1]) if match else sites


def simulate(job):
    """A tune-table row of the point's deck figures; `start` is the width to draw at first, `check` whether
    drc and lvs are run (where the table's row stopped there)."""
    path, candidate, start, check, load, library_ports = job
    cell = describe.load(path)
    folder = WORK / candidate.name
    found = {"cell": candidate.cell, "candidate": str(candidate.index), "variant": candidate.name,
             "sizes": candidate.text(), "load": "", "stage": "draw", "status": "ok", "message": ""}
    try:
        _, sites, found["message"] = variant.draw(lambda width: tune.named(path, candidate, width), start, folder,
                                                  tune.ROUTED)
        found |= {"sites": str(sites), "area_um2": f"{sites * template.SITE * template.HEIGHT / 1e6:.4f}"}
        found["stage"] = "signoff"
        if check:
            variant.check(candidate.name, folder)
        else:
            variant.config(candidate.name, folder)
        found["stage"] = "extract"
        netlist = variant.extract(candidate.name, folder)
        found["stage"] = "simulate"
        found["load"] = Path(load or netlist).as_posix()
        deck = BENCHES / f"{cell.bench}.sp"
        for name in tune.CORNERS:
            corner = spice.CORNERS[name]
            figures_of = run_deck(deck, cell.name, candidate.name, netlist, load, corner, library_ports, folder / name)
            found |= {f"{name}_fastest_ps": f"{figures_of.fastest_ps:.1f}", f"{name}_fastest_edge": figures_of.fastest(),
                      f"{name}_slowest_ps": f"{figures_of.slowest_ps:.1f}", f"{name}_slowest_edge": figures_of.slowest(),
                      f"{name}_spread_ps": tune.spread_text(f"{figures_of.fastest_ps:.1f}", f"{figures_of.slowest_ps:.1f}"),
                      f"{name}_mean_ps": f"{figures_of.mean_ps:.1f}",
                      f"{name}_spread_over_mean": f"{figures_of.spread_over_mean:.4f}"}
            if name == tune.LEAKAGE_CORNER:
                found["leakage_pw"] = f"{figures_of.leakage_pw:.3f}"
    except describe.CellError as problem:
        found["status"], found["message"] = "size", " ".join(str(problem).split())
    except variant.Miss as miss:
        found["status"], found["message"] = miss.status, str(miss)
    except (spice.SpiceError, variant.VariantError, ProofError) as problem:
        found["status"], found["message"] = "error", " ".join(str(problem).split())
    return {column: found.get(column, "") for column in tune.COLUMNS}


# the judgement, a pure function of the loop's table and the decks' rows
@dataclass
class Finding:
    variant: str
    role: str
    verdict: str          # agrees, listed or fails
    text: str


@dataclass
class Judgement:
    chosen: dict
    tied: list = field(default_factory=list)        # the variants that the ranking tied with the chosen one
    findings: list = field(default_factory=list)
    wanted: list = field(default_factory=list)      # Points still to simulate

    @property
    def failed(self):
        return any(finding.verdict == "fails" for finding in self.findings)


def disagreements(table, deck):
    """Where the deck's row and the table's differ on a figure that the ranking uses: the width, each corner's
    spread over mean (within SHARE, or the PS that the spread may move by, over the mean) and the leakage."""
    found = []
    if deck["sites"] != table["sites"]:
        found.append(f"drawn at {deck['sites']} sites where the table has {table['sites']}")
    for corner in tune.CORNERS:
        ours, theirs = deck[f"{corner}_spread_over_mean"], table[f"{corner}_spread_over_mean"]
        allowed = max(SHARE * abs(theirs), PS / table[f"{corner}_mean_ps"])
        if abs(ours - theirs) > allowed + 1e-12:
            found.append(f"spread over mean {ours:.4f} at {corner} where the table has {theirs:.4f}")
    if abs(deck["leakage_pw"] - table["leakage_pw"]) > SHARE * abs(table["leakage_pw"]) + 1e-12:
        found.append(f"leakage {deck['leakage_pw']:g} pW where the table has {table['leakage_pw']:g}")
    return found


def ahead(other, chosen, limits):
    """How a re-simulated candidate ranks ahead of the chosen point on the decks' figures by more than AHEAD, or
    None. The ranking's keys in turn: a better tier (fewer bounds missed, or not the leakage row) is ahead; in
    one tier, a greatest spread over mean that leaves the chosen point outside the tie; within the tie, leakage
    lower by more than AHEAD, or equal leakage and a smaller area. Grid order is never a win."""
    first, second = tune.rank([chosen, other], limits)
    if first.row is chosen:
        return None
    tier = (len(first.misses), "leakage" in first.misses)
    if tier != (len(second.misses), "leakage" in second.misses):
        return (f"it misses {' and '.join(first.misses) or 'no bound'}, the chosen point misses "
                f"{' and '.join(second.misses) or 'no bound'}")
    if not second.tied:
        return (f"its greatest spread over mean is {first.worst:.4f} against the chosen point's {second.worst:.4f}, "
                f"{(second.worst / first.worst - 1) * 100:.1f} % ahead")
    if other["leakage_pw"] < chosen["leakage_pw"] * (1 - AHEAD):
        return f"tied on spread, its leakage is {other['leakage_pw']:g} pW against {chosen['leakage_pw']:g}"
    if other["leakage_pw"] == chosen["leakage_pw"] and other["area_um2"] < chosen["area_um2"]:
        return f"tied on spread and leakage, its area is {other['area_um2']:g} um2 against {chosen['area_um2']:g}"
    return None


def judge(cell, table, decks, limits):
    """The proof of one cell from the loop's rows (`table`) and the rows that the decks gave (`decks`), both
    typed as tune.read gives them. Points not yet simulated come back in `wanted`."""
    table = [row for row in table if row["cell"] == cell.name]
    if not table:
        raise ProofError(f"the table holds no row of {cell.name}")
    points = grid_points(cell)
    by_index = {candidate.index: candidate for candidate in points.values()}
    recorded = {row["candidate"]: row for row in table}
    missing = [candidate.name for candidate in points.values() if candidate.index not in recorded]
    if missing:
        raise ProofError(f"the table holds no row of {', '.join(missing)}, so the grid's walk can't be checked")
    for row in table:
        if row["candidate"] not in by_index or by_index[row["candidate"]].text() != row["sizes"]:
            raise ProofError(f"{row['variant']} of the table has sizes '{row['sizes']}', which are not the grid's "
                             f"candidate {row['candidate']}; the grid has changed since the table was written")
    order = tune.rank(table, limits)
    best = order[0]
    tier = (len(best.misses), "leakage" in best.misses)
    tied = [entry.row for entry in order[1:] if entry.tied and (len(entry.misses), "leakage" in entry.misses) == tier]
    judgement = Judgement(best.row, tied=[row["variant"] for row in tied])
    simulated = {row["candidate"]: row for row in decks if row["cell"] == cell.name}
    compared, seen = {}, {}

    def compare(point):
        """The point's deck row against its table row: None while it waits, else whether it was built. A point
        reached twice (a tied neighbour) is judged once."""
        index = point.candidate.index
        if index not in seen:
            seen[index] = judged(point)
        return seen[index]

    def judged(point):
        index = point.candidate.index
        if index not in simulated:
            judgement.wanted.append(point)
            return None
        ours, theirs = simulated[index], recorded[index]
        name = point.candidate.name
        if ours["status"] != "ok":
            if ours["stage"] in UNBUILT and theirs["status"] == ours["status"] and theirs["stage"] == ours["stage"]:
                judgement.findings.append(Finding(name, point.role, "listed",
                                                  f"not built, as the table records: {ours['stage']}: "
                                                  f"{ours['status']}: {ours['message']}"))
                return False
            judgement.findings.append(Finding(name, point.role, "fails",
                                              f"{ours['stage']}: {ours['status']}: {ours['message']}; the table "
                                              f"records {theirs['stage']}: {theirs['status']}"))
            return True
        if theirs["status"] != "ok":
            judgement.findings.append(Finding(name, point.role, "fails",
                                              f"built and simulated, where the table records {theirs['stage']}: "
                                              f"{theirs['status']}: {theirs['message']}"))
            return True
        found = disagreements(theirs, ours)
        judgement.findings.append(Finding(name, point.role, "fails" if found else "agrees",
                                          "; ".join(found) or "agrees with the table"))
        compared[index] = (point, ours)
        return True

    chosen = by_index[best.row["candidate"]]
    compare(Point(chosen, "chosen"))
    for key in cell.grid:
        if len(cell.grid[key]) < 2:
            continue
        for step in (-1, 1):
            distance = 1
            while (candidate := along(cell, points, chosen, key, step * distance)) is not None:
                built = compare(Point(candidate, f"{key} {value_text(dict(candidate.sizes)[key])}"))
                if built is not False:
                    break
                distance += 1
            else:
                if distance > 1:
                    judgement.findings.append(Finding(f"{cell.name} {key}", f"{key} {'down' if step < 0 else 'up'}",
                                                      "listed", "no point past the unbuilt ones along this size"))
    for row in tied:
        compare(Point(by_index[row["candidate"]], "tied"))
    if judgement.wanted or best.row["candidate"] not in compared:
        return judgement
    _, ours = compared[best.row["candidate"]]
    for index, (point, row) in compared.items():
        if index == best.row["candidate"]:
            continue
        beaten = ahead(row, ours, limits)
        if beaten:
            judgement.findings.append(Finding(point.candidate.name, point.role, "fails",
                                              f"ranks ahead of the chosen point on the decks' figures: {beaten}"))
    return judgement


# the run
def start_of(row, cell):
    return first_width(row, cell.sites), row["stage"] == "signoff"


def prove(paths, table_path=TABLE, requested=None):
    """Each cell's judgement and its decks' rows, simulating in waves until nothing more is wanted."""
    rows, runs = tune.read(table_path)
    cells = [describe.load(path) for path in paths]
    state = {}
    for path, cell in zip(paths, cells):
        if not cell.grid:
            raise ProofError(f"{cell.name} has no tuning grid")
        load = tune.load_for(cell, table_path)
        library_ports = characterise.subckt_ports(Path("cells") / f"{cell.name}.spice", cell.name)
        state[cell.name] = (path, cell, load, library_ports, tune.bounds(cell), [])
    judged = {name: judge(entry[1], rows, [], entry[4]) for name, entry in state.items()}
    for name, (_, cell, *_) in state.items():
        differing = tune.differs(cell, judged[name].chosen)
        if differing:
            raise ProofError(f"{name}'s description differs from its chosen {judged[name].chosen['variant']} in "
                             f"{', '.join(differing)}, so the library's cell is not the one that the table chose")
    while True:
        jobs = []
        for name, (path, cell, load, library_ports, limits, decks) in state.items():
            judged[name] = judge(cell, rows, decks, limits)
            recorded = {row["candidate"]: row for row in rows if row["cell"] == name}
            for point in judged[name].wanted:
                start, check = start_of(recorded[point.candidate.index], cell)
                jobs.append((path, point.candidate, start, check, load, library_ports))
        if not jobs:
            return judged, {name: entry[5] for name, entry in state.items()}, runs
        # the widest cells take longest to draw, so they start first
        jobs.sort(key=lambda job: -job[2])
        with multiprocessing.Pool(figures.workers(len(jobs), requested)) as pool:
            made = pool.map(simulate, jobs, chunksize=1)
        for job, row in zip(jobs, made):
            typed = tune.read_rows([row], f"the deck rows of {job[1].name}")
            state[job[1].cell][5].extend(typed)


def report(cell_name, judgement, decks, table, run):
    """A short table for the cell: each point's deck figures, the table's beside them, and its verdict."""
    recorded = {row["candidate"]: row for row in table if row["cell"] == cell_name}
    simulated = {row["variant"]: row for row in decks}
    lines = [f"{cell_name}: chosen {judgement.chosen['variant']} ({judgement.chosen['sizes']}); the table's run: {run}",
             f"  tied with it in the table: {', '.join(judgement.tied) or 'none'}",
             f"  {'point':<22} {'role':<22} {'sites':>5}  {'tt spread/mean':>15}  {'ss spread/mean':>15}  "
             f"{'leakage pW':>15}  verdict"]
    for finding in judgement.findings:
        row = simulated.get(finding.variant)
        if row is None or row["status"] != "ok":
            lines.append(f"  {finding.variant:<22} {finding.role:<22} {'':>5}  {'':>15}  {'':>15}  {'':>15}  "
                         f"{finding.verdict}: {finding.text}")
            continue
        theirs = recorded[row["candidate"]]
        cells = [f"{row[f'{corner}_spread_over_mean']:.4f} ({theirs[f'{corner}_spread_over_mean']:.4f})"
                 for corner in tune.CORNERS]
        lines.append(f"  {finding.variant:<22} {finding.role:<22} {row['sites']:>5}  {cells[0]:>15}  {cells[1]:>15}  "
                     f"{row['leakage_pw']:>6.3f} ({theirs['leakage_pw']:.3f})  {finding.verdict}"
                     + ("" if finding.verdict == "agrees" and finding.text == "agrees with the table"
                        else f": {finding.text}"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bowl.proof")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--workers", type=int, default=None)
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        judged, decks, runs = prove(options.cells, options.table, options.workers)
    except (ProofError, tune.TuneError, describe.CellError, spice.SpiceError) as problem:
        print(f"check-tune failed: {problem}", file=sys.stderr)
        return 1
    rows, _ = tune.read(options.table)
    failed = []
    for name, judgement in judged.items():
        print(report(name, judgement, decks[name], rows, runs.get(name, "not named in the table")))
        print("  figures: each deck's value, the table's in brackets")
        failed += [f"{finding.variant}: {finding.text}" for finding in judgement.findings if finding.verdict == "fails"]
    if failed:
        print("check-tune failed:\n" + "\n".join(f"  {line}" for line in failed), file=sys.stderr)
        return 1
    print("check-tune passed: every deck agrees with doc/tune.csv within 2 % or 2 ps, and no re-simulated point "
          "ranks ahead of a chosen one by more than 2 %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
