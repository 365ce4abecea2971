# The study's base point at tt against a plain ngspice deck that shares no code with bowl.study or bowl.figures
import csv
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT, STUDY_DECKS as DECKS, STUDY_NETLIST as NETLIST

STUDY = ROOT / "doc" / "study.csv"
FIGURES = ("fastest_ps", "slowest_ps", "s_cap_ff", "s_gate_ff")
SHARE = 0.02

# the deck's edges: switching pin, its edge and whether Y rises
EDGES = {
    "a0_rise_a1lo": ("A0", "rise", False), "a0_fall_a1lo": ("A0", "fall", True),
    "a0_rise_a1hi": ("A0", "rise", False), "a0_fall_a1hi": ("A0", "fall", True),
    "a1_rise_a0lo": ("A1", "rise", False), "a1_fall_a0lo": ("A1", "fall", True),
    "a1_rise_a0hi": ("A1", "rise", False), "a1_fall_a0hi": ("A1", "fall", True),
    "s_rise_a0lo": ("S", "rise", False), "s_fall_a0lo": ("S", "fall", True),
    "s_rise_a0hi": ("S", "rise", True), "s_fall_a0hi": ("S", "fall", False),
}
STATES = ("c00", "c01", "c10", "c11")
# the deck's mean capacitance of each pin on the extracted netlist, its four states and the study's column
PIN_CAPACITANCES = {"S": ("s_cap", STATES, "s_cap_ff"), "S_N": ("sn_cap", ("n00", "n01", "n10", "n11"), "s_n_cap_ff"),
                    "A0": ("a0_cap", ("a00", "a01", "a10", "a11"), "a0_cap_ff")}


class BenchError(ValueError):
    pass


def study_row(path, option="base", corner="tt", names=FIGURES):
    """The study's figures `names` for one option at one corner, as floats in the CSV's units."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {path}; the study writes it")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise BenchError(f"{path} has no header")
    header = [name.strip() for name in next(csv.reader([lines[0][1]]))]
    missing = [name for name in ("option", "corner") + tuple(names) if name not in header]
    if missing:
        raise BenchError(f"{path}: the header has no {', '.join(missing)}")

    found = []
    for number, line in lines[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(header):
            raise BenchError(f"{path} line {number}: {len(fields)} fields under a header of {len(header)}")
        row = dict(zip(header, fields))
        if row["option"] == option and row["corner"] == corner:
            found.append((number, row))
    if len(found) != 1:
        raise BenchError(f"{path} has {len(found)} rows for {option} at {corner}, not one")

    number, row = found[0]
    values = {}
    for name in names:
        try:
            value = float(row[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path} line {number}: {name} '{row[name]}' is not a positive number")
        values[name] = value
    return values


def printed(log, name):
    """A figure that the deck prints exactly once, as `name = value`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} is printed as '{found[0]}'") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is printed as {found[0]}")
    return value


def close(ours, theirs, share):
    return abs(ours - theirs) <= share * abs(theirs)


# the deck, started by conftest when the tests start
@pytest.fixture(scope="module")
def logs(started):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the decks can't find the kit's models")
    if not shutil.which("ngspice"):
        pytest.fail("no ngspice on the PATH")
    if sorted(started.decks) != sorted(DECKS):
        pytest.fail(f"conftest started the decks {sorted(started.decks)}, not {sorted(DECKS)}")
    done = {}
    for name, process in started.decks.items():
        stdout, stderr = process.communicate()
        assert process.returncode == 0, f"{DECKS[name]}:\n{stdout[-2000:]}{stderr[-2000:]}"
        assert (ROOT / NETLIST).is_file(), f"no {NETLIST}"
        done[name] = stdout + stderr
    return done


def test_fastest_and_slowest_against_the_study(logs):
    study = study_row(STUDY)
    for name in ("fastest", "slowest"):
        ours = printed(logs["base"], name) * 1e12
        theirs = study[f"{name}_ps"]
        assert close(ours, theirs, SHARE), f"{name}: the deck gives {ours:.1f} ps, the study {theirs:.1f} ps"


def test_s_cap_against_the_study(logs):
    study = study_row(STUDY)
    ours = printed(logs["base"], "s_cap") * 1e15
    theirs = study["s_cap_ff"]
    assert close(ours, theirs, SHARE), f"s_cap: the deck gives {ours:.4f} fF, the study {theirs:.4f} fF"


