import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bowl import study, template

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "study.csv"


# option d's capacitance rule
@pytest.mark.parametrize("share", [0.019, -0.019, 0.0])
def test_capacitance_within_the_rule_passes(share):
    reference = 1.48e-15
    assert study.check_capacitance(reference, reference * (1 + share)) == pytest.approx(share)


@pytest.mark.parametrize("share", [0.021, -0.021])
def test_capacitance_past_the_rule_fails(share):
    with pytest.raises(study.StudyError, match="past 2 %"):
        study.check_capacitance(1.48e-15, 1.48e-15 * (1 + share))


@pytest.mark.parametrize("value", [None, math.nan, 0.0, -1e-15, "1.5e-15"])
def test_missing_capacitance_fails(value):
    with pytest.raises(study.StudyError, match="this point's gate capacitance of S is not measured"):
        study.check_capacitance(1.48e-15, value)
    with pytest.raises(study.StudyError, match="the first point's gate capacitance of S is not measured"):
        study.check_capacitance(value, 1.48e-15)


# the charge over the supply, against a hand sum: 10 uA for 100 ps is 1 fC, or 0.5556 fF at 1.8 V
def test_capacitance_from_charge_by_hand():
    time = np.linspace(0, study.CAP_START + study.CAP_WINDOW, 2001)
    pulse = np.where((time >= 0.3e-9) & (time < 0.4e-9), -10e-6, 0.0)
    doubled = 2 * pulse
    value = study.charge_capacitance(time, {"i(vcap0_s)": pulse, "i(vcap1_s)": doubled}, 1.8)
    assert value == pytest.approx((1e-15 + 2e-15) / 2 / 1.8, rel=0.01)


def test_capacitance_of_the_wrong_sign_fails():
    time = np.linspace(0, study.CAP_START + study.CAP_WINDOW, 101)
    with pytest.raises(study.spice.MeasureError, match="not a positive charge"):
        study.charge_capacitance(time, {"i(vcap0_s)": np.full(time.shape, 1e-6)}, 1.8)


def test_capacitance_with_no_source_fails():
    with pytest.raises(study.spice.MeasureError, match="no S source"):
        study.charge_capacitance(np.linspace(0, 2e-9, 11), {}, 1.8)


# fastest and slowest edges
def edge(pin, delay):
    return SimpleNamespace(pin=pin, delay=delay, side={}, input_edge="rise", output="Y", output_rose=False)


@pytest.mark.parametrize("order", [("A0", "S"), ("S", "A0")])
def test_extremes_in_either_order(order):
    delays = {"A0": 185e-12, "S": 276e-12}
    edges = [edge(pin, delays[pin]) for pin in order]
    fastest, slowest = study.extremes(edges)
    assert (fastest.pin, slowest.pin) == ("A0", "S")


def test_extremes_of_equals_take_the_first():
    first, second = edge("A0", 1e-10), edge("A1", 1e-10)
    assert study.extremes([first, second]) == (first, first)


def test_extremes_of_nothing_fail():
    with pytest.raises(study.spice.MeasureError):
        study.extremes([])


# option d's widths
def test_line_width_by_hand():
    line = study.Line(0.3, 0.42, 0.84, 1.0e-15, 2.0e-15)
    assert line.width(1.5e-15) == pytest.approx(0.63)
    assert line.width(1.26e-15) == pytest.approx(0.53)       # 0.5292, to the 10 nm grid
    assert line.width(0.5e-15) == pytest.approx(0.42)
    assert line.width(3.0e-15) == pytest.approx(0.84)


def test_line_that_does_not_grow_fails():
    with pytest.raises(study.StudyError, match="does not grow"):
        study.Line(0.3, 0.42, 0.84, 2.0e-15, 2.0e-15).width(1.5e-15)


