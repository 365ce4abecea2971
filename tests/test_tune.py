from pathlib import Path
from types import SimpleNamespace

import pytest

from bowl import describe, tune

ROOT = Path(__file__).resolve().parent.parent
PTM = tune.Bounds(3.66, 10.0096)
AND = tune.Bounds(5.58, 10.0096)


def table(cases, name):
    rows, _ = tune.read(cases / name)
    return rows


def order(cases, name, limits=PTM):
    return [entry.row["variant"] for entry in tune.rank(table(cases, name), limits)]


# the ranking
@pytest.mark.parametrize("name", ["tune_corners_pq.csv", "tune_corners_qp.csv"])
def test_greatest_spread_across_corners_decides(cases, name):
    # P is 0.10 at tt and 0.30 at ss, Q 0.20 and 0.25: Q's worst corner is the better
    assert order(cases, name) == ["bowl_ptm_1_t2", "bowl_ptm_1_t1"]


@pytest.mark.parametrize("name", ["tune_tie_1_9.csv", "tune_tie_1_9_reversed.csv"])
def test_within_two_percent_is_a_tie_that_leakage_breaks(cases, name):
    ranked = tune.rank(table(cases, name), PTM)
    assert [entry.row["variant"] for entry in ranked] == ["bowl_ptm_1_t2", "bowl_ptm_1_t1"]
    assert all(entry.tied for entry in ranked)


@pytest.mark.parametrize("name", ["tune_tie_2_1.csv", "tune_tie_2_1_reversed.csv"])
def test_past_two_percent_the_lower_spread_wins(cases, name):
    ranked = tune.rank(table(cases, name), PTM)
    assert [entry.row["variant"] for entry in ranked] == ["bowl_ptm_1_t1", "bowl_ptm_1_t2"]
    assert [entry.tied for entry in ranked] == [True, False]


def test_with_every_candidate_over_the_area_goal_leakage_still_counts(cases):
    ranked = tune.rank(table(cases, "tune_all_over_area.csv"), AND)
    assert [(entry.row["variant"], entry.misses) for entry in ranked] == [
        ("bowl_and2dr_1_t1", ("area",)), ("bowl_and2dr_1_t2", ("leakage", "area"))]


def test_a_bound_holds_exactly_at_its_value(cases):
    ranked = tune.rank(table(cases, "tune_at_bound.csv"), PTM)
    assert [(entry.row["variant"], entry.misses) for entry in ranked] == [
        ("bowl_ptm_1_t1", ()), ("bowl_ptm_1_t3", ("area",)), ("bowl_ptm_1_t2", ("leakage",))]


def test_a_failed_candidate_is_never_ranked(cases):
    ranked = tune.rank(table(cases, "tune_failed_better.csv"), PTM)
    assert [entry.row["variant"] for entry in ranked] == ["bowl_ptm_1_t3"]


def test_no_measured_candidate_fails(cases):
    with pytest.raises(tune.TuneError, match="no candidate was measured"):
        tune.rank(table(cases, "tune_none_measured.csv"), PTM)


def test_rows_of_two_cells_fail(cases):
    with pytest.raises(tune.TuneError, match="of 2 cells"):
        tune.rank(table(cases, "tune_two_cells.csv"), PTM)


# the table
@pytest.mark.parametrize("name, message", [
    ("tune_missing_column.csv", "missing leakage_pw"),
    ("tune_garbled.csv", "tt_mean_ps '25O.0' is not a number"),
    ("tune_empty.csv", "holds no candidate"),
    ("tune_status_unknown.csv", "status 'fine'"),
    ("tune_ratio_off.csv", "tt_spread_over_mean 0.1 is not"),
    ("tune_spread_off.csv", "tt_spread_ps 40 is not"),
    ("tune_short_row.csv", "does not have 27 fields"),
    ("tune_absent.csv", "no tuning table"),
])
def test_unusable_table_fails(cases, name, message):
    with pytest.raises(tune.TuneError, match=message):
        tune.read(cases / name)


def edge(delay, pin="A0"):
    return SimpleNamespace(pin=pin, side={"S": 0}, input_edge="rise", output="Y", output_rose=False, delay=delay)


def test_mean_is_over_every_edge():
    # three edges of 100, 200 and 600 ps: the mean is 300 ps, where the midpoint would be 350
    found = tune.figures_at([edge(200e-12), edge(100e-12, "A1"), edge(600e-12, "S")])
    assert (found["fastest"].pin, found["slowest"].pin) == ("A1", "S")
    assert found["mean"] == pytest.approx(300e-12)


