import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from bowl import characterise, describe, expression, liberty, spice
from conftest import ROOT

CELLS = Path(__file__).resolve().parent.parent / "cells"
NS = 1e-9
VDD = 1.8
GRID = ([0.01, 0.1, 1.0], [0.0005, 0.005, 0.05])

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
    jobs = characterise.plan(ptm, "tt", GRID)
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
    assert rise == pytest.approx((0.1 * NS, 0.12 * NS, VDD * 1e-13, False), rel=1e-6)
    assert fall == pytest.approx((0.1 * NS, 0.12 * NS, VDD * 2e-13 - load_energy, True), rel=1e-6)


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
        assert found[output]["rise"][2] == pytest.approx(VDD * 1e-13 - load_energy, rel=1e-6)
        assert found[output]["fall"][2] == pytest.approx(VDD * 2e-13 - load_energy, rel=1e-6)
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
    jobs = characterise.plan(cell, "tt", GRID)
    groups = next(job[4][0] for job in jobs if job[0] == "charge")
    leakage = PTM_LEAKAGE[::-1] if reverse else PTM_LEAKAGE
    return {
        ("timing", "A0"): timing_outcome([False, False], overrides),
        ("timing", "A1"): timing_outcome([False, False]),
        ("timing", "S"): timing_outcome([False, True], SELECT),
        ("charge", None): charge_outcome(groups, reverse),
        ("leakage", None): [(watts, 2 * watts) for watts in leakage],
    }


def test_assemble_dly(dly):
    timing = timing_outcome([False])
    outcomes = {("timing", "A"): timing, ("charge", None): [{"A": (2e-15, 3e-15)}],
                ("leakage", None): [(1e-12, 1.5e-12), (3e-12, 3.5e-12)]}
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
    assert result.sleep == {"!A": 1.5e-12, "A": 3.5e-12}


def test_assemble_dly_edges_by_sense(dly):
    """A negative arc's cell_fall is the input's rising edge, its cell_rise the falling one."""
    timing = timing_outcome([False], {(0, 1, 1, "rise"): (7e-10, 8e-11, 2e-14), (0, 1, 1, "fall"): (3e-10, 1e-11, 5e-14)})
    outcomes = {("timing", "A"): timing, ("charge", None): [{"A": (2e-15, 3e-15)}],
                ("leakage", None): [(1e-12, 1.5e-12), (3e-12, 3.5e-12)]}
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
        assert result.capacitance[pin] == pytest.approx((3e-15 * scale, 4e-15 * scale)), pin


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
    assert result.sleep == {expression.condition(state): 2 * watts for state, watts in zip(legal, values)}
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
