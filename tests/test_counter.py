import re
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import pytest

import numpy as np

from bowl import counter, spice
from conftest import ROOT
from bowl.counter import Crossing

PS = 1e-12


# the function and the sequences
def test_every_value_sums():
    for value in range(16):
        for cin in (0, 1):
            rails = counter.outputs(value, cin)
            assert rails["S"] + 2 * (rails["CO"] + rails["COUT"]) == sum(counter.bits(value).values()) + cin
            assert all(rails[f"{name}_N"] == 1 - rails[name] for name in ("S", "CO", "COUT"))


def test_cout_does_not_read_the_carry_in():
    assert all(counter.outputs(value, 0)["COUT"] == counter.outputs(value, 1)["COUT"] for value in range(16))


def test_one_sided_vectors():
    steps = counter.steps(counter.one_sided())
    assert len(steps) == 32
    assert steps[:4] == [(0, 0), (0, 0), (0, 1), (1, 0)]
    assert Counter(steps) == Counter([(0, value) for value in range(16)] + [(value, 0) for value in range(16)])


def test_exhaustive_sequence_holds_each_ordered_pair_once():
    sequence = counter.exhaustive()
    assert sequence[0] == 0 and len(sequence) == 257
    assert Counter(counter.steps(sequence)) == Counter((first, second) for first in range(16) for second in range(16))


# the figures
def crossing(vector, rail, ps, rising=True):
    return Crossing(vector, rail, ps * PS, rising)


def test_a_late_glitch_on_a_rail_that_keeps_its_value_sets_the_slowest():
    # CO stays 0 in step 1 but crosses 50 % twice, the second time after S has settled
    found = [crossing(0, "S", 300), crossing(0, "S_N", 310, False), crossing(1, "CO", 320), crossing(1, "CO", 500, False)]
    figures = counter.group_figures(found, "sum")
    assert (figures.fastest, figures.slowest, figures.slowest_rail) == (300 * PS, 500 * PS, "CO")


def test_an_early_glitch_sets_the_fastest():
    found = [crossing(0, "S", 300), crossing(0, "CO_N", 120), crossing(0, "CO_N", 180, False)]
    figures = counter.group_figures(found, "sum")
    assert (figures.fastest, figures.fastest_rail, figures.slowest) == (120 * PS, "CO_N", 300 * PS)


def test_each_group_has_its_own_figures():
    # COUT a whole stage ahead of S and CO
    found = [crossing(0, "S", 300), crossing(0, "CO", 340), crossing(0, "COUT", 200), crossing(0, "COUT_N", 220)]
    sums, carries = counter.group_figures(found, "sum"), counter.group_figures(found, "cout")
    assert (sums.fastest, sums.slowest) == (300 * PS, 340 * PS)
    assert (carries.fastest, carries.slowest) == (200 * PS, 220 * PS)
    assert sums.mean == pytest.approx(320 * PS) and sums.spread_over_mean == pytest.approx(40 / 320)


@pytest.mark.parametrize("times", [(280, 420), (420, 280)])
def test_earliest_and_latest_in_either_order(times):
    found = [crossing(0, "S", times[0]), crossing(1, "S_N", times[1], False)]
    figures = counter.group_figures(found, "sum")
    assert (figures.fastest, figures.slowest) == (280 * PS, 420 * PS)


def test_a_set_of_steps_picks_its_own():
    found = [crossing(0, "S", 280), crossing(1, "S", 420), crossing(2, "S", 350)]
    assert counter.group_figures(found, "sum", {0, 2}).slowest == 350 * PS


def test_a_group_that_never_crosses_fails():
    with pytest.raises(counter.CounterError, match="no rail of the cout group"):
        counter.group_figures([crossing(0, "S", 300)], "cout")


def test_a_crossing_before_the_inputs_fails():
    with pytest.raises(counter.CounterError, match="before its inputs"):
        counter.group_figures([crossing(0, "S", -5)], "sum")


# reading
def test_crossings_are_read():
    text = "# vector rail time edge\n0 S 3.1e-10 rise\n12 COUT_N 2.05e-10 fall  # a glitch\n"
    assert counter.read_crossings(text, "t") == [Crossing(0, "S", 3.1e-10, True), Crossing(12, "COUT_N", 2.05e-10, False)]


