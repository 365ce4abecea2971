import contextlib
import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from bowl import characterise, describe, expression, liberty, spice
from conftest import ROOT

CELLS = Path(__file__).resolve().parent.parent / "cells"
NS = 1e-9
VDD = 1.8
GRID = ([0.01, 0.1, 1.0], [0.0005, 0.005, 0.05])
EXPECTED = np.full((3, 3), 30e-12)

PTM_SIDES = {
    "A0": [{"A1": 0, "S": 0, "S_N": 1}, {"A1": 1, "S": 0, "S_N": 1}],
    "A1": [{"A0": 0, "S": 1, "S_N": 0}, {"A0": 1, "S": 1, "S_N": 0}],
    "S": [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}],
}


@pytest.fixture(scope="module")
def ptm():
    return describe.load(CELLS / "bowl_ptm_1.py")


@pytest.fixture(scope="module")
def dly():
    return describe.load(CELLS / "bowl_dly_1.py")


# arcs from the function
def test_ptm_pairs(ptm):
    assert characterise.pairs(ptm) == {"S_N": "S"}


def test_ptm_arcs(ptm):
    found = {(arc.pin, arc.sense): arc for arc in characterise.arcs(ptm)}
    assert set(found) == {("A0", "negative_unate"), ("A1", "negative_unate"), ("S", "negative_unate"),
                          ("S", "positive_unate")}
    assert found["A0", "negative_unate"].moved == ("A0",)
    assert found["A0", "negative_unate"].sides == PTM_SIDES["A0"]
    assert found["A1", "negative_unate"].moved == ("A1",)
    assert found["A1", "negative_unate"].sides == PTM_SIDES["A1"]
    assert found["S", "negative_unate"].moved == ("S", "S_N")
    assert found["S", "negative_unate"].sides == [{"A0": 0, "A1": 1}]
    assert found["S", "positive_unate"].moved == ("S", "S_N")
    assert found["S", "positive_unate"].sides == [{"A0": 1, "A1": 0}]
    assert all(arc.output == "Y" for arc in found.values())


def test_dly_arcs(dly):
    assert characterise.pairs(dly) == {}
    found = characterise.arcs(dly)
    assert [(arc.pin, arc.moved, arc.output, arc.sense, arc.sides) for arc in found] == [
        ("A", ("A",), "Y", "negative_unate", [{}])]


def test_no_pair_without_a_legal_expression(ptm):
    loose = dataclasses.replace(ptm, legal="")
    assert characterise.pairs(loose) == {}
    pins = {arc.pin for arc in characterise.arcs(loose)}
    assert pins == {"A0", "A1", "S"}
    # S_N is not read by the function, so it still has no arc, but every arc now sees it at either value
    for arc in characterise.arcs(loose):
        assert arc.moved == (arc.pin,)
        assert {side["S_N"] for side in arc.sides} == {0, 1}
        assert len(arc.sides) == (4 if arc.pin in ("A0", "A1") else 2)


def test_plan_sides_follow_the_arcs(ptm):
    jobs = characterise.plan(ptm, "tt", GRID, EXPECTED)
    timing = {job[4][0]: job[4] for job in jobs if job[0] == "timing"}
    assert {pin: extra[2] for pin, extra in timing.items()} == PTM_SIDES
    assert timing["S"][1] == ("S", "S_N")
    groups = next(job[4][0] for job in jobs if job[0] == "charge")
    assert [moved for moved, _ in groups] == [("A0",)] * 4 + [("A1",)] * 4 + [("S", "S_N")] * 4
    legal = next(job[4] for job in jobs if job[0] == "leakage")
    assert legal == expression.states(ptm.inputs, "S ^ S_N")


# worst side state
FAST = (1e-10, 9e-11, 3e-14, False)
SLOW = (2e-10, 4e-11, 1e-14, False)


@pytest.mark.parametrize("values", [[FAST, SLOW], [SLOW, FAST]])
def test_slowest_keeps_its_own_transition_and_energy(values):
    assert characterise.slowest(values) == SLOW


def test_slowest_of_nothing():
    with pytest.raises(spice.MeasureError):
        characterise.slowest([])


# timing measurement on drawn waves
BACK = 2 * NS
STOP = 4 * NS
LOAD = 0.002
INPUT = [(0, 0), (0.2, 0), (0.3, VDD), (2.0, VDD), (2.1, 0), (4, 0)]
OUTPUT = [(0, VDD), (0.25, VDD), (0.45, 0), (2.05, 0), (2.25, VDD), (4, VDD)]
SUPPLY = [(0, 0), (0.25, 0), (0.35, -1e-3), (0.45, 0), (2.05, 0), (2.15, -2e-3), (2.25, 0), (4, 0)]


def drawn(time, points):
    moments, values = zip(*points)
    return np.interp(time, [moment * NS for moment in moments], values)


def dly_timing(cell, output):
    time = np.linspace(0, STOP, 4001)
    waves = {"v(in0_A)": drawn(time, INPUT), "v(out0_Y)": drawn(time, output), "i(vdd0)": drawn(time, SUPPLY)}
    return characterise.measure_timing(time, waves, list(waves), [(0, 0, 0)], cell, "A", ("A",), [{}], VDD,
                                       [LOAD], BACK, STOP)


