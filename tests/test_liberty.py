import re

import pytest

from bowl import characterise, liberty, spice
from bowl.characterise import Arc, CellResult

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.0005, 0.005, 0.05]
NAME = "bowl__tt_025C_1v80"


def table(middle):
    """A 3 by 3 table whose middle differs from every other entry, which are all larger."""
    return [[9.0, 9.0, 9.0], [9.0, middle, 9.0], [9.0, 9.0, 9.0]]


def arc(pin, sense, rise, fall):
    return Arc(pin, (pin,), "Y", sense, [{}], {"cell_rise": table(rise), "rise_transition": table(0.05),
                                              "cell_fall": table(fall), "fall_transition": table(0.04)})


def result(name, inputs, arcs):
    return CellResult(name, 8.7584, list(inputs), {"Y": "!A"}, SLEWS, LOADS, arcs,
                      capacitance={pin: (2e-15, 3e-15) for pin in inputs},
                      leakage={"!A": 1e-12, "A": 3e-12},
                      energy={(inputs[0], "Y"): {"rise_power": table(0.01), "fall_power": table(0.02)}})


def written(tmp_path, results):
    return liberty.write(tmp_path / f"{NAME}.lib", NAME, spice.CORNERS["tt"], results)


def test_delays_read_the_middle(tmp_path):
    path = written(tmp_path, [result("bowl_dly_1", ["A"], [arc("A", "negative_unate", 0.12, 0.15)])])
    assert liberty.delays(path, "bowl_dly_1") == {("A", "Y"): (0.12, 0.15)}


# two timing groups of one pin: the slower of each edge, whichever group it is in
@pytest.mark.parametrize("first, second", [((0.3, 0.1), (0.2, 0.4)), ((0.2, 0.4), (0.3, 0.1))])
def test_delays_slowest_over_timing_groups(tmp_path, first, second):
    arcs = [arc("S", "negative_unate", *first), arc("S", "positive_unate", *second)]
    path = written(tmp_path, [result("bowl_ptm_1", ["S"], arcs)])
    assert liberty.delays(path, "bowl_ptm_1") == {("S", "Y"): (0.3, 0.4)}


def test_delays_pick_their_own_cell(tmp_path):
    path = written(tmp_path, [result("bowl_ptm_1", ["S"], [arc("S", "negative_unate", 0.3, 0.4)]),
                              result("bowl_dly_1", ["A"], [arc("A", "negative_unate", 0.12, 0.15)])])
    assert liberty.delays(path, "bowl_ptm_1") == {("S", "Y"): (0.3, 0.4)}
    assert liberty.delays(path, "bowl_dly_1") == {("A", "Y"): (0.12, 0.15)}


def test_delays_missing_cell(tmp_path):
    path = written(tmp_path, [result("bowl_dly_1", ["A"], [arc("A", "negative_unate", 0.12, 0.15)])])
    with pytest.raises(ValueError, match="no cell bowl_ptm_1"):
        liberty.delays(path, "bowl_ptm_1")


def test_delays_timing_group_without_cell_fall(tmp_path):
    arcs = [arc("S", "negative_unate", 0.3, 0.1), arc("S", "positive_unate", 0.2, 0.4)]
    path = written(tmp_path, [result("bowl_ptm_1", ["S"], arcs)])
    text = path.read_text()
    # the second group's cell_fall table, from its opening line to its closing brace
    tables = list(re.finditer(r'^ +cell_fall \("bowl_delay"\) \{.*?^ {16}\}\n', text, re.S | re.M))
    assert len(tables) == 2
    path.write_text(text[:tables[1].start()] + text[tables[1].end():])
    with pytest.raises(ValueError, match="S to Y has no cell_fall"):
        liberty.delays(path, "bowl_ptm_1")


def test_written_header_and_pins(tmp_path):
    path = written(tmp_path, [result("bowl_dly_1", ["A"], [arc("A", "negative_unate", 0.12, 0.15)])])
    text = path.read_text()
    assert text.count("{") == text.count("}")
    assert f'library ("{NAME}")' in text
    assert 'operating_conditions ("tt_025C_1v80")' in text
    assert "nom_voltage : 1.8;" in text and "nom_temperature : 25;" in text
    assert "cell_leakage_power : 0.002;" in text
    assert "capacitance : 0.003;" in text and "rise_capacitance : 0.002;" in text
    assert 'function : "!A";' in text
    assert 'timing_sense : "negative_unate";' in text
    assert "max_capacitance : 0.05;" in text


def test_tie_cell_has_constant_pins_and_no_tables(tmp_path):
    tie = characterise.CellResult("bowl_tie_1", 4.3792, [], {"HI": "1", "LO": "0"}, [], [], [], leakage={"": 2e-15})
    text = written(tmp_path, [result("bowl_dly_1", ["A"], [arc("A", "negative_unate", 0.12, 0.15)]), tie]).read_text()
    cell = re.search(r'cell \("bowl_tie_1"\) \{(.*?)\n    \}', text, re.S)[1]
    assert 'function : "1";' in cell and 'function : "0";' in cell
    assert "cell_leakage_power : 0.000002;" in cell
    assert "when" not in cell and "timing" not in cell and "max_capacitance" not in cell
    # the library's longest slew still comes from the cell with tables
    assert "default_max_transition : 1;" in text