def outcome(index, status="ok", tt=(190e-12, 250e-12), leakage=3.1e-12):
    candidate = tune.Candidate("bowl_ptm_1", index, (("pass_l", 0.15 + index / 100), ("inv_p", "pfet_01v8_hvt")))
    found = tune.Outcome(candidate, load="build/extracted/bowl_ptm_1.spice", sites=7, area=7.6636, status=status,
                         stage="simulate")
    if status == "ok":
        found.leakage = leakage
        fast, slow = tt
        found.corners = {"tt": tune.figures_at([edge(fast), edge(slow, "S"), edge((fast + slow) / 2 + 10e-12, "A1")]),
                         "ss": tune.figures_at([edge(400e-12), edge(460e-12, "S")])}
    else:
        found.message = "ngspice failed"
    return found


def test_row_by_hand():
    row = tune.row(outcome(1))
    # 190, 230 and 250 ps: (250 - 190) / 223.33
    assert (row["tt_fastest_ps"], row["tt_slowest_ps"], row["tt_mean_ps"]) == ("190.0", "250.0", "223.3")
    assert row["tt_spread_over_mean"] == "0.2687"
    assert (row["tt_spread_ps"], row["ss_spread_ps"]) == ("60.0", "60.0")
    assert row["tt_fastest_edge"] == "A0 rise to Y fall (S=0)"
    assert row["sizes"] == "pass_l=0.16 inv_p=pfet_01v8_hvt"
    assert row["leakage_pw"] == "3.100"


def test_table_is_written_and_read(tmp_path):
    rows, best = tune.ranked_rows([tune.row(outcome(1)), tune.row(outcome(2, tt=(200e-12, 230e-12))),
                                   tune.row(outcome(3, "error"))], PTM)
    assert best.row["variant"] == "bowl_ptm_1_t2"
    path = tune.write(tmp_path / "tune.csv", {"bowl_ptm_1": ("`make tune`, commit abc", rows)})
    read, runs = tune.read(path)
    assert [(row["variant"], row["rank"], row["misses"]) for row in read] == [
        ("bowl_ptm_1_t1", 2, "none"), ("bowl_ptm_1_t2", 1, "none"), ("bowl_ptm_1_t3", "", "")]
    assert runs == {"bowl_ptm_1": "`make tune`, commit abc"}


def test_a_later_run_keeps_the_other_cells(tmp_path):
    rows, _ = tune.ranked_rows([tune.row(outcome(1))], PTM)
    path = tune.write(tmp_path / "tune.csv", {"bowl_ptm_1": ("first", rows)})
    other = [dict(row, cell="bowl_xor2dr_1", variant="bowl_xor2dr_1_t1") for row in rows]
    tune.write(path, {"bowl_xor2dr_1": ("second", other)})
    again, _ = tune.ranked_rows([tune.row(outcome(2))], PTM)
    tune.write(path, {"bowl_ptm_1": ("third", again)})
    read, runs = tune.read(path)
    assert [row["variant"] for row in read] == ["bowl_xor2dr_1_t1", "bowl_ptm_1_t2"]
    assert runs == {"bowl_ptm_1": "third", "bowl_xor2dr_1": "second"}


# the grid
GRID_CELL = '''
NAME = "bowl_grid_1"
PORTS = """
A  input
Y  output
"""
FUNCTION = {"Y": "!A"}
SIZES = {"wn": 0.42, "wp": 0.63, "p": "pfet_01v8_hvt"}
DEVICES = """
n  nfet_01v8  Y  A  VGND  {wn}  0.15  1
p  {p}        Y  A  VPWR  {wp}  0.15  1
"""
SITES = 3
GRID = {"p": ["pfet_01v8_hvt", "pfet_01v8"], "wn": [0.36, 0.42, 0.48]}
CANDIDATES = COUNT
BENCH = "fo4_grid"
'''


def grid_cell(tmp_path, count):
    path = tmp_path / "bowl_grid_1.py"
    path.write_text(GRID_CELL.replace("COUNT", str(count)))
    return describe.load(path)


def test_grid_is_walked_with_the_last_size_fastest(tmp_path):
    found = tune.candidates(grid_cell(tmp_path, 4))
    assert [candidate.text() for candidate in found] == [
        "p=pfet_01v8_hvt wn=0.36", "p=pfet_01v8_hvt wn=0.42", "p=pfet_01v8_hvt wn=0.48", "p=pfet_01v8 wn=0.36"]
    assert [candidate.name for candidate in found] == [f"bowl_grid_1_t{index}" for index in range(1, 5)]