def test_measure_timing(dly):
    found = dly_timing(dly, OUTPUT)
    rise, fall = found[0, 0, 0]["Y"]["rise"], found[0, 0, 0]["Y"]["fall"]
    load_energy = LOAD * 1e-12 * VDD ** 2
    # triangles of 1 mA and 2 mA peak over 0.2 ns; the supply charges the load only as Y rises
    assert rise == pytest.approx((0.1 * NS, 0.12 * NS, VDD * 1e-13, False), rel=1e-6, abs=0)
    assert fall == pytest.approx((0.1 * NS, 0.12 * NS, VDD * 2e-13 - load_energy, True), rel=1e-6, abs=0)


def test_measure_timing_two_outputs_share_the_edge():
    cell = describe.load(ROOT / "cells" / "bowl_xor2dr_1.py")
    time = np.linspace(0, STOP, 4001)
    falling = [(moment, VDD - volts) for moment, volts in OUTPUT]
    # with A = 1, X falls and X_N rises as B rises
    waves = {"v(in0_B)": drawn(time, INPUT), "v(out0_X)": drawn(time, OUTPUT), "v(out0_X_N)": drawn(time, falling),
             "i(vdd0)": drawn(time, SUPPLY)}
    found = characterise.measure_timing(time, waves, list(waves), [(0, 0, 0)], cell, "B", ("B", "B_N"),
                                        [{"A": 1, "A_N": 0}], VDD, [LOAD], BACK, STOP)[0, 0, 0]
    load_energy = LOAD * 1e-12 * VDD ** 2
    for output in ("X", "X_N"):
        assert found[output]["rise"][2] == pytest.approx(VDD * 1e-13 - load_energy, rel=1e-6, abs=0)
        assert found[output]["fall"][2] == pytest.approx(VDD * 2e-13 - load_energy, rel=1e-6, abs=0)
    assert found["X"]["rise"][3] is False and found["X_N"]["rise"][3] is True


@pytest.mark.parametrize("output, words", [
    ([(0, VDD), (0.25, VDD), (2.5, 0), (4, 0)], "does not settle after A rises"),
    ([(0, VDD), (0.25, VDD), (0.45, 0.3), (2.05, 0.3), (2.25, VDD), (4, VDD)], "does not settle after A rises"),
    ([(0, VDD), (0.25, VDD), (0.45, 0), (4, 0)], "does not settle after A falls"),
    ([(0, VDD), (0.25, VDD), (0.45, 0), (2.05, 0), (2.25, 1.5), (4, 1.5)], "does not settle after A falls"),
    ([(0, 1.0), (0.25, 1.0), (0.45, 0), (2.05, 0), (2.25, VDD), (4, VDD)], "not at its rail before A rises"),
])
def test_measure_timing_output_off_its_rail(dly, output, words):
    with pytest.raises(spice.MeasureError, match=words):
        dly_timing(dly, output)


# step ceiling and settling
PS = 1e-12


def test_ceiling_from_the_input_ramp():
    # a 10 ps slew is a ramp of 16.7 ps, and half of that is under a fifth of 50 ps
    assert characterise.ceiling([10 * PS, 100 * PS], [50 * PS]) == pytest.approx(10 * PS / 0.6 / 2, rel=1e-9, abs=0)


