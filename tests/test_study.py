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
    with pytest.raises(study.spice.MeasureError, match="no A0 source"):
        study.charge_capacitance(np.linspace(0, 2e-9, 11), {}, 1.8, "A0")


# the copies that measure each pin
def test_select_pins_switch_as_a_pair():
    for pin, other in (("S", "S_N"), ("S_N", "S")):
        states = study.capacitance_states(pin)
        assert all(state[pin] == "rise" and state[other] == "fall" for state in states)
        assert sorted((state["A0"], state["A1"]) for state in states) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_a0_rises_in_each_legal_state():
    states = study.capacitance_states("A0")
    assert all(state["A0"] == "rise" and state["S"] == 1 - state["S_N"] for state in states)
    assert sorted((state["S"], state["A1"]) for state in states) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_capacitance_of_an_unknown_pin_fails():
    with pytest.raises(study.StudyError, match="no capacitance copies for pin Y"):
        study.capacitance_states("Y")


def test_capacitance_lines_name_each_pins_sources():
    ports = ["A0", "A1", "S", "S_N", "Y", "VPWR", "VGND", "VPB", "VNB"]
    lines, vectors = study.capacitance_lines("bowl_ptm_1_base", ports, 1.8, "cap", study.CAP_PINS)
    assert vectors == {"S": [f"i(vcap{index}_s)" for index in range(4)],
                       "S_N": [f"i(vcapn{index}_sn)" for index in range(4)],
                       "A0": [f"i(vcapa{index}_a0)" for index in range(4)]}
    sources = {line.split()[0]: line.split(None, 3)[3] for line in lines if line.startswith("v")}
    assert sources["vcapn0_sn"].startswith("pwl(0 0 ") and sources["vcapn0_s"].startswith("pwl(0 1.8 ")
    assert sources["vcapa2_a0"].startswith("pwl(0 0 ")
    assert (float(sources["vcapa2_s"]), float(sources["vcapa2_sn"])) == (1.8, 0.0)
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == 12 and len(set(instances)) == 12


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


# finger counts, a width just inside and just past each row and model limit
@pytest.mark.parametrize("kind, width, length, count", [
    ("nfet_01v8", 0.555, 0.29, 1),          # the n row's most
    ("nfet_01v8", 0.72, 0.18, 2),           # two of 0.36 um, legal up to L 0.18 um
    ("nfet_01v8", 0.84, 0.19, 2),           # two of 0.42 um, legal at any L
    ("nfet_01v8", 1.665, 0.15, 3),          # three of the row's most
    ("pfet_01v8_hvt", 0.785, 0.17, 1),      # the p row's most
    ("pfet_01v8_hvt", 0.84, 0.17, 2),
    ("pfet_01v8_hvt", 1.57, 0.17, 2),
    ("pfet_01v8_hvt", 1.575, 0.17, 3),
    ("pfet_01v8_hvt", 2.355, 0.17, 3),      # three of the row's most
    ("pfet_01v8_hvt", 0.42, 0.39, 1),       # the models' least
])
def test_fingers(kind, width, length, count):
    assert study.fingers(kind, width, length) == count


@pytest.mark.parametrize("kind, width, length, message", [
    ("nfet_01v8", 0.56, 0.29, "one finger: 0.56 um passes the n row's 0.555 um; 2 fingers: .* outside the models"),
    ("nfet_01v8", 0.72, 0.185, "2 fingers: .* where the models stop at L = 0.18 um"),
    ("nfet_01v8", 0.83, 0.19, "2 fingers: nfet_01v8 W = 0.415 um is narrower than 0.42 um"),
    ("nfet_01v8", 0.71, 0.17, "2 fingers: nfet_01v8 W = 0.355 um is outside the models"),
    ("nfet_01v8", 1.68, 0.15, "3 fingers: 0.56 um passes the n row's 0.555 um"),
    ("pfet_01v8_hvt", 0.415, 0.39, "one finger: pfet_01v8_hvt W = 0.415 um is outside the models"),
    ("pfet_01v8_hvt", 0.79, 0.17, "one finger: 0.79 um passes the p row's 0.785 um; 2 fingers: .* outside the models"),
    ("pfet_01v8_hvt", 2.37, 0.17, "3 fingers: 0.79 um passes the p row's 0.785 um"),
    ("pfet_01v8_hvt", 0.985, 0.17, "one finger: .* passes the p row's .* 2 fingers: off the 5 nm grid"),
])
def test_width_that_splits_into_no_fingers_fails(kind, width, length, message):
    with pytest.raises(study.SplitError, match=message):
        study.fingers(kind, width, length)