# the schematic's copies, against the study's gate capacitance; the wiring makes the two capacitances differ
# by far more than the share, so a column swapped with the other can't pass
def test_s_gate_against_the_study(logs):
    study = study_row(STUDY)
    ours = printed(logs["base"], "s_gate") * 1e15
    theirs = study["s_gate_ff"]
    assert close(ours, theirs, SHARE), f"s_gate: the deck gives {ours:.4f} fF, the study {theirs:.4f} fF"
    assert not close(printed(logs["base"], "s_cap") * 1e15, theirs, 10 * SHARE)


# the deck's own figures hang together, so that a swapped edge can't pass
def test_fastest_is_a_data_rise_and_slowest_an_s_edge(logs):
    delays = {name: printed(logs["base"], name) for name in EDGES}
    fastest, slowest = min(delays, key=delays.get), max(delays, key=delays.get)
    assert printed(logs["base"], "fastest") == pytest.approx(delays[fastest], rel=1e-5)
    assert printed(logs["base"], "slowest") == pytest.approx(delays[slowest], rel=1e-5)

    pin, edge, rose = EDGES[fastest]
    assert pin in ("A0", "A1") and edge == "rise" and not rose, f"the fastest edge is {fastest}"
    assert EDGES[slowest][0] == "S", f"the slowest edge is {slowest}"


@pytest.mark.parametrize("pin", list(PIN_CAPACITANCES))
def test_pin_cap_is_the_mean_of_the_four_states(logs, pin):
    mean, states, _ = PIN_CAPACITANCES[pin]
    each = [printed(logs["base"], name) for name in states]
    assert all(value > 0 for value in each), each
    assert printed(logs["base"], mean) == pytest.approx(sum(each) / len(each), rel=1e-5)


# S_N and A0 on the extracted netlist against the study's columns of them; a table without those columns fails
@pytest.mark.parametrize("pin", ["S_N", "A0"])
def test_pin_cap_against_the_study(logs, pin):
    mean, _, column = PIN_CAPACITANCES[pin]
    theirs = study_row(STUDY, names=(column,))[column]
    ours = printed(logs["base"], mean) * 1e15
    assert close(ours, theirs, SHARE), f"{mean}: the deck gives {ours:.4f} fF, the study {theirs:.4f} fF"


# the study's CSV
def test_study_row_is_read(cases):
    assert study_row(cases / "study_good.csv") == {"fastest_ps": 185.0, "slowest_ps": 276.2, "s_cap_ff": 1.112,
                                                   "s_gate_ff": 0.682}
    assert study_row(cases / "study_good.csv", corner="ss")["slowest_ps"] == 455.0


def test_missing_study_csv_fails(cases):
    path = cases / "study_absent.csv"
    assert not path.exists()
    with pytest.raises(BenchError, match="no .*study_absent.csv"):
        study_row(path)


def test_study_csv_without_a_column_fails(cases):
    with pytest.raises(BenchError, match="the header has no a0_cap_ff"):
        study_row(cases / "study_good.csv", names=("s_cap_ff", "a0_cap_ff"))


@pytest.mark.parametrize("case, message", [
    ("study_no_base.csv", "0 rows for base at tt"),
    ("study_two_base.csv", "2 rows for base at tt"),
    ("study_garbled.csv", "line 3: slowest_ps '276.2ps' is not a positive number"),
])
def test_unusable_study_csv_fails(cases, case, message):
    with pytest.raises(BenchError, match=message):
        study_row(cases / case)


# the deck's log
LOG = """a0_rise_a1lo        =  1.849672e-10 targ=  5.354307e-10 trig=  3.504635e-10
fastest             =  1.84967e-10
slowest             =  2.76208e-10
"""


def test_figure_is_read_from_the_log():
    assert printed(LOG, "a0_rise_a1lo") == pytest.approx(1.849672e-10)
    assert printed(LOG, "fastest") == pytest.approx(1.84967e-10)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="printed 0 times"):
        printed(LOG, "s_cap")


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="printed 2 times"):
        printed(LOG + "slowest             =  2.76208e-10\n", "slowest")


def test_failed_measurement_fails():
    with pytest.raises(BenchError, match="printed as 'failed'"):
        printed("s_fall_a0lo = failed\n", "s_fall_a0lo")


# the deck's copy of the schematic is the base point's, as the study writes it
def test_deck_schematic_is_the_base_point_s(logs):
    deck = (ROOT / DECKS["base"]).read_text()
    body = re.search(r"^\.subckt bowl_ptm_1_schematic (.*?)$(.*?)^\.ends", deck, re.M | re.S)
    schematic = ROOT / NETLIST.replace("/extracted/", "/")
    committed = re.search(r"^\.subckt bowl_ptm_1_base (.*?)$(.*?)^\.ends", schematic.read_text(), re.M | re.S)
    assert body and committed
    assert body[1].split() == committed[1].split()
    assert body[2].split() == committed[2].split()