@pytest.mark.parametrize("line, problem", [
    ("0 S rise", "is not 'vector rail time"),
    ("0 S 3.1e-10 up", "is not 'vector rail time"),
    ("0 CIN 3.1e-10 rise", "is not 'vector rail time"),
    ("0 S 3.1e-1O rise", "is not a number"),
    ("0 S nan rise", "the time is nan"),
])
def test_a_garbled_crossing_fails(line, problem):
    with pytest.raises(counter.CounterError, match=problem):
        counter.read_crossings(f"0 S 3.0e-10 rise\n{line}\n", "t")


# final values
def test_final_values_against_the_function():
    sequence = [0, 15, 9]
    finals = [counter.outputs(15, 0), counter.outputs(9, 0)]
    assert counter.finals_wrong(sequence, finals, 0) == []
    wrong = dict(finals[1]) | {"CO": 1 - finals[1]["CO"]}
    assert [index for index, *_ in counter.finals_wrong(sequence, [finals[0], wrong], 0)] == [1]


def test_final_values_missing_a_rail_or_a_step_fail():
    with pytest.raises(counter.CounterError, match="no final value of COUT_N"):
        counter.finals_wrong([0, 1], [{rail: 0 for rail in counter.RAILS if rail != "COUT_N"}], 0)
    with pytest.raises(counter.CounterError, match="1 steps have final values"):
        counter.finals_wrong([0, 1, 2], [counter.outputs(1, 0)], 0)


# the deck and its measurement
def test_pwl_ramps_only_where_the_level_changes():
    text = counter.pwl([0.0, 1.8, 1.8, 0.0])
    start, period, ramp = counter.START, counter.PERIOD, counter.RAMP
    points = [float(word) for word in text[4:-1].split()]
    assert points == pytest.approx([0, 0, start, 0, start + ramp, 1.8, start + 2 * period, 1.8, start + 2 * period + ramp, 0])


def waves_for(run, levels):
    """A time axis over the run's steps with every rail following `levels(rail, t)`."""
    stop = counter.step_start(len(run.sequence) - 1)
    time = np.linspace(0, stop, int(stop / 5e-12) + 1)
    return time, {rail: np.array([levels(rail, t) for t in time]) for rail in counter.RAILS}


def test_measure_finds_a_glitch_and_the_final_values():
    run = counter.Run("t", (0, 1), 0)
    start = counter.step_start(0)
    expected = counter.outputs(1, 0)

    def levels(rail, t):
        if rail == "CO" and start + 600e-12 <= t < start + 800e-12:
            return 1.8          # a glitch on a rail that ends where it began
        settled = counter.outputs(0, 0)[rail] if t < start + 400e-12 else expected[rail]
        return 1.8 * settled

    time, waves = waves_for(run, levels)
    crossings, finals = counter.measure(time, waves, run, 1.8)
    assert finals == [expected]
    glitch = [crossing for crossing in crossings if crossing.rail == "CO"]
    # the square edges fall between samples 5 ps apart, so each crossing is read 2.5 ps early
    assert [(crossing.time * 1e12, crossing.rising) for crossing in glitch] == [
        (pytest.approx(547.5), True), (pytest.approx(747.5), False)]
    assert counter.group_figures(crossings, "sum").slowest == pytest.approx(750e-12, abs=3e-12)


def test_measure_fails_on_a_rail_that_has_not_settled():
    run = counter.Run("t", (0, 1), 0)
    time, waves = waves_for(run, lambda rail, t: 0.9 if rail == "COUT" else 0.0)
    with pytest.raises(counter.CounterError, match="COUT sits at 0.900 V"):
        counter.measure(time, waves, run, 1.8)


def test_the_deck_names_every_port():
    ports = ["A", "A_N", "B", "B_N", "C", "C_N", "D", "D_N", "CIN", "CIN_N", *counter.RAILS, *counter.SECOND, "SPARE",
             "VPWR", "VGND"]
    text = counter.deck(counter.Run("t", (0, 5), 1), "block.spice", ports, spice.CORNERS["tt"], header="* models")
    block = next(line for line in text.splitlines() if line.startswith("xblock"))
    assert block.split()[1:3] == ["in_A", "in_A_n"] and block.split()[-3:] == ["vpwr", "0", "bowl_counter"]
    assert "v_cin in_cin 0 1.8" in text and "c_s2 s2 0 4e-15" in text
    with pytest.raises(counter.CounterError, match="unknown: X"):
        counter.deck(counter.Run("t", (0, 5), 1), "block.spice", ports + ["X"], spice.CORNERS["tt"], header="* models")