def test_fingers_of_an_unknown_kind_fail():
    with pytest.raises(study.SplitError, match="unknown device kind 'nfet_nokit'"):
        study.fingers("nfet_nokit", 0.5, 0.15)


def test_pass_fingers_may_differ_between_the_rows():
    assert study.pass_fingers(0.555, 0.99, 0.17) == (1, 2)
    assert study.pass_fingers(0.84, 0.84, 0.15) == (2, 2)


def test_held_nfet_is_the_n_rows_most():
    assert study.D_HELD_N == pytest.approx(0.555)
    assert study.fingers("nfet_01v8", study.D_HELD_N, 0.27) == 1
    with pytest.raises(study.SplitError):
        study.fingers("nfet_01v8", study.D_HELD_N + 0.005, 0.27)


def test_first_point_has_two_fingers_in_each_row():
    first = study.d_first()
    assert (first.pass_wn, first.pass_wp, first.pass_fingers_n, first.pass_fingers_p) == (0.84, 0.84, 2, 2)


# option d's plan at one L, on lines that rise 1 fF per um from 1 fF (equal widths) and 1.1 fF (nfet held) at 0.44 um
def lines(length=0.29):
    equal = study.Line(length, 0.44, 0.84, 1.0e-15, 1.4e-15)
    unequal = study.Line(length, 0.44, 1.68, 1.1e-15, 2.34e-15)
    return equal, unequal


def test_plan_keeps_equal_widths_that_fit_one_n_finger():
    plan = study.d_plan(*lines(), 1.11e-15)
    assert plan.held is None and plan.line.width(1.11e-15) == pytest.approx(0.55)
    assert plan.widths(0.55) == (0.55, 0.55) and plan.fingers(0.55) == (1, 1)


def test_plan_holds_the_nfet_where_equal_widths_pass_the_n_row():
    plan = study.d_plan(*lines(0.19), 1.12e-15)
    assert plan.held == pytest.approx(0.555)
    assert plan.line.width(1.65e-15) == pytest.approx(0.99)
    assert plan.widths(0.99) == (study.D_HELD_N, 0.99) and plan.fingers(0.99) == (1, 2)
    assert plan.sized(0.99).pass_wn == study.D_HELD_N and plan.sized(0.99).pass_wp == 0.99


def test_equal_plan_refuses_a_width_that_splits_into_no_fingers():
    plan = study.d_plan(*lines(0.17), 1.11e-15)
    with pytest.raises(study.SplitError, match="passes the n row.* 2 fingers: nfet_01v8 W = 0.28 um is outside"):
        plan.fingers(0.56)


# Up to L 0.18 um the models take an nfet finger down to 0.36 um, so equal widths past the n row's 0.555 um
# split into two n fingers while the pfet may stay in one
def test_equal_plan_splits_the_nfet_into_two_fingers_at_l_017():
    plan = study.d_plan(*lines(0.17), 1.33e-15)
    assert plan.held is None and plan.line.width(1.33e-15) == pytest.approx(0.77)
    assert plan.widths(0.77) == (0.77, 0.77) and plan.fingers(0.77) == (2, 1)
    assert plan.fingers(0.84) == (2, 2)
    point = plan.sized(0.77)
    assert (point.pass_wn, point.pass_wp, point.pass_l) == (0.77, 0.77, 0.17)


@pytest.mark.parametrize("length, held", [(0.17, None), (0.18, None), (0.185, study.D_HELD_N), (0.19, study.D_HELD_N)])
def test_plan_holds_the_nfet_just_past_the_models_narrow_limit(length, held):
    plan = study.d_plan(*lines(length), 1.33e-15)
    assert plan.held == held
    if held is None:
        assert plan.fingers(0.77) == (2, 1)
    else:
        assert plan.widths(0.99) == (study.D_HELD_N, 0.99) and plan.fingers(0.99) == (1, 2)
        with pytest.raises(study.SplitError, match="narrower than 0.42 um"):
            study.pass_fingers(0.77, 0.77, length)