@pytest.mark.parametrize("width, length, fingers", [
    (0.55, 0.29, 1),          # one finger, under the n row's 0.555 um
    (0.56, 0.29, None),       # past the n row, and two of 0.28 um are under the models
    (0.84, 0.15, 2),
    (0.72, 0.17, None),       # two n fingers of 0.36 um are legal at this L, two p fingers are not
    (0.42, 0.41, 1),
])
def test_fingers(width, length, fingers):
    assert study.fingers_for(width, length) == fingers


# option d's pick among measured widths
TARGET = 1.48e-15


@pytest.mark.parametrize("candidates", [
    [(0.52, 1.52e-15), (0.53, 1.47e-15), (0.54, 1.51e-15)],
    [(0.54, 1.51e-15), (0.53, 1.47e-15), (0.52, 1.52e-15)],
])
def test_pick_takes_the_nearest_in_either_order(candidates):
    assert study.pick(candidates, TARGET, 0.44) == (0.53, False)


@pytest.mark.parametrize("candidates", [
    [(0.52, 1.40e-15), (0.53, 1.56e-15)],
    [(0.53, 1.56e-15), (0.52, 1.40e-15)],
])
def test_pick_of_a_tie_takes_the_narrower(candidates):
    assert study.pick(candidates, TARGET, 0.44) == (0.52, False)


@pytest.mark.parametrize("share, picked", [(0.019, 0.44), (0.021, None), (-0.021, None)])
def test_pick_at_the_floor_stops_the_sweep(share, picked):
    candidates = [(0.45, TARGET * (1 + 3 * share)), (0.44, TARGET * (1 + share))]
    assert study.pick(candidates, TARGET, 0.44) == (picked, True)


def test_pick_above_the_floor_goes_on():
    assert study.pick([(0.45, TARGET * 1.021), (0.44, TARGET * 1.05)], TARGET, 0.44) == (0.45, False)


def test_pick_of_nothing_fails():
    with pytest.raises(study.StudyError, match="no candidate width"):
        study.pick([], TARGET, 0.44)


@pytest.mark.parametrize("candidates", [[(0.53, math.nan)], [(0.53, None)], [(math.nan, 1.47e-15)], [(0.53, -1e-15)]])
def test_pick_of_an_unmeasured_candidate_fails(candidates):
    with pytest.raises(study.StudyError, match="not a measured positive number"):
        study.pick(candidates, TARGET, 0.44)


def test_width_floor_keeps_clear_of_the_leaky_ss_model():
    assert study.width_floor(0.15) == pytest.approx(0.44)
    assert study.width_floor(0.39) == pytest.approx(0.44)


# sizes of a point
def test_point_sizes_per_finger():
    point = study.replace(study.BASE, inv_wn=1.26, inv_wp=1.89, inv_fingers=3)
    sizes = point.sizes()
    assert (sizes["inv_wn"], sizes["inv_wp"], sizes["inv_fingers"]) == (0.42, 0.63, 3)


def test_point_off_the_grid_fails():
    with pytest.raises(study.StudyError, match="does not split into 2 fingers"):
        study.replace(study.BASE, inv_wn=0.725, inv_fingers=2).sizes()


def test_sweeps_have_six_points_each():
    points = study.sweeps()
    for option in "abc":
        assert len([point for point in points if point.option == option]) >= 6
    assert len({point.name for point in points}) == len(points)


# sign-off's report
def test_report_that_passes(cases):
    study.signed("bowl_ptm_1_c2", cases / "study_report_pass.json")


def test_report_with_a_drc_fault_is_a_miss(cases):
    with pytest.raises(study.Miss, match="li.3") as caught:
        study.signed("bowl_ptm_1_c2", cases / "study_report_drc.json")
    assert caught.value.status == "drc"


@pytest.mark.parametrize("case, message", [
    ("study_report_absent.json", "wrote no"),
    ("study_report_garbled.json", "can't be read"),
    ("study_report_no_lvs.json", "no lvs check"),
    ("study_report_lvs_only_tap.json", "no item of bowl_ptm_1_c2 in lvs"),
])
def test_unusable_report_fails(cases, case, message):
    with pytest.raises(study.StudyError, match=message):
        study.signed("bowl_ptm_1_c2", cases / case)