# circuit B's bench as a netlist of the library's extracted cells, and a miswired carry in
SUPPLY = "VPWR VGND VPWR VGND"


def counter_b(name, rails, co_cin_n=None):
    """One copy of circuit B; `rails` maps A .. D, their complements, CIN and CIN_N and the six outputs to nets."""
    def net(inner):
        return f"{name}_{inner}"

    r = rails
    return [
        f"x{name}_sum01 {r['A']} {r['A_N']} {r['B']} {r['B_N']} {net('t1')} {net('t1_n')} {SUPPLY} bowl_xor2dr_1",
        f"x{name}_sum23 {r['C']} {r['C_N']} {r['D']} {r['D_N']} {net('t2')} {net('t2_n')} {SUPPLY} bowl_xor2dr_1",
        f"x{name}_late0 {r['A_N']} {net('a_late')} {SUPPLY} bowl_dly_1",
        f"x{name}_late0_n {r['A']} {net('a_late_n')} {SUPPLY} bowl_dly_1",
        f"x{name}_late2 {r['C_N']} {net('c_late')} {SUPPLY} bowl_dly_1",
        f"x{name}_late2_n {r['C']} {net('c_late_n')} {SUPPLY} bowl_dly_1",
        f"x{name}_late3 {r['D_N']} {net('d_late')} {SUPPLY} bowl_dly_1",
        f"x{name}_late3_n {r['D']} {net('d_late_n')} {SUPPLY} bowl_dly_1",
        f"x{name}_sum0123 {net('t1')} {net('t1_n')} {net('t2')} {net('t2_n')} {net('t')} {net('t_n')} {SUPPLY} bowl_xor2dr_1",
        f"x{name}_cout {net('a_late_n')} {net('c_late_n')} {net('t1')} {net('t1_n')} {r['COUT']} {SUPPLY} bowl_ptm_1",
        f"x{name}_cout_n {net('a_late')} {net('c_late')} {net('t1')} {net('t1_n')} {r['COUT_N']} {SUPPLY} bowl_ptm_1",
        f"x{name}_later3 {net('d_late_n')} {net('d_later')} {SUPPLY} bowl_dly_1",
        f"x{name}_later3_n {net('d_late')} {net('d_later_n')} {SUPPLY} bowl_dly_1",
        f"x{name}_sum {r['CIN']} {r['CIN_N']} {net('t')} {net('t_n')} {r['S']} {r['S_N']} {SUPPLY} bowl_xor2dr_1",
        f"x{name}_co {net('d_later_n')} {co_cin_n or r['CIN_N']} {net('t')} {net('t_n')} {r['CO']} {SUPPLY} bowl_ptm_1",
        f"x{name}_co_n {net('d_later')} {r['CIN']} {net('t')} {net('t_n')} {r['CO_N']} {SUPPLY} bowl_ptm_1",
    ]


def bench_netlist(folder, co_cin_n=None):
    cells = ("bowl_xor2dr_1", "bowl_ptm_1", "bowl_dly_1", "bowl_inv_1", "bowl_tie_1")
    lines = [f".include {ROOT / 'build/extracted' / f'{cell}.spice'}" for cell in cells]
    ports = ["A", "A_N", "B", "B_N", "C", "C_N", "D", "D_N", "CIN", "CIN_N", *counter.RAILS, *counter.SECOND, "SPARE",
             "VPWR", "VGND"]
    lines.append(f".subckt bowl_counter {' '.join(ports)}")
    for name in counter.INPUTS:
        lines += [f"xdrive_{name}_n {name} rail_{name}_n {SUPPLY} bowl_inv_1",
                  f"xdrive_{name} {name}_N rail_{name} {SUPPLY} bowl_inv_1"]
    lines.append(f"xhold held_high held_low {SUPPLY} bowl_tie_1")
    first = {name: f"rail_{name}" for name in counter.INPUTS} | {f"{name}_N": f"rail_{name}_n" for name in counter.INPUTS}
    first |= {"CIN": "CIN", "CIN_N": "CIN_N"} | {rail: rail for rail in counter.RAILS}
    lines += counter_b("first", first, co_cin_n)
    second = {"A": "S", "A_N": "S_N", "B": "CO", "B_N": "CO_N", "C": "held_low", "C_N": "held_high", "D": "held_low",
              "D_N": "held_high", "CIN": "COUT", "CIN_N": "COUT_N"} | dict(zip(counter.RAILS, counter.SECOND))
    lines += counter_b("second", second)
    lines += [f"xspare held_high SPARE {SUPPLY} bowl_inv_1", ".ends bowl_counter"]
    path = folder / "bowl_counter.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def carry_in_high_pass(job):
    """What is wrong with the run: a rail that won't settle, or final values off the counter's function."""
    try:
        _, finals = counter.simulate(job)
    except counter.CounterError as problem:
        return [str(problem)]
    return [f"step {index}: {seen}" for index, _, seen, _ in counter.finals_wrong(list(job[0].sequence), finals, 1)]