def test_plan_holds_the_nfet_where_the_equal_width_is_under_two_of_the_models_least():
    # 0.70 um at L 0.17 um is two n fingers of 0.35 um, under the models' 0.36 um
    plan = study.d_plan(*lines(0.17), 1.26e-15)
    assert plan.held == pytest.approx(study.D_HELD_N)


def test_plan_candidates_stay_on_the_line():
    equal, _ = lines()
    assert study.Plan(0.29, equal).candidates(1.11e-15) == [0.54, 0.55, 0.56]
    assert study.Plan(0.29, equal).candidates(0.9e-15) == [0.44, 0.45]


@pytest.mark.parametrize("measured", [
    [(0.54, 1.09e-15), (0.55, 1.105e-15), (0.56, 1.111e-15)],
    [(0.56, 1.111e-15), (0.55, 1.105e-15), (0.54, 1.09e-15)],
])
def test_choice_passes_over_a_width_that_does_not_split(measured):
    plan = study.d_plan(*lines(), 1.11e-15)
    assert study.d_choice(plan, measured, 1.111e-15) == (0.55, False, "")


@pytest.mark.parametrize("measured", [
    [(0.76, 1.32e-15), (0.77, 1.331e-15), (0.78, 1.34e-15)],
    [(0.78, 1.34e-15), (0.77, 1.331e-15), (0.76, 1.32e-15)],
])
def test_choice_of_equal_widths_in_two_n_fingers_in_either_order(measured):
    plan = study.d_plan(*lines(0.17), 1.33e-15)
    assert study.d_choice(plan, measured, 1.331e-15) == (0.77, False, "")


# 0.70 and 0.71 um are two n fingers under 0.36 um at L 0.17 um, 0.72 um is two of 0.36 um
@pytest.mark.parametrize("measured", [
    [(0.70, 1.26e-15), (0.71, 1.27e-15), (0.72, 1.28e-15)],
    [(0.72, 1.28e-15), (0.71, 1.27e-15), (0.70, 1.26e-15)],
])
def test_choice_passes_over_two_n_fingers_under_the_models_least(measured):
    plan = study.Plan(0.17, lines(0.17)[0])
    assert study.d_choice(plan, measured, 1.26e-15) == (0.72, False, "")
    assert plan.fingers(0.72) == (2, 1)


def test_choice_with_no_width_that_splits_is_a_miss_at_the_nearest():
    plan = study.d_plan(*lines(0.17), 1.11e-15)
    width, stops, refusal = study.d_choice(plan, [(0.57, 1.13e-15), (0.56, 1.11e-15)], 1.11e-15)
    assert (width, stops) == (0.56, False)
    assert "0.56 um passes the n row's 0.555 um" in refusal


def test_choice_with_nothing_measured_fails():
    with pytest.raises(study.StudyError, match="no candidate width"):
        study.d_choice(study.d_plan(*lines(), 1.11e-15), [], 1.11e-15)


def test_choice_at_the_floor_stops():
    plan = study.d_plan(*lines(0.39), 0.9e-15)
    assert study.d_choice(plan, [(0.44, 1.0e-15), (0.45, 1.01e-15)], 1.0e-15) == (0.44, True, "")
    assert study.d_choice(plan, [(0.44, 1.03e-15), (0.45, 1.04e-15)], 1.0e-15) == (None, True, "")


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


def test_point_sizes_with_more_p_fingers_than_n():
    point = study.replace(study.BASE, pass_wn=0.555, pass_wp=0.99, pass_fingers_p=2)
    sizes = point.sizes()
    assert (sizes["pass_wn"], sizes["pass_fingers_n"], sizes["pass_wp"], sizes["pass_fingers_p"]) == (0.555, 1, 0.495, 2)
    cell = study.variant(point)
    assert [(device.name, device.w, device.nf) for device in cell.devices[:4]] == [
        ("pass0n", 0.555, 1), ("pass0p", 0.495, 2), ("pass1n", 0.555, 1), ("pass1p", 0.495, 2)]