def test_one_line_of_a_router_message():
    problem = ("none of the 6 least demanding orders routes:\nn: Y invn VGND | A0 pass0n m pass1n A1\n"
               "p: Y invp VPWR | A1 pass1p m pass0p A0\n  net m: can't reach the gate at x = 0.660 um\n"
               "n: Y invn VGND | A1 pass1n m pass0n A0\np: Y invp VPWR | A0 pass0p m pass1p A1\n  net S: clashes")
    assert study.one_line(problem) == "6 orders fail, the first with net m: can't reach the gate at x = 0.660 um"


# the table
def table_rows(points=6):
    """A small table in the form that study.read gives."""
    found = []
    for option, count in (("base", 1), ("a", points), ("b", points), ("c", points), ("d", points)):
        for index in range(count):
            for corner in study.CORNERS:
                found.append({"option": option, "point": str(index if option == "base" else index + 1),
                              "corner": corner, "status": "ok", "s_gate_ff": 1.48, "s_cap_ff": 2.3, "fastest_ps": 180.0,
                              "slowest_ps": 280.0, "message": ""})
    return found


def test_table_with_six_points_passes():
    assert study.check_table(table_rows())


def test_table_with_five_points_fails():
    with pytest.raises(study.StudyError, match="5 measured points"):
        study.check_table(table_rows(5))


def test_table_with_a_miss_among_six_points_fails():
    rows = table_rows()
    for row in rows:
        if row["option"] == "b" and row["point"] == "4":
            row["status"], row["message"] = "no route", "7 sites: 6 orders fail"
    with pytest.raises(study.StudyError, match="option b has 5 measured points"):
        study.check_table(rows)


def test_table_without_an_option_at_one_corner_fails():
    rows = [row for row in table_rows() if not (row["option"] == "c" and row["corner"] == "ss")]
    with pytest.raises(study.StudyError, match="option c has 0 measured points at ss"):
        study.check_table(rows)


@pytest.mark.parametrize("share, passes", [(0.019, True), (0.021, False), (-0.021, False)])
def test_table_holds_option_d_to_its_rule(share, passes):
    rows = table_rows()
    later = next(row for row in rows if row["option"] == "d" and row["point"] == "3" and row["corner"] == "tt")
    later["s_gate_ff"] = 1.48 * (1 + share)
    if passes:
        assert study.check_table(rows)
    else:
        with pytest.raises(study.StudyError, match="option d, point 3"):
            study.check_table(rows)


def test_table_with_option_d_capacitance_missing_fails():
    rows = table_rows()
    next(row for row in rows if row["option"] == "d" and row["point"] == "2" and row["corner"] == "tt")["s_gate_ff"] = ""
    with pytest.raises(study.StudyError, match="not measured"):
        study.check_table(rows)


def written(tmp_path, change):
    lines = TABLE.read_text().splitlines()
    header = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    lines[header + 1] = change(lines[header + 1])
    path = tmp_path / "study.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="make study"):
        study.read(tmp_path / "study.csv")


def test_garbled_number_fails(tmp_path):
    path = written(tmp_path, lambda line: line.replace(",ok,", ",ok,x", 1))
    with pytest.raises(study.StudyError, match="s_gate_ff 'x"):
        study.read(path)


def test_short_row_fails(tmp_path):
    path = written(tmp_path, lambda line: line.rsplit(",", 2)[0])
    with pytest.raises(study.StudyError, match="fields"):
        study.read(path)


# the committed table, as `make study` wrote it
def test_committed_table_holds_every_option_at_both_corners():
    table = study.read(TABLE)
    assert study.check_table(table)


def test_committed_areas_by_hand():
    for row in study.read(TABLE):
        if row["status"] == "ok":
            assert row["area_um2"] == pytest.approx(int(row["sites"]) * 0.46 * 2.38, abs=1e-4), row["variant"]
    base = next(row for row in study.read(TABLE) if row["option"] == "base")
    assert base["area_um2"] == pytest.approx(7 * template.SITE * template.HEIGHT / 1e6)