def test_a_carry_in_tied_high_fails_the_carry_in_high_pass(tmp_path):
    # 0000 to 0001 with CIN high makes t = 1, so CO must follow CIN, and a CIN_N stuck at 1 holds CO low. CO
    # and CO_N then sit low together, and the second copy's XOR, whose B pair they are, fights its A pair.
    run = counter.Run("function", (0, 1, 0), 1)
    jobs = []
    for name, tied in (("right", None), ("tied", "VPWR")):
        (tmp_path / name).mkdir()
        jobs.append((run, bench_netlist(tmp_path / name, tied), "tt", tmp_path / name / "run", counter.MAX_STEP))
    with ThreadPoolExecutor(2) as pool:
        right, tied = pool.map(carry_in_high_pass, jobs)
    assert right == []
    assert tied and "function step 0" in tied[0]


def test_table_rows_of_a_circuit():
    measured = {}
    for prefix, (fastest, slowest) in (("", (300, 400)), ("cout_", (200, 260)), ("exhaustive_", (290, 430)),
                                       ("exhaustive_cout_", (190, 270))):
        measured |= {f"{prefix}fastest_ps": fastest, f"{prefix}slowest_ps": slowest,
                     f"{prefix}spread_over_mean": (slowest - fastest) / ((slowest + fastest) / 2)}
    rows = counter.table_rows("B", {"tt": (measured, [])})
    assert [(row["vectors"], row["group"], row["spread_ps"], row["mean_ps"]) for row in rows] == [
        ("32", "S CO", "100.0", "350.0"), ("32", "COUT", "60.0", "230.0"), ("256", "S CO", "140.0", "360.0"),
        ("256", "COUT", "80.0", "230.0")]
    assert rows[0]["spread_over_mean"] == "0.2857"


def test_ports_carry_on_over_plus_lines(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("* block\n.subckt bowl_counter A A_N B\n+ B_N S\n+ VPWR VGND\nX0 a b c d nfet\n.ends\n")
    assert counter.ports(netlist) == ["A", "A_N", "B", "B_N", "S", "VPWR", "VGND"]
    netlist.write_text(".subckt other A\n.ends\n")
    with pytest.raises(counter.CounterError, match="no subcircuit bowl_counter"):
        counter.ports(netlist)


# the figure code against a plain deck with meas, on the extracted block: 0011 to 0001 at tt
def test_one_vector_against_a_plain_deck(counter_vector, tmp_path):
    returncode, log = counter_vector
    assert returncode == 0, log[-2000:]
    plain = {name: float(value) for name, value in re.findall(r"^(fastest_ps|slowest_ps) = (\S+)$", log, re.M)}
    assert set(plain) == {"fastest_ps", "slowest_ps"}, log[-2000:]
    run = counter.Run("vector", (3, 1), 0)
    crossings, _ = counter.simulate((run, ROOT / "build/block/extracted/bowl_counter.spice", "tt", tmp_path,
                                     counter.MAX_STEP))
    figures = counter.group_figures(crossings, "sum")
    assert abs(figures.fastest * 1e12 - plain["fastest_ps"]) <= 1.0, (figures, plain)
    assert abs(figures.slowest * 1e12 - plain["slowest_ps"]) <= 1.0, (figures, plain)