def test_point_sizes_with_more_n_fingers_than_p():
    point = study.replace(study.BASE, pass_wn=0.77, pass_wp=0.77, pass_l=0.17, pass_fingers_n=2)
    cell = study.variant(point)
    assert [(device.name, device.w, device.nf) for device in cell.devices[:4]] == [
        ("pass0n", 0.385, 2), ("pass0p", 0.77, 1), ("pass1n", 0.385, 2), ("pass1p", 0.77, 1)]


def test_point_off_the_grid_fails():
    with pytest.raises(study.StudyError, match="does not split into 2 fingers"):
        study.replace(study.BASE, inv_wn=0.725, inv_fingers=2).sizes()


def test_sweeps_have_six_points_each():
    points = study.sweeps()
    for option in "abc":
        assert len([point for point in points if point.option == option]) >= 6
    assert len({point.name for point in points}) == len(points)


def test_option_a_starts_at_the_narrowest_inverter():
    first = next(point for point in study.sweeps() if point.option == "a")
    assert (first.name, first.inv_wn, first.inv_wp, first.inv_fingers, first.sites) == ("bowl_ptm_1_a1", 0.36, 0.54, 1, 7)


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


def written(tmp_path, cases, change):
    """tests/cases/study_table.csv with its first row changed."""
    lines = (cases / "study_table.csv").read_text().splitlines()
    header = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    lines[header + 1] = change(lines[header + 1])
    path = tmp_path / "study.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_case_is_read(cases):
    table = study.read(cases / "study_table.csv")
    assert [(row["option"], row["corner"], row["status"]) for row in table] == [
        ("base", "tt", "ok"), ("base", "ss", "ok"), ("d", "tt", "no order"), ("d", "ss", "no order")]
    assert [(row["sites"], row["pass_fingers_n"], row["pass_fingers_p"], row["inv_fingers"]) for row in table] == [
        (7, 1, 1, 1), (7, 1, 1, 1), ("", 1, 2, 1), ("", 1, 2, 1)]
    assert (table[0]["s_cap_ff"], table[0]["s_n_cap_ff"], table[0]["a0_cap_ff"]) == (1.1135, 1.0912, 1.427)


def test_missing_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="make study"):
        study.read(tmp_path / "study.csv")


def test_garbled_number_fails(tmp_path, cases):
    path = written(tmp_path, cases, lambda line: line.replace(",ok,", ",ok,x", 1))
    with pytest.raises(study.StudyError, match="s_gate_ff 'x"):
        study.read(path)


def test_short_row_fails(tmp_path, cases):
    path = written(tmp_path, cases, lambda line: line.rsplit(",", 2)[0])
    with pytest.raises(study.StudyError, match="fields"):
        study.read(path)


@pytest.mark.parametrize("column", ["s_n_cap_ff", "a0_cap_ff"])
def test_garbled_pin_capacitance_fails(tmp_path, cases, column):
    position = study.COLUMNS.index(column)

    def garble(line):
        fields = line.split(",")
        fields[position] = "1.09fF"
        return ",".join(fields)
    with pytest.raises(study.StudyError, match=f"{column} '1.09fF' is not a number"):
        study.read(written(tmp_path, cases, garble))


def test_table_of_the_old_columns_fails(tmp_path, cases):
    text = (cases / "study_table.csv").read_text().replace("pass_fingers_n,pass_fingers_p,", "pass_fingers,")
    path = tmp_path / "study.csv"
    path.write_text(text)
    with pytest.raises(study.StudyError, match="missing pass_fingers_n, pass_fingers_p, unknown pass_fingers; "
                                               "`make study` writes the table anew"):
        study.read(path)


# the spread against the two delays, each rounded to 0.1 ps
def test_spread_off_its_delays_fails(cases):
    with pytest.raises(study.StudyError, match=r"row 2: spread_ps 91.4 is not slowest_ps less fastest_ps \(91.2\)"):
        study.read(cases / "study_spread_off.csv")


@pytest.mark.parametrize("spread, passes", [("91.3", True), ("91.1", True), ("91.31", False), ("91.09", False)])
def test_spread_within_the_rounding(tmp_path, cases, spread, passes):
    path = written(tmp_path, cases, lambda line: line.replace(",91.2,", f",{spread},"))
    if passes:
        assert study.read(path)[0]["spread_ps"] == float(spread)
    else:
        with pytest.raises(study.StudyError, match="to within 0.1 ps"):
            study.read(path)


