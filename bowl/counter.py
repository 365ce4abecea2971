"""The (4,2) counter's delay figures: the vector sequences that the counter deck runs, the counter's function,
and each output group's fastest and slowest 50 % crossing over a set of vectors, glitches included."""

import argparse
import datetime
import math
import multiprocessing
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, figures, spice

INPUTS = ("A", "B", "C", "D")
RAILS = ("S", "S_N", "CO", "CO_N", "COUT", "COUT_N")
# S and CO take three stages and COUT two by design, so each group has figures of its own
GROUPS = {"sum": ("S", "S_N", "CO", "CO_N"), "cout": ("COUT", "COUT_N")}


class CounterError(RuntimeError):
    pass


# the function
def bits(value):
    """A B C D of a value 0 to 15, A the most significant bit."""
    return {name: (value >> (3 - index)) & 1 for index, name in enumerate(INPUTS)}


def outputs(value, cin):
    """Every rail of the counter for A B C D = value and the carry in: S + 2 (CO + COUT) = A + B + C + D + CIN."""
    a, b, c, d = (bits(value)[name] for name in INPUTS)
    t1, t2 = a ^ b, c ^ d
    t = t1 ^ t2
    found = {"S": t ^ cin, "CO": cin if t else d, "COUT": c if t1 else a}
    return found | {f"{name}_N": 1 - bit for name, bit in found.items()}


# the vector sequences
def one_sided():
    """0000 to each value and back, as one sequence of values that starts and ends at 0000: 32 vectors."""
    sequence = [0]
    for value in range(16):
        sequence += [value, 0]
    return sequence


def exhaustive():
    """Every ordered pair of the 16 values exactly once, as one sequence from 0000: a de Bruijn sequence of
    order two, closed on its first value, whose 256 steps are the pairs."""
    symbols, order = 16, 2
    digits, sequence = [0] * symbols * order, []

    def walk(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(digits[1:p + 1])
            return
        digits[t] = digits[t - p]
        walk(t + 1, p)
        for value in range(digits[t - p] + 1, symbols):
            digits[t] = value
            walk(t + 1, t)

    walk(1, 1)
    return sequence + sequence[:1]


def steps(sequence):
    return list(zip(sequence, sequence[1:]))


# crossings
@dataclass(frozen=True)
class Crossing:
    vector: int           # the step of the sequence, from 0
    rail: str
    time: float           # s, from the 50 % point of the step's input ramps
    rising: bool


@dataclass(frozen=True)
class Figures:
    fastest: float
    slowest: float
    fastest_rail: str
    slowest_rail: str

    @property
    def spread(self):
        return self.slowest - self.fastest

    @property
    def mean(self):
        return (self.slowest + self.fastest) / 2

    @property
    def spread_over_mean(self):
        return self.spread / self.mean


LINE = re.compile(r"^(\d+)\s+(\w+)\s+(\S+)\s+(rise|fall)$")


def read_crossings(text, source):
    """Crossings as the deck's measurement writes them, 'vector rail time rise|fall' a line; '#' starts a
    comment. Anything else fails."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match or match[2] not in RAILS:
            raise CounterError(f"{source}:{number}: '{line}' is not 'vector rail time rise|fall'")
        try:
            time = float(match[3])
        except ValueError:
            raise CounterError(f"{source}:{number}: the time '{match[3]}' is not a number") from None
        if not math.isfinite(time):
            raise CounterError(f"{source}:{number}: the time is {match[3]}")
        found.append(Crossing(int(match[1]), match[2], time, match[4] == "rise"))
    return found


def finals_wrong(sequence, finals, cin):
    """The steps whose final rail values are not the counter's function of the value they step to, with what
    was seen; `finals` holds each step's {rail: bit}."""
    wrong = []
    if len(finals) != len(sequence) - 1:
        raise CounterError(f"{len(finals)} steps have final values, but the sequence has {len(sequence) - 1}")
    for index, ((_, after), seen) in enumerate(zip(steps(sequence), finals)):
        expected = outputs(after, cin)
        missing = [rail for rail in RAILS if rail not in seen]
        if missing:
            raise CounterError(f"step {index} has no final value of {', '.join(missing)}")
        if any(seen[rail] != expected[rail] for rail in RAILS):
            wrong.append((index, after, dict(seen), expected))
    return wrong


def group_figures(crossings, group, vectors=None):
    """The earliest and the latest 50 % crossing of any rail of the group over the steps `vectors` (all where
    None), a glitch on a rail that keeps its value included."""
    rails = GROUPS[group]
    chosen = [crossing for crossing in crossings
              if crossing.rail in rails and (vectors is None or crossing.vector in vectors)]
    if not chosen:
        raise CounterError(f"no rail of the {group} group crosses 50 % in these steps")
    first = min(chosen, key=lambda crossing: crossing.time)
    last = max(chosen, key=lambda crossing: crossing.time)
    if first.time <= 0:
        raise CounterError(f"{first.rail} crosses 50 % at {first.time * 1e12:.1f} ps in step {first.vector}, "
                           "before its inputs do")
    return Figures(first.time, last.time, first.rail, last.rail)


# the deck
BLOCK = "bowl_counter"
RAMP = 100e-12              # 0 to 100 %
START = 1e-9
PERIOD = 4e-9
MAX_STEP = 10e-12
LOAD = 4e-15                # on each rail of the second copy
SECOND = ("S2", "S2_N", "CO2", "CO2_N", "COUT2", "COUT2_N")
SETTLED = 0.1               # of VDD from a rail at the end of each step


@dataclass(frozen=True)
class Run:
    name: str
    sequence: tuple
    cin: int


RUNS = (Run("one_sided", tuple(one_sided()), 0), Run("exhaustive", tuple(exhaustive()), 0),
        Run("function", tuple(one_sided()), 1))


def step_start(index):
    return START + index * PERIOD


def pwl(levels):
    """A source that moves to each step's level on a straight ramp at the step's start."""
    points = [(0.0, levels[0])]
    for index, (before, after) in enumerate(zip(levels, levels[1:])):
        if after != before:
            points += [(step_start(index), before), (step_start(index) + RAMP, after)]
    return "pwl(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")"