def test_ceiling_from_the_output_transition():
    assert characterise.ceiling([100 * PS], [25 * PS, 60 * PS]) == pytest.approx(5 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("slews, transitions", [([10 * PS, 30 * PS], [40 * PS, 20 * PS]),
                                                ([30 * PS, 10 * PS], [20 * PS, 40 * PS])])
def test_ceiling_takes_the_fastest_in_either_order(slews, transitions):
    assert characterise.ceiling(slews, transitions) == pytest.approx(4 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("slew, transition, step", [(12.0, 50.0, 10.0), (11.9, 50.0, 11.9 / 1.2),
                                                    (100.0, 50.0, 10.0), (100.0, 49.9, 9.98)])
def test_ceiling_either_side_of_its_cap(slew, transition, step):
    assert characterise.ceiling([slew * PS], [transition * PS]) == pytest.approx(step * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("slews, transitions", [([], [20 * PS]), ([10 * PS], []), ([10 * PS], [0.0]),
                                                ([-10 * PS], [20 * PS]), ([10 * PS], [float("nan")])])
def test_ceiling_without_a_sound_edge_fails(slews, transitions):
    with pytest.raises(spice.MeasureError):
        characterise.ceiling(slews, transitions)


@pytest.mark.parametrize("loads, settling", [([0.0005, 0.01], 3e-9), ([0.0005, 0.02], 3e-9), ([0.021], 3.15e-9),
                                             ([0.05, 0.1], 15e-9)])
def test_settle_in_proportion_to_the_heaviest_load(loads, settling):
    assert characterise.settle(loads, [0.0005, 0.02, 0.1]) == pytest.approx(settling, rel=1e-9, abs=0)


@pytest.mark.parametrize("measured, step", [(21e-12, None), (20.9e-12, 4.18e-12), (10e-12, 2e-12)])
def test_finer_step_only_past_the_surprise(measured, step):
    found = characterise.finer_step([100 * PS], measured, 23.3e-12, 4.66e-12)
    assert found == (None if step is None else pytest.approx(step, rel=1e-9, abs=0))


def test_no_finer_step_when_the_ramp_already_sets_it():
    assert characterise.finer_step([5 * PS], 20.9e-12, 23.3e-12, 5 * PS / 0.6 / 2) is None


def deck_of(transitions):
    """A stand-in for a deck's run: it gives the next of `transitions` as its one output transition, and notes
    the step of each run."""
    steps = []

    def simulate(step):
        steps.append(step)
        return {(0, 0, 0): {"Y": {"rise": (1e-10, transitions[len(steps) - 1], 1e-15, True)}}}
    return simulate, steps


def test_refined_runs_again_once_for_a_sharp_output():
    simulate, steps = deck_of([10e-12, 10e-12])
    found = characterise.refined(simulate, [100 * PS], 23.3e-12, 4.66e-12)
    assert steps == [4.66e-12, pytest.approx(2e-12, rel=1e-9, abs=0)]
    assert found[0, 0, 0]["Y"]["rise"][1] == 10e-12


def test_refined_keeps_a_run_as_expected():
    simulate, steps = deck_of([23e-12])
    characterise.refined(simulate, [100 * PS], 23.3e-12, 4.66e-12)
    assert steps == [4.66e-12]


def test_refined_stops_after_its_reruns():
    # every run comes out sharper than the one before, so the step never settles
    sharper = [20e-12 / 2 ** count for count in range(characterise.RERUNS + 2)]
    simulate, steps = deck_of(sharper)
    with pytest.raises(spice.MeasureError, match="still sharper"):
        characterise.refined(simulate, [100 * PS], 23.3e-12, 4.66e-12)
    assert len(steps) == characterise.RERUNS + 1


def test_fastest_transition_of_a_deck():
    found = {(0, 0, 0): {"Y": {"rise": (1e-10, 30e-12, 1e-15, False), "fall": (1e-10, 20e-12, 1e-15, True)}},
             (1, 0, 0): {"X": {"rise": (1e-10, 25e-12, 1e-15, True)}}}
    assert characterise.fastest_transition(found) == 20e-12
    with pytest.raises(spice.MeasureError):
        characterise.fastest_transition({(0, 0, 0): {}})


def test_plan_splits_the_loads(ptm):
    expected = np.array([[30e-12, 60e-12, 200e-12]] * 3)
    jobs = [job for job in characterise.plan(ptm, "tt", GRID, expected) if job[0] == "timing"]
    assert [(job[4][0], job[4][4], job[4][5]) for job in jobs] == [
        (pin, loads, first) for pin in ("A0", "A1", "S") for loads, first in (([0.0005], 0), ([0.005, 0.05], 1))]
    light, heavy = jobs[:2]
    assert light[4][6] == pytest.approx(6 * PS, rel=1e-9, abs=0)
    assert heavy[4][6] == pytest.approx(10 * PS / 0.6 / 2, rel=1e-9, abs=0)
    assert (light[4][7], heavy[4][7]) == (3e-9, 15e-9)
    assert (light[4][8], heavy[4][8]) == (30e-12, 60e-12)


def test_expected_transitions_from_the_committed_view(dly, tmp_path, monkeypatch):
    slews, loads = [0.01, 0.1], [0.0005, 0.005]
    row = ", ".join(f"{value:.10f}" for value in slews)
    column = ", ".join(f"{value:.10f}" for value in loads)
    table = """                {kind} ("bowl_delay") {{
                    index_1 ("{row}");
                    index_2 ("{column}");
                    values ( \\
                        "{first}", \\
                        "{second}" \\
                    );
                }}"""
    text = "\n".join(['library ("bowl__tt_025C_1v80") {', '    cell ("bowl_dly_1") {',
                      table.format(kind="rise_transition", row=row, column=column, first="0.03, 0.05", second="0.04, 0.06"),
                      table.format(kind="fall_transition", row=row, column=column, first="0.02, 0.07", second="0.05, 0.01"),
                      "    }", "}"])
    (tmp_path / "bowl__tt_025C_1v80.lib").write_text(text + "\n")
    monkeypatch.setattr(characterise, "VIEWS", tmp_path)
    found = characterise.expected_transitions(dly, "tt", (slews, loads))
    assert found == pytest.approx(np.array([[0.02, 0.05], [0.04, 0.01]]) * 1e-9, rel=1e-9, abs=0)

    # a view on another grid gives way to the kit's cell, whose tables must fit the grid
    kit = text.replace("bowl_delay", "del_1_7_7").replace("0.02, 0.07", "0.01, 0.07")
    monkeypatch.setattr(characterise, "kit_block", lambda name: kit)
    found = characterise.expected_transitions(dly, "tt", ([0.01, 0.2], loads))
    assert found == pytest.approx(np.array([[0.01, 0.05], [0.04, 0.01]]) * 1e-9, rel=1e-9, abs=0)
    monkeypatch.setattr(characterise, "kit_block", lambda name: kit.replace("_transition", "_power"))
    with pytest.raises(spice.SpiceError, match="no 7 by 7 transition tables"):
        characterise.expected_transitions(dly, "tt", ([0.01, 0.2], loads))

    # a garbled view fails rather than giving way
    (tmp_path / "bowl__tt_025C_1v80.lib").write_text(text.replace("0.04, 0.06", "0.04, O.06") + "\n")
    with pytest.raises(ValueError):
        characterise.expected_transitions(dly, "tt", (slews, loads))


# one fast grid point of bowl_ptm_1 at the planned step and at 1 ps
def test_fast_point_against_a_fine_step(ptm, tmp_path):
    netlist = ROOT / "build/extracted/bowl_ptm_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist.relative_to(ROOT)}; run `make library` first")
    with contextlib.chdir(ROOT):
        jobs = characterise.plan(ptm, "tt", characterise.kit_grid(characterise.kit(ptm)))
    job = next(job for job in jobs if job[0] == "timing" and job[4][0] == "S" and job[4][5] == 0)
    pin, moved, sides, slews, loads, _, step, settling, _ = job[4]
    assert step < characterise.CEILING
    corner = spice.CORNERS["tt"]

    def run(chosen, folder):
        deck, vectors, copies, back, stop = characterise.timing_deck(ptm, corner, netlist, pin, moved, sides, slews[:1],
                                                                     loads[:1], chosen, settling)
        spice.run(deck, folder, "timing")
        time, waves = spice.read_columns(folder / "waves.txt", vectors)
        return characterise.measure_timing(time, waves, vectors, copies, ptm, pin, moved, sides, corner.vdd, loads[:1],
                                           back, stop)

    with ThreadPoolExecutor(2) as pool:
        planned, fine = pool.map(run, [step, 1e-12], [tmp_path / "planned", tmp_path / "fine"])
    assert sorted(planned) == sorted(fine) == [(0, 0, 0), (1, 0, 0)]
    for key, outputs in fine.items():
        for edge, (delay, transition, _, _) in outputs["Y"].items():
            ours = planned[key]["Y"][edge]
            assert ours[0] == pytest.approx(delay, rel=0.02, abs=0), (key, edge, ours, delay)
            assert ours[1] == pytest.approx(transition, rel=0.02, abs=0), (key, edge, ours, transition)


# pin charge on drawn currents
def pulses(first, second):
    """Source current with a triangle on each edge, peaks in amps; each triangle carries peak * 0.1 ns."""
    time = np.linspace(0, STOP, 4001)
    points = [(0, 0), (0.25, 0), (0.35, first), (0.45, 0), (2.05, 0), (2.15, second), (2.25, 0), (4, 0)]
    return time, drawn(time, points)


def test_measure_charge_of_a_pin_that_starts_low():
    # 2 fC given as A rises, 3 fC taken back as it falls
    time, current = pulses(-2e-5, 3e-5)
    found = characterise.measure_charge(time, {"i(v0_A)": current}, [(("A",), {"A": 0})], VDD, BACK, STOP)
    assert found == [{"A": pytest.approx((2e-15 / VDD, 3e-15 / VDD), rel=1e-6, abs=0)}]


def test_measure_charge_of_a_pair_with_one_pin_starting_high():
    # S rises first and S_N falls first, each with unequal charges on its two edges
    time, rising = pulses(-2e-5, 3e-5)
    _, falling = pulses(5e-5, -4e-5)
    waves = {"i(v0_S)": rising, "i(v0_S_N)": falling}
    found = characterise.measure_charge(time, waves, [(("S", "S_N"), {"S": 0, "S_N": 1, "A0": 0, "A1": 1})],
                                        VDD, BACK, STOP)
    assert found == [{"S": pytest.approx((2e-15 / VDD, 3e-15 / VDD), rel=1e-6, abs=0),
                      "S_N": pytest.approx((4e-15 / VDD, 5e-15 / VDD), rel=1e-6, abs=0)}]


@pytest.mark.parametrize("first, second, state, edge", [
    (2e-5, 3e-5, 0, "rise"),        # the source takes charge as the pin rises
    (-2e-5, -3e-5, 0, "fall"),      # and gives it as the pin falls
    (-5e-5, -4e-5, 1, "fall"),
    (5e-5, 4e-5, 1, "rise"),
    (2e-5, -3e-5, 0, "rise"),       # both reversed
])
def test_measure_charge_of_the_wrong_sign_fails(first, second, state, edge):
    time, current = pulses(first, second)
    with pytest.raises(spice.MeasureError, match=f"on its {edge}, of the wrong sign"):
        characterise.measure_charge(time, {"i(v0_A)": current}, [(("A",), {"A": state})], VDD, BACK, STOP)


@pytest.mark.parametrize("back_peak, fails", [(1e-9, True), (-1e-9, False)])
def test_measure_charge_just_either_side_of_zero(back_peak, fails):
    time, current = pulses(-2e-5, -back_peak)
    if fails:
        with pytest.raises(spice.MeasureError, match="of the wrong sign"):
            characterise.measure_charge(time, {"i(v0_A)": current}, [(("A",), {"A": 0})], VDD, BACK, STOP)
    else:
        found = characterise.measure_charge(time, {"i(v0_A)": current}, [(("A",), {"A": 0})], VDD, BACK, STOP)
        assert found[0]["A"][1] == pytest.approx(1e-19 / VDD, rel=1e-6, abs=0)


def test_measure_charge_without_a_current_fails():
    time, current = pulses(-2e-5, 3e-5)
    with pytest.raises(spice.MeasureError, match="no current i\\(v0_S_N\\)"):
        characterise.measure_charge(time, {"i(v0_S)": current}, [(("S", "S_N"), {"S": 0, "S_N": 1})], VDD, BACK, STOP)


# leakage deck
# the held input counts in each state, at 0 V where it gives no power and at VDD where it may
def test_leakage_deck_adds_every_source(dly, tmp_path):
    netlist = tmp_path / "bowl_dly_1.spice"
    netlist.write_text(".subckt bowl_dly_1 A Y VPWR VGND VPB VNB\n.ends\n")
    deck = characterise.leakage_deck(dly, spice.CORNERS["ss"], netlist, [{"A": 0}, {"A": 1}])
    assert re.findall(r"^print (\S+)$", deck, re.M) == ["sources0", "sources1"]
    assert "let sources0 = -1.6*i(vdd0) -0*i(v0_A)" in deck
    assert "let sources1 = -1.6*i(vdd1) -1.6*i(v1_A)" in deck
    assert "v1_A in1_A 0 1.6" in deck
    assert ".option gmin=1e-15" in deck


# assembly without ngspice
def base_delay(slew_index, load_index):
    return 1e-10 * (1 + slew_index + 0.1 * load_index)


def timing_outcome(rose_on_rise, overrides=None):
    """Every side state and grid point; `rose_on_rise` per side says whether the output rises as the input does."""
    overrides = overrides or {}
    found = {}
    for side, rises in enumerate(rose_on_rise):
        for slew_index in range(len(GRID[0])):
            for load_index in range(len(GRID[1])):
                delay = base_delay(slew_index, load_index)
                edges = {"rise": (delay, delay / 2, 1e-14, rises), "fall": (delay, delay / 2, 1e-14, not rises)}
                for edge in edges:
                    key = (side, slew_index, load_index, edge)
                    if key in overrides:
                        edges[edge] = overrides[key] + (edges[edge][3],)
                found[side, slew_index, load_index] = {"Y": edges}
    return found


def charge_outcome(groups, reverse=False):
    """Per pin, rise charges 1, 3, 2, 2 and fall charges 4, 1, 2, 2 over its groups, scaled by the pin."""
    scale = {"A0": 1, "A1": 2, "S": 3, "S_N": 4, "A": 5}
    rises, falls = [1, 3, 2, 2], [4, 1, 2, 2]
    count = {}
    found = []
    for moved, _ in groups:
        entry = {}
        for name in moved:
            number = count.get(name, 0)
            count[name] = number + 1
            entry[name] = (rises[number] * scale[name] * 1e-15, falls[number] * scale[name] * 1e-15)
        found.append(entry)
    return found[::-1] if reverse else found


# side 0 is the negative arc's, side 1 the positive arc's
SELECT = {(0, 0, 0, "rise"): (2e-10, 3e-11, 1e-14), (1, 0, 0, "rise"): (5e-10, 6e-11, 1e-14),
          (0, 0, 0, "fall"): (4e-10, 7e-11, 1e-14), (1, 0, 0, "fall"): (1.5e-10, 8e-11, 1e-14)}

PTM_LEAKAGE = [5e-12, 1e-12, 8e-12, 2e-12, 7e-12, 3e-12, 6e-12, 4e-12]


def ptm_outcomes(cell, overrides=None, reverse=False):
    jobs = characterise.plan(cell, "tt", GRID, EXPECTED)
    groups = next(job[4][0] for job in jobs if job[0] == "charge")
    leakage = PTM_LEAKAGE[::-1] if reverse else PTM_LEAKAGE
    return {
        ("timing", "A0"): timing_outcome([False, False], overrides),
        ("timing", "A1"): timing_outcome([False, False]),
        ("timing", "S"): timing_outcome([False, True], SELECT),
        ("charge", None): charge_outcome(groups, reverse),
        ("leakage", None): list(leakage),
    }


def test_assemble_dly(dly):
    timing = timing_outcome([False])
    outcomes = {("timing", "A"): timing, ("charge", None): [{"A": (2e-15, 3e-15)}],
                ("leakage", None): [1e-12, 3e-12]}
    result = characterise.assemble(dly, GRID, outcomes)
    assert result.functions == {"Y": "!A"}
    (arc,) = result.arcs
    assert arc.sense == "negative_unate"
    for slew_index in range(3):
        for load_index in range(3):
            delay = base_delay(slew_index, load_index) * 1e9
            for kind in ("cell_rise", "cell_fall"):
                assert arc.tables[kind][slew_index][load_index] == pytest.approx(delay)
            for kind in ("rise_transition", "fall_transition"):
                assert arc.tables[kind][slew_index][load_index] == pytest.approx(delay / 2)
    for kind in ("rise_power", "fall_power"):
        assert np.allclose(result.energy["A", "Y"][kind], 0.01, rtol=1e-9, atol=0)
    assert result.capacitance == {"A": (2e-15, 3e-15)}
    assert result.leakage == {"!A": 1e-12, "A": 3e-12}


def test_assemble_dly_edges_by_sense(dly):
    """A negative arc's cell_fall is the input's rising edge, its cell_rise the falling one."""
    timing = timing_outcome([False], {(0, 1, 1, "rise"): (7e-10, 8e-11, 2e-14), (0, 1, 1, "fall"): (3e-10, 1e-11, 5e-14)})
    outcomes = {("timing", "A"): timing, ("charge", None): [{"A": (2e-15, 3e-15)}],
                ("leakage", None): [1e-12, 3e-12]}
    result = characterise.assemble(dly, GRID, outcomes)
    tables = result.arcs[0].tables
    assert tables["cell_fall"][1][1] == pytest.approx(0.7)
    assert tables["fall_transition"][1][1] == pytest.approx(0.08)
    assert tables["cell_rise"][1][1] == pytest.approx(0.3)
    assert tables["rise_transition"][1][1] == pytest.approx(0.01)
    assert result.energy["A", "Y"]["fall_power"][1][1] == pytest.approx(0.02)
    assert result.energy["A", "Y"]["rise_power"][1][1] == pytest.approx(0.05)


def test_assemble_ptm_slowest_side(ptm):
    # side 0 slower at the first grid point, side 1 at the middle one, each with the faster side's wider slew
    overrides = {(0, 0, 0, "rise"): (3e-10, 4e-11, 1e-14), (1, 0, 0, "rise"): (2e-10, 9e-11, 3e-14),
                 (0, 1, 1, "rise"): (2e-10, 9e-11, 1e-14), (1, 1, 1, "rise"): (3e-10, 4e-11, 3e-14)}
    result = characterise.assemble(ptm, GRID, ptm_outcomes(ptm, overrides))
    (arc,) = [arc for arc in result.arcs if arc.pin == "A0"]
    for point in ((0, 0), (1, 1)):
        assert arc.tables["cell_fall"][point[0]][point[1]] == pytest.approx(0.3)
        assert arc.tables["fall_transition"][point[0]][point[1]] == pytest.approx(0.04)
    assert arc.tables["cell_fall"][2][2] == pytest.approx(base_delay(2, 2) * 1e9)
    # energy is the mean over the side states, not the slowest one's
    assert result.energy["A0", "Y"]["fall_power"][0][0] == pytest.approx(0.02)
    assert result.energy["A0", "Y"]["fall_power"][1][1] == pytest.approx(0.02)


def test_assemble_ptm_select_arcs_keep_their_own_side(ptm):
    result = characterise.assemble(ptm, GRID, ptm_outcomes(ptm))
    arcs = {(arc.pin, arc.sense): arc for arc in result.arcs}
    assert ("S_N", "negative_unate") not in arcs and ("S_N", "positive_unate") not in arcs
    negative, positive = arcs["S", "negative_unate"], arcs["S", "positive_unate"]
    assert negative.tables["cell_fall"][0][0] == pytest.approx(0.2)
    assert negative.tables["cell_rise"][0][0] == pytest.approx(0.4)
    assert positive.tables["cell_rise"][0][0] == pytest.approx(0.5)
    assert positive.tables["cell_fall"][0][0] == pytest.approx(0.15)
    assert positive.tables["rise_transition"][0][0] == pytest.approx(0.06)


@pytest.mark.parametrize("reverse", [False, True])
def test_assemble_ptm_capacitance(ptm, reverse):
    result = characterise.assemble(ptm, GRID, ptm_outcomes(ptm, reverse=reverse))
    for pin, scale in (("A0", 1), ("A1", 2), ("S", 3), ("S_N", 4)):
        assert result.capacitance[pin] == pytest.approx((3e-15 * scale, 4e-15 * scale), rel=1e-9, abs=0), pin


def test_assemble_pin_that_never_moves(ptm):
    outcomes = ptm_outcomes(ptm)
    outcomes["charge", None] = [{name: charge for name, charge in entry.items() if name != "S_N"}
                                for entry in outcomes["charge", None]]
    with pytest.raises(spice.MeasureError, match="S_N never moves"):
        characterise.assemble(ptm, GRID, outcomes)


@pytest.mark.parametrize("reverse", [False, True])
def test_assemble_ptm_leakage(ptm, reverse):
    result = characterise.assemble(ptm, GRID, ptm_outcomes(ptm, reverse=reverse))
    legal = [state for state in expression.states(ptm.inputs) if state["S"] != state["S_N"]]
    values = PTM_LEAKAGE[::-1] if reverse else PTM_LEAKAGE
    assert result.leakage == {expression.condition(state): watts for state, watts in zip(legal, values)}
    assert "!A0&!A1&!S&S_N" in result.leakage and "!A0&!A1&S&S_N" not in result.leakage
    assert len(result.leakage) == 8

    text = "\n".join(liberty.cell(result))
    mean = float(re.search(r"cell_leakage_power : ([0-9.]+);", text)[1])
    assert mean == pytest.approx(4.5e-12 * 1e9)
    written = [float(value) for value in re.findall(r"leakage_power \(\) \{\s*when : \"[^\"]+\";\s*value : ([0-9.]+);", text)]
    assert written == pytest.approx([watts * 1e9 for watts in values])


def test_assemble_leakage_short_of_a_state(ptm):
    outcomes = ptm_outcomes(ptm)
    outcomes["leakage", None] = outcomes["leakage", None][:-1]
    with pytest.raises(ValueError):
        characterise.assemble(ptm, GRID, outcomes)


# energy of an edge that moves more than one output
def pin_sides(cell):
    found = {}
    for arc in characterise.arcs(cell):
        moved, sides = found.setdefault(arc.pin, (arc.moved, []))
        for side in arc.sides:
            if side not in sides:
                sides.append(side)
    return found


def edge_outcomes(cell, joules):
    """Outcomes of every pin, side state and grid point, each output as measure_timing gives it: with the whole
    edge's energy, `joules[pin, side, input edge]` (a side as a condition such as '!B&B_N')."""
    functions = {output: expression.parse(text) for output, text in cell.function.items()}
    outcomes = {}
    for pin, (moved, sides) in pin_sides(cell).items():
        found = {}
        for side_index, side in enumerate(sides):
            low = side | {name: int(number != 0) for number, name in enumerate(moved)}
            high = side | {name: int(number == 0) for number, name in enumerate(moved)}
            condition = expression.condition(side)
            result = {}
            for output, tree in functions.items():
                before, after = expression.value(tree, low), expression.value(tree, high)
                if before != after:
                    result[output] = {"rise": (1e-10, 5e-11, joules[pin, condition, "rise"], bool(after)),
                                      "fall": (1e-10, 5e-11, joules[pin, condition, "fall"], bool(before))}
            for slew_index in range(len(GRID[0])):
                for load_index in range(len(GRID[1])):
                    found[side_index, slew_index, load_index] = result
        outcomes["timing", pin] = found
    outcomes["charge", None] = [{pin: (1e-15, 1e-15) for pin in cell.inputs}]
    outcomes["leakage", None] = [1e-12] * len(expression.states(cell.inputs, cell.legal))
    return outcomes


def energy_at(result, pin, output, kind):
    """One table's value in fJ, after checking that the table is flat over the grid."""
    table = np.array(result.energy[pin, output][kind])
    assert np.allclose(table, table[0, 0], rtol=1e-12, atol=0), (pin, output, kind)
    return table[0, 0] * 1e3


# unequal energies for every side and edge, so that a swapped edge or side state gives another figure
XOR_EDGES = {("A", "!B&B_N", "rise"): 6e-15, ("A", "!B&B_N", "fall"): 10e-15,
             ("A", "B&!B_N", "rise"): 8e-15, ("A", "B&!B_N", "fall"): 4e-15,
             ("B", "!A&A_N", "rise"): 7e-15, ("B", "!A&A_N", "fall"): 9e-15,
             ("B", "A&!A_N", "rise"): 5e-15, ("B", "A&!A_N", "fall"): 3e-15}


def test_assemble_dual_rail_edge_split_between_its_outputs():
    cell = describe.load(CELLS / "bowl_xor2dr_1.py")
    assert {(pin, condition) for pin, condition, _ in XOR_EDGES} == {
        (pin, expression.condition(side)) for pin, (_, sides) in pin_sides(cell).items() for side in sides}
    result = characterise.assemble(cell, GRID, edge_outcomes(cell, XOR_EDGES))
    assert sorted(result.energy) == [("A", "X"), ("A", "X_N"), ("B", "X"), ("B", "X_N")]

    # X = A ^ B rises as A rises with B = 0 and as A falls with B = 1; X_N falls on those very edges
    assert energy_at(result, "A", "X", "rise_power") == pytest.approx((6 / 2 + 4 / 2) / 2, rel=1e-9)
    assert energy_at(result, "A", "X_N", "fall_power") == pytest.approx((6 / 2 + 4 / 2) / 2, rel=1e-9)
    assert energy_at(result, "A", "X", "fall_power") == pytest.approx((10 / 2 + 8 / 2) / 2, rel=1e-9)
    assert energy_at(result, "A", "X_N", "rise_power") == pytest.approx((10 / 2 + 8 / 2) / 2, rel=1e-9)

    # the two outputs' shares of each pin add up to the mean edge, counted once
    for pin in ("A", "B"):
        edges = [joules * 1e15 for (name, _, _), joules in XOR_EDGES.items() if name == pin]
        shares = sum(energy_at(result, pin, output, kind) for output in ("X", "X_N")
                     for kind in ("rise_power", "fall_power"))
        assert shares / 2 == pytest.approx(np.mean(edges), rel=1e-9), pin


def test_assemble_single_output_keeps_the_whole_edge(ptm):
    # A0's two side states with unequal energies; Y falls as A0 rises
    joules = {("A0", "!A1&!S&S_N", "rise"): 3e-15, ("A0", "!A1&!S&S_N", "fall"): 5e-15,
              ("A0", "A1&!S&S_N", "rise"): 7e-15, ("A0", "A1&!S&S_N", "fall"): 9e-15,
              ("A1", "!A0&S&!S_N", "rise"): 1e-15, ("A1", "!A0&S&!S_N", "fall"): 1e-15,
              ("A1", "A0&S&!S_N", "rise"): 1e-15, ("A1", "A0&S&!S_N", "fall"): 1e-15,
              ("S", "!A0&A1", "rise"): 1e-15, ("S", "!A0&A1", "fall"): 1e-15,
              ("S", "A0&!A1", "rise"): 1e-15, ("S", "A0&!A1", "fall"): 1e-15}
    result = characterise.assemble(ptm, GRID, edge_outcomes(ptm, joules))
    assert energy_at(result, "A0", "Y", "fall_power") == pytest.approx((3 + 7) / 2, rel=1e-9)
    assert energy_at(result, "A0", "Y", "rise_power") == pytest.approx((5 + 9) / 2, rel=1e-9)


def test_assemble_edge_that_moves_one_of_two_outputs():
    # X_N follows A alone, so an A edge with B = 0 moves X_N only and one with B = 1 moves both
    cell = dataclasses.replace(describe.load(CELLS / "bowl_and2dr_1.py"), function={"X": "A & B", "X_N": "!A"})
    joules = {("A", "!B&B_N", "rise"): 6e-15, ("A", "!B&B_N", "fall"): 10e-15,
              ("A", "B&!B_N", "rise"): 8e-15, ("A", "B&!B_N", "fall"): 4e-15,
              ("B", "A&!A_N", "rise"): 5e-15, ("B", "A&!A_N", "fall"): 3e-15}
    assert {(pin, condition) for pin, condition, _ in joules} == {
        (pin, expression.condition(side)) for pin, (_, sides) in pin_sides(cell).items() for side in sides}
    result = characterise.assemble(cell, GRID, edge_outcomes(cell, joules))
    assert energy_at(result, "A", "X_N", "fall_power") == pytest.approx((6 + 8 / 2) / 2, rel=1e-9)
    assert energy_at(result, "A", "X_N", "rise_power") == pytest.approx((10 + 4 / 2) / 2, rel=1e-9)
    assert energy_at(result, "A", "X", "rise_power") == pytest.approx(8 / 2, rel=1e-9)
    assert energy_at(result, "A", "X", "fall_power") == pytest.approx(4 / 2, rel=1e-9)

    # B moves X alone, so X keeps each B edge whole
    assert ("B", "X_N") not in result.energy
    assert energy_at(result, "B", "X", "rise_power") == pytest.approx(5, rel=1e-9)
    assert energy_at(result, "B", "X", "fall_power") == pytest.approx(3, rel=1e-9)


# a job's decks include a copy of the netlist by its bare name, so that their text, and ngspice's last digits,
# are the same wherever the project lies
def test_job_includes_its_own_copy_of_the_netlist(tmp_path):
    if not (ROOT / "build/extracted/bowl_dly_1.spice").is_file():
        pytest.fail("no build/extracted/bowl_dly_1.spice; run `make library` first")
    with contextlib.chdir(ROOT):
        found = characterise.run_job(("leakage", "cells/bowl_dly_1.py", "tt", tmp_path, [{"A": 0}, {"A": 1}]))
    assert len(found) == 2
    assert (tmp_path / "bowl_dly_1.spice").read_text() == (ROOT / "build/extracted/bowl_dly_1.spice").read_text()
    includes = [line for line in (tmp_path / "leakage.sp").read_text().splitlines() if line.startswith(".include")]
    assert ".include bowl_dly_1.spice" in includes and not any("build/extracted" in line for line in includes)


# a tie cell: no inputs, so no arcs and no charge, only its leakage
def test_tie_plan_is_its_leakage_alone():
    tie = describe.load(CELLS / "bowl_tie_1.py")
    assert characterise.arcs(tie) == []
    jobs = characterise.plan(tie, "tt", ([], []))
    assert [job[0] for job in jobs] == ["leakage"]
    assert jobs[0][4] == [{}]


def test_tie_assembles_with_constant_outputs():
    tie = describe.load(CELLS / "bowl_tie_1.py")
    result = characterise.assemble(tie, ([], []), {("leakage", None): [2e-15]})
    assert result.functions == {"HI": "1", "LO": "0"}
    assert result.arcs == [] and result.capacitance == {} and result.energy == {}
    assert result.leakage == {"": 2e-15}