def test_count_past_the_grid_fails(tmp_path):
    assert len(tune.candidates(grid_cell(tmp_path, 6))) == 6
    with pytest.raises(tune.TuneError, match="grid holds 6 points"):
        tune.candidates(grid_cell(tmp_path, 7))


def test_count_past_the_most_fails(tmp_path):
    cell = grid_cell(tmp_path, 6)
    cell.candidates = tune.MOST + 1
    with pytest.raises(tune.TuneError, match="past the loop's 60"):
        tune.candidates(cell)


def test_grid_of_an_unknown_size_fails(tmp_path):
    path = tmp_path / "bowl_grid_1.py"
    path.write_text(GRID_CELL.replace("COUNT", "2").replace('"wn": [0.36', '"wl": [0.36'))
    with pytest.raises(describe.CellError, match="'wl', which is not in SIZES"):
        describe.load(path)


@pytest.mark.parametrize("name, leakage, area", [("bowl_ptm_1", 3.66, 10.0096), ("bowl_xor2dr_1", 6.05, 17.5168),
                                                 ("bowl_and2dr_1", 5.58, 10.0096)])
def test_bounds_are_the_specification_s(name, leakage, area):
    cell = describe.load(ROOT / "cells" / f"{name}.py")
    assert tune.bounds(cell, ROOT / "signoff" / "bowl.limits.toml") == tune.Bounds(leakage, area)


def test_bounds_without_a_row_fail(tmp_path):
    cell = describe.load(ROOT / "cells" / "bowl_ptm_1.py")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[goal]]\nfigure = "bowl_ptm_1.area_um2"\nmax = 10.0096\n')
    with pytest.raises(tune.TuneError, match="0 leakage rows"):
        tune.bounds(cell, limits)
    with pytest.raises(tune.TuneError, match="no limits file"):
        tune.bounds(cell, tmp_path / "absent.toml")


def test_every_logic_cell_grid_is_within_the_most():
    for name in ("bowl_ptm_1", "bowl_xor2dr_1", "bowl_and2dr_1"):
        assert 1 <= len(tune.candidates(describe.load(ROOT / "cells" / f"{name}.py"))) <= tune.MOST


# the load of the later cells
def test_the_load_cell_loads_itself(tmp_path):
    assert tune.load_for(describe.load(ROOT / "cells" / "bowl_ptm_1.py"), tmp_path / "absent.csv") is None


def test_a_later_cell_needs_the_load_tuned(tmp_path):
    with pytest.raises(tune.TuneError, match="tune bowl_ptm_1 first"):
        tune.load_for(describe.load(ROOT / "cells" / "bowl_xor2dr_1.py"), tmp_path / "absent.csv")


def test_a_later_cell_needs_the_chosen_load_in_its_description(tmp_path):
    rows, _ = tune.ranked_rows([tune.row(outcome(1))], PTM)
    rows[0]["sizes"] = "pass_l=0.15 inv_p=pfet_01v8_hvt"
    path = tune.write(tmp_path / "tune.csv", {"bowl_ptm_1": ("run", rows)})
    with pytest.raises(tune.TuneError, match="differs from its chosen bowl_ptm_1_t1 in pass_l"):
        tune.load_for(describe.load(ROOT / "cells" / "bowl_xor2dr_1.py"), path)


# the AND gives the order that the search chose at its committed sizes; a candidate is searched afresh
def test_a_candidate_order_is_searched_even_where_the_description_gives_one():
    path = ROOT / "cells" / "bowl_and2dr_1.py"
    assert describe.load(path).rows
    candidate = tune.candidates(describe.load(path))[0]
    cell = tune.named(path, candidate, 12)
    assert (cell.name, cell.sites, cell.rows) == ("bowl_and2dr_1_t1", 12, {})


def refused(job):
    path, candidate, first, slew, load = job
    return tune.Outcome(candidate, load="", stage="draw", status="no route", message="7 to 13 sites: routing: clashes")


# a cell whose every candidate fails is written down, with nothing chosen
def test_every_candidate_failing_is_written_and_nothing_chosen(monkeypatch, tmp_path):
    monkeypatch.setattr(tune, "run_candidate", refused)
    monkeypatch.chdir(ROOT)
    cell, rows, best, _, _ = tune.tune("cells/bowl_ptm_1.py", tmp_path / "tune.csv", requested=2)
    assert best is None
    assert len(rows) == cell.candidates and {row["status"] for row in rows} == {"no route"}
    read, _ = tune.read(tune.write(tmp_path / "tune.csv", {cell.name: ("run", rows)}))
    assert not any(row["rank"] for row in read)