# the table as written
ORDER_MESSAGE = "bowl_ptm_1_d2: an open order needs as many n as p fingers (3 and 5)"


def outcome(point, status="ok"):
    edge = SimpleNamespace(pin="A0", delay=185.04e-12, side={"A1": 0, "S": 0, "S_N": 1}, input_edge="rise", output="Y",
                           output_rose=False)
    slow = SimpleNamespace(pin="S", delay=276.23e-12, side={"A0": 0, "A1": 1}, input_edge="fall", output="Y",
                           output_rose=True)
    found = study.Outcome(point, sites=7, area=7.6636, status=status, gate=0.6821e-15)
    if status == "ok":
        found.corners = {corner: {"fastest": edge, "slowest": slow,
                                  "capacitance": {"S": 1.1135e-15, "S_N": 1.0912e-15, "A0": 1.427e-15}}
                         for corner in study.CORNERS}
    else:
        found.message = "7 sites: the order search: " + ORDER_MESSAGE
    return found


def test_table_is_read_as_written(tmp_path):
    held = study.replace(study.BASE, option="d", index=2, swept=0.17, pass_wn=0.555, pass_wp=0.99, pass_l=0.17,
                         pass_fingers_p=2)
    path = study.write(tmp_path / "study.csv", "python3 -m bowl.study", 53.13e-12,
                       study.rows([outcome(study.BASE), outcome(held, "no order")]), made="now", revision="abc")
    table = study.read(path)
    base, miss = table[0], table[2]
    assert (base["s_cap_ff"], base["s_n_cap_ff"], base["a0_cap_ff"], base["spread_ps"]) == (1.1135, 1.0912, 1.427, 91.2)
    assert (miss["pass_wn"], miss["pass_wp"], miss["pass_fingers_n"], miss["pass_fingers_p"]) == (0.555, 0.99, 1, 2)
    assert miss["status"] == "no order" and miss["s_n_cap_ff"] == "" and miss["sites"] == ""
    assert (base["sites"], base["inv_fingers"]) == (7, 1)


@pytest.mark.parametrize("status", study.STATUSES)
def test_every_status_is_read_as_written(tmp_path, status):
    path = study.write(tmp_path / "study.csv", "python3 -m bowl.study", 53.13e-12,
                       study.rows([outcome(study.replace(study.BASE, option="d", index=2), status)]), made="now",
                       revision="abc")
    assert [row["status"] for row in study.read(path)] == [status, status]


def test_point_with_no_finger_split_is_a_status_that_reads():
    found = study.run_d_point((study.BASE, 53.13e-12, None, "nfet_01v8 W 0.7 um at L 0.19 um fits no finger count"))
    assert found.status == "no finger split" and found.status in study.STATUSES


@pytest.mark.parametrize("case, message", [
    ("study_status_unknown.csv", "row 2: status 'passed' is none that the study writes"),
    ("study_sites_fraction.csv", "row 2: sites '7.5' is not a positive whole number"),
    ("study_sites_zero.csv", "row 3: sites '0' is not a positive whole number"),
    ("study_sites_empty.csv", "row 2: sites '' is not a positive whole number"),
    ("study_fingers_n.csv", "row 2: pass_fingers_n 'two' is not a positive whole number"),
    ("study_fingers_p.csv", "row 4: pass_fingers_p '0' is not a positive whole number"),
    ("study_inv_fingers.csv", r"row 3: inv_fingers '1\.0' is not a positive whole number"),
    ("study_miss_sites.csv", r"row 5 is a miss \(no order\) with sites '7'"),
])
def test_garbled_status_sites_or_fingers_fail(cases, case, message):
    with pytest.raises(study.StudyError, match=message):
        study.read(cases / case)


def test_header_names_each_capacitance_column(tmp_path):
    path = study.write(tmp_path / "study.csv", "python3 -m bowl.study", 53.13e-12, [], made="now", revision="abc")
    comments = [line for line in path.read_text().splitlines() if line.startswith("#")]
    for column in ("s_cap_ff", "s_n_cap_ff", "a0_cap_ff", "s_gate_ff"):
        assert sum(line.startswith(f"# {column}:") for line in comments) == 1, column
    assert any("0.555 um" in line for line in comments)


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