def deck(run, netlist, ports, corner, max_step=MAX_STEP, header=None):
    """The block on its supply with both rails of each input pair ramped together, the carry in held and the
    second copy's rails loaded, stepping through the run's sequence; the first copy's rails written out."""
    vdd = corner.vdd
    lines = [f"* {BLOCK}: {run.name} at {corner.name}", header or spice.models(corner).rstrip(), ".options klu",
             f".include {Path(netlist).resolve()}", f"vpwr vpwr 0 {vdd}"]
    nets = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    for name in INPUTS:
        levels = [bits(value)[name] * vdd for value in run.sequence]
        lines += [f"v_{name} in_{name} 0 {pwl(levels)}", f"v_{name}_n in_{name}_n 0 {pwl([vdd - level for level in levels])}"]
        nets[name], nets[f"{name}_N"] = f"in_{name}", f"in_{name}_n"
    lines += [f"v_cin in_cin 0 {run.cin * vdd}", f"v_cin_n in_cin_n 0 {(1 - run.cin) * vdd}"]
    nets["CIN"], nets["CIN_N"] = "in_cin", "in_cin_n"
    for rail in RAILS:
        nets[rail] = rail.lower()
    for rail in SECOND:
        nets[rail] = rail.lower()
        lines.append(f"c_{rail.lower()} {rail.lower()} 0 {LOAD:g}")
    nets["SPARE"] = "spare"
    missing = [port for port in ports if port not in nets]
    if missing or set(RAILS) - set(ports):
        raise CounterError(f"{netlist}: the block's ports {' '.join(ports)} are not the counter bench's "
                           f"(unknown: {' '.join(missing) or 'none'})")
    lines.append(f"xblock {' '.join(nets[port] for port in ports)} {BLOCK}")
    stop = step_start(len(run.sequence) - 1)
    lines += [".control", f"tran 1p {stop:.9g} 0 {max_step:.6g}",
              "wrdata rails.txt " + " ".join(f"v({rail.lower()})" for rail in RAILS), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(time, waves, run, vdd):
    """Every 50 % crossing of each rail in each step, from the step's input 50 % point, and each step's final
    values, which must lie within SETTLED of a rail."""
    crossings, finals = [], []
    half = vdd / 2
    for index in range(len(run.sequence) - 1):
        start, end = step_start(index), step_start(index + 1)
        origin = start + RAMP / 2
        span = np.nonzero((time >= start) & (time <= end))[0]
        if len(span) < 2:
            raise CounterError(f"step {index} holds {len(span)} time points")
        first, last = span[0], span[-1]
        final = {}
        for rail in RAILS:
            wave = waves[rail]
            for point in range(max(first, 1), last + 1):
                low, high = wave[point - 1], wave[point]
                if (low < half) != (high < half):
                    at = time[point - 1] + (half - low) / (high - low) * (time[point] - time[point - 1])
                    if start <= at < end:
                        crossings.append(Crossing(index, rail, at - origin, high > low))
            level = float(np.interp(end, time, wave))
            if level >= (1 - SETTLED) * vdd:
                final[rail] = 1
            elif level <= SETTLED * vdd:
                final[rail] = 0
            else:
                raise CounterError(f"{run.name} step {index}: {rail} sits at {level:.3f} V at the step's end, not "
                                   f"within {SETTLED:.0%} of a rail")
        finals.append(final)
    return crossings, finals


def crossings_text(crossings):
    return "".join(f"{crossing.vector} {crossing.rail} {crossing.time:.6e} {'rise' if crossing.rising else 'fall'}\n"
                   for crossing in crossings)


# the runs
LIMITS = Path("signoff/bowl.limits.toml")


def ports(netlist):
    """The block's ports in order."""
    try:
        return characterise.subckt_ports(netlist, BLOCK)
    except spice.SpiceError as problem:
        raise CounterError(str(problem)) from None


def simulate(job):
    """One run at one corner: its crossings and final values, the crossings also written to crossings.txt."""
    run, netlist, corner_name, folder, max_step = job
    corner = spice.CORNERS[corner_name]
    ports_in_order = ports(netlist)
    spice.run(deck(run, netlist, ports_in_order, corner, max_step), folder, run.name)
    time, waves = spice.read_columns(Path(folder) / "rails.txt", list(RAILS))
    crossings, finals = measure(time, waves, run, corner.vdd)
    (Path(folder) / "crossings.txt").write_text(crossings_text(crossings))
    return crossings, finals


def corner_figures(results):
    """The printed figures of one corner from {run name: (crossings, finals)}, for the runs it holds."""
    found = {}
    for prefix, run, group in (("", "one_sided", "sum"), ("cout_", "one_sided", "cout"),
                               ("exhaustive_", "exhaustive", "sum"), ("exhaustive_cout_", "exhaustive", "cout")):
        if run not in results:
            continue
        measured = group_figures(results[run][0], group)
        found |= {f"{prefix}fastest_ps": measured.fastest * 1e12, f"{prefix}slowest_ps": measured.slowest * 1e12,
                  f"{prefix}mean_ps": measured.mean * 1e12, f"{prefix}spread_over_mean": measured.spread_over_mean}
    return found


def wrong_values(results, runs=RUNS):
    """Every step of every run whose final values are not the counter's function."""
    lines = []
    for run in runs:
        for index, after, seen, expected in finals_wrong(list(run.sequence), results[run.name][1], run.cin):
            differ = " ".join(f"{rail}={seen[rail]}" for rail in RAILS if seen[rail] != expected[rail])
            lines.append(f"{run.name} step {index} to {after:04b} with CIN = {run.cin}: {differ}")
    return lines


def bench(netlist, corners, out, workers=None, max_step=MAX_STEP, runs=RUNS):
    """{corner: (figures, wrong values)} for the block netlist, every run of every corner side by side."""
    jobs = [(run, netlist, corner, Path(out) / corner / run.name, max_step) for corner in corners for run in runs]
    # the exhaustive runs are eight times the others, so they start first
    jobs.sort(key=lambda job: -len(job[0].sequence))
    with multiprocessing.Pool(figures.workers(len(jobs), workers)) as pool:
        done = pool.map(simulate, jobs, chunksize=1)
    found = {}
    for corner in corners:
        results = {job[0].name: result for job, result in zip(jobs, done) if job[2] == corner}
        found[corner] = (corner_figures(results), wrong_values(results, runs))
    return found


def rows(limits=LIMITS):
    """The specification's rows on the counter bench: (name, figure, max, stretch)."""
    table = tomllib.loads(Path(limits).read_text())
    return [(row["name"], row["figure"].split(".", 1)[1], row["max"], row.get("stretch", False))
            for row in table.get("spec", []) if row.get("figure", "").startswith("counter.")]


# circuits A and B, outside CI
COLUMNS = ["circuit", "corner", "vectors", "group", "fastest_ps", "slowest_ps", "spread_ps", "mean_ps",
           "spread_over_mean"]


def table_rows(circuit, found):
    """doc/counter.csv's rows for one circuit from bench()'s {corner: (figures, wrong values)}."""
    rows = []
    for corner, (measured, _) in found.items():
        for vectors, group, prefix in (("32", "S CO", ""), ("32", "COUT", "cout_"), ("256", "S CO", "exhaustive_"),
                                       ("256", "COUT", "exhaustive_cout_")):
            fastest, slowest = measured[f"{prefix}fastest_ps"], measured[f"{prefix}slowest_ps"]
            rows.append({"circuit": circuit, "corner": corner, "vectors": vectors, "group": group,
                         "fastest_ps": f"{fastest:.1f}", "slowest_ps": f"{slowest:.1f}",
                         "spread_ps": f"{slowest - fastest:.1f}", "mean_ps": f"{(slowest + fastest) / 2:.1f}",
                         "spread_over_mean": f"{measured[f'{prefix}spread_over_mean']:.4f}"})
    return rows


def plot(folder, circuit, out):
    """The first copy's rails over the 32 one-sided steps at tt, each step from its input 50 % point, laid over
    one another."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    run = RUNS[0]
    time, waves = spice.read_columns(Path(folder) / "tt" / run.name / "rails.txt", list(RAILS))
    figure, axes = pyplot.subplots(len(GROUPS), 1, figsize=(8, 6), sharex=True)
    for axis, (group, rails) in zip(axes, GROUPS.items()):
        for index in range(len(run.sequence) - 1):
            start, end = step_start(index), step_start(index + 1)
            inside = (time >= start) & (time <= end)
            for rail in rails:
                axis.plot((time[inside] - start - RAMP / 2) * 1e9, waves[rail][inside], linewidth=0.6)
        axis.set_ylabel(f"{' '.join(rails)} (V)")
    axes[-1].set_xlabel("time from the input ramps' 50 % point (ns)")
    figure.suptitle(f"circuit {circuit}: the 32 one-sided vectors at tt, superimposed")
    out = Path(out) / f"counter_{circuit.lower()}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)
    pyplot.close(figure)
    return out


def circuits(options, command):
    """Circuits A and B on the bench at every corner into one table, and their superimposed waveforms."""
    rows, failed = [], []
    for pair in options.circuits:
        circuit, _, netlist = pair.partition("=")
        if not netlist or not Path(netlist).is_file():
            raise CounterError(f"'{pair}' names no netlist; give CIRCUIT=PATH")
        folder = Path(options.out) / circuit.lower()
        found = bench(netlist, options.corners.split(","), folder, options.workers, options.step * 1e-12)
        failed += [f"circuit {circuit} {corner}: {line}" for corner, (_, wrong) in found.items() for line in wrong]
        rows += table_rows(circuit, found)
        if options.plots:
            print(f"wrote {plot(folder, circuit, options.plots)}")
    made = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    header = [f"# generated by bowl.counter: `{command}`, {made}, commit {figures.commit(options.table)}",
              "# each circuit's bench (flow/counter_a, flow/counter_b) routed, extracted flat by flow/extract.tcl and "
              "run with 100 ps input ramps and a 10 ps step; times from the input ramps' 50 % point; fastest and "
              "slowest: the earliest and latest 50 % crossing of any rail of the group, glitches included; mean: "
              "their midpoint; 32: the one-sided vectors, 256: every ordered pair; CIN low"]
    print(f"wrote {figures.write_csv(options.table, header, COLUMNS, rows)}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bowl.counter")
    parser.add_argument("netlist", nargs="?")
    parser.add_argument("--circuits", nargs="+", metavar="CIRCUIT=NETLIST",
                        help="write --table and --plots for these circuits rather than judge one netlist")
    parser.add_argument("--table", default="doc/counter.csv")
    parser.add_argument("--plots", default=None)
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--out", default="build/counter/block")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--step", type=float, default=MAX_STEP * 1e12, help="the longest time step, ps")
    parser.add_argument("--runs", default=",".join(run.name for run in RUNS),
                        help="the runs to make, of " + ", ".join(run.name for run in RUNS))
    argv = sys.argv[1:] if argv is None else list(argv)
    options = parser.parse_args(argv)
    if options.circuits:
        try:
            failed = circuits(options, "python3 -m bowl.counter " + shlex.join(argv))
        except (CounterError, spice.SpiceError, spice.MeasureError) as problem:
            print(f"counter bench failed: {problem}", file=sys.stderr)
            return 2
        if failed:
            print("counter bench failed:\n" + "\n".join(f"  {line}" for line in failed[:20]), file=sys.stderr)
            return 1
        return 0
    if not options.netlist or not Path(options.netlist).is_file():
        print(f"counter bench failed: no netlist at {options.netlist}", file=sys.stderr)
        return 2
    runs = [run for run in RUNS if run.name in options.runs.split(",")]
    if len(runs) != len(options.runs.split(",")):
        parser.error(f"--runs {options.runs}: the runs are {', '.join(run.name for run in RUNS)}")
    try:
        found = bench(options.netlist, options.corners.split(","), options.out, options.workers, options.step * 1e-12,
                      runs)
    except (CounterError, spice.SpiceError, spice.MeasureError) as problem:
        print(f"counter bench failed: {problem}", file=sys.stderr)
        return 2
    wrong = []
    for corner, (measured, values) in found.items():
        for name, value in measured.items():
            print(f"{corner} {name} = {value:.6g}")
        wrong += [f"{corner}: {line}" for line in values]
    for name, figure, most, stretch in rows():
        if any(figure not in found[corner][0] for corner in found):
            continue
        figures_text = ", ".join(f"{found[corner][0][figure]:.4f} at {corner}" for corner in found)
        met = all(found[corner][0][figure] <= most for corner in found)
        print(f"row {name}{' (stretch)' if stretch else ''}: {figures_text}, at most {most:g}: {'met' if met else 'not met'}")
    if wrong:
        print("counter bench failed: final values that are not the counter's function:\n"
              + "\n".join(f"  {line}" for line in wrong[:20]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
