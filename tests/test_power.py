# Internal power of bowl_xor2dr_1 in OpenSTA against a plain ngspice deck of the same edges
import math
import os
import re
import shutil
import subprocess

import pytest

from bowl import spice
from conftest import CASES, ROOT

LIBERTY = ROOT / "lib" / "bowl__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "bowl_xor2dr_1.spice"
DECK = CASES / "xor2dr_energy.sp"
DESIGN = CASES / "xor2dr_energy.v"
VDD = 1.8
SHARE = 0.10

# A and A_N make 0.1 transitions a ns (the library's time unit) and B, B_N are held, so every A edge fires the
# internal_power groups of A on X and on X_N, and nothing else switches.
DENSITY = 0.1

# OpenSTA looks the energy up at the input slew and output load that we set, from tables characterised with
# straight ramps and ideal loads. The deck drives A and A_N with the same ramps (the slew is an index value, so
# only the load is interpolated) into ideal loads of the same capacitance. Its figure is the one that Liberty
# holds: energy from VPWR over the edge, less the CV2 of the output that rises, as the mean over A's rise and
# fall at B = 0 and B = 1, because Liberty averages the side states and OpenSTA can't tell them apart. OpenSTA
# adds the groups of X and X_N, so the cell's internal power must be that energy times the transitions a second.
FIGURES = ("e_rise1", "e_fall1", "e_rise2", "e_fall2", "e_edge")

# the rail each output sits at where the windows start and end, copy 1 with B = 0 and copy 2 with B = 1
RAILS = {"x1_start": 0, "xn1_start": 1, "x1_middle": 1, "xn1_middle": 0, "x1_end": 0, "xn1_end": 1,
         "x2_start": 1, "xn2_start": 0, "x2_middle": 0, "xn2_middle": 1, "x2_end": 1, "xn2_end": 0}
RAIL_MARGIN = 0.01


class PowerError(ValueError):
    pass


# readers
def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PowerError(f"{what} is given as '{text}'") from None
    if not math.isfinite(value):
        raise PowerError(f"{what} is given as '{text}'")
    return value


def printed(log, name):
    """A measurement that ngspice prints exactly once, as `name = value`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise PowerError(f"{name} is printed {len(found)} times, not once")
    return number(found[0], name)


def deck_load(text):
    """The deck's load in pF, from its one `.param load=VALUEf` line."""
    found = re.findall(r"^\.param\s+load\s*=\s*(\S+?)f\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise PowerError(f"the deck sets its load in fF {len(found)} times, not once")
    return number(found[0], "the deck's load") * 1e-3


def deck_slew(text, source="va1"):
    """The 20 to 80 % time in ns of the source's first ramp, which must be straight and rail to rail."""
    found = re.findall(rf"^{source}\s+\S+\s+0\s+pwl\(([^)]*)\)", text, re.M | re.I)
    if len(found) != 1:
        raise PowerError(f"the deck has {len(found)} sources {source} with a pwl, not one")
    words = found[0].split()
    if len(words) < 6 or len(words) % 2:
        raise PowerError(f"{source}'s pwl '{found[0]}' is not time and level pairs")
    scale = {"n": 1.0, "p": 1e-3}
    points = []
    for time, level in zip(words[0::2], words[1::2]):
        if time != "0" and time[-1:] not in scale:
            raise PowerError(f"{source}'s pwl time '{time}' is not in ns or ps")
        seconds = 0.0 if time == "0" else number(time[:-1], f"{source}'s pwl time") * scale[time[-1]]
        points.append((seconds, number(level, f"{source}'s pwl level")))
    (_, low), (begin, start_level), (end, high) = points[:3]
    if not (low == start_level == 0 and high == VDD and end > begin):
        raise PowerError(f"{source}'s first ramp is not a rise from 0 to {VDD} V")
    return 0.6 * (end - begin)


def pin_capacitance(text, cell, pin):
    """A pin's `capacitance` in a Liberty text (pF)."""
    block = re.search(rf'^    cell \("{re.escape(cell)}"\) \{{(.*?)^    \}}', text, re.S | re.M)
    if not block:
        raise PowerError(f"the Liberty has no cell {cell}")
    group = re.search(rf'^        pin \("{re.escape(pin)}"\) \{{(.*?)^        \}}', block[1], re.S | re.M)
    if not group:
        raise PowerError(f"{cell} has no pin {pin}")
    found = re.findall(r"^\s*capacitance\s*:\s*(\S+?)\s*;", group[1], re.M)
    if len(found) != 1:
        raise PowerError(f"{cell} pin {pin} gives {len(found)} capacitances, not one")
    return number(found[0], f"{cell} pin {pin} capacitance")


def instance_power(log, name="u1"):
    """Internal, switching and leakage power in W of one instance, from `report_power -instances`."""
    warnings = [line for line in log.splitlines() if re.match(r"\s*(warning|error)\b", line, re.I)]
    if warnings:
        raise PowerError(f"OpenSTA reported: {warnings[0].strip()}")
    found = [line.split() for line in log.splitlines() if line.split()[-1:] == [name]]
    if len(found) != 1:
        raise PowerError(f"OpenSTA printed {len(found)} rows for {name}, not one")
    if len(found[0]) != 5:
        raise PowerError(f"{name}'s row holds {len(found[0]) - 1} figures, not four")
    internal, switching, leakage, total = (number(word, f"{name}'s power") for word in found[0][:4])
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-4):
        raise PowerError(f"{name}'s power does not add up to its total {total:g} W")
    return internal, switching, leakage


def within(ours, theirs, share):
    return abs(ours - theirs) <= share * abs(theirs)


# the two runs
def sta_script(liberty, design, slew, load):
    return "\n".join([
        f"read_liberty {liberty}", f"read_verilog {design}", "link_design xor2dr_energy",
        f"set_input_transition {slew:.7g} [get_ports {{A A_N B B_N}}]",
        f"set_load {load:.9g} [get_ports {{X X_N}}]",
        f"set_power_activity -input_ports {{A A_N}} -density {DENSITY} -duty 0.5",
        "set_power_activity -input_ports {B} -density 0 -duty 0",
        "set_power_activity -input_ports {B_N} -density 0 -duty 1",
        "report_power -instances [get_cells u1] -digits 6", "exit", ""])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST.relative_to(ROOT)}; `make liberty` builds it")
    for tool in ("ngspice", "sta"):
        if not shutil.which(tool):
            pytest.fail(f"no {tool} on the PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the deck can't find the kit's models")
    folder = tmp_path_factory.mktemp("power")
    (folder / "models.spice").write_text(spice.models(spice.CORNERS["tt"]))
    shutil.copy(NETLIST, folder / NETLIST.name)
    shutil.copy(DECK, folder / DECK.name)
    deck = DECK.read_text()
    slew, load = deck_slew(deck), deck_load(deck)
    (folder / "power.tcl").write_text(sta_script(LIBERTY, DESIGN, slew, load))
    sta = subprocess.Popen(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=folder,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    simulated = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    reported = sta.communicate()[0]
    assert simulated.returncode == 0, simulated.stdout[-2000:] + simulated.stderr[-2000:]
    assert sta.returncode == 0, reported[-2000:]
    return {"log": simulated.stdout + simulated.stderr, "report": reported, "slew": slew, "load": load}


def test_internal_power_against_the_deck(runs):
    internal, _, _ = instance_power(runs["report"])
    energy = printed(runs["log"], "e_edge")
    expected = energy * DENSITY * 1e9
    figures = (f"OpenSTA gives {internal * 1e6:.4f} uW of internal power, the deck {energy * 1e15:.4f} fJ an edge at "
               f"{DENSITY * 1e9:g} edges a second, {expected * 1e6:.4f} uW")
    print(figures)
    assert within(internal, expected, SHARE), figures


# the switching power is density times CV2/2 on each of the two outputs, so a load or density taken in other
# units than we think is caught here
def test_switching_power_by_hand(runs):
    _, switching, _ = instance_power(runs["report"])
    assert within(switching, 2 * DENSITY * 1e9 * runs["load"] * 1e-12 * VDD ** 2 / 2, 0.01), switching


# the deck's own figures hang together: outputs at their rails, the mean of four edges, and each edge well under
# the load's CV2, which it leaves out
def test_deck_edges_and_rails(runs):
    log = runs["log"]
    for name, high in RAILS.items():
        assert abs(printed(log, name) - high * VDD) <= RAIL_MARGIN, name
    edges = [printed(log, name) for name in FIGURES[:-1]]
    assert printed(log, "e_edge") == pytest.approx(sum(edges) / len(edges), rel=1e-5)
    assert all(0 < edge < 0.2 * runs["load"] * 1e-12 * VDD ** 2 for edge in edges), edges


# The deck's load is the FO4 load, four A0 pins of bowl_ptm_1 in the same Liberty. Both runs take the deck's own
# figure, so it need only stay within 1 % of the Liberty's as the views are rebuilt.
def test_deck_load_and_slew_from_the_liberty(runs):
    text = LIBERTY.read_text()
    assert runs["load"] == pytest.approx(4 * pin_capacitance(text, "bowl_ptm_1", "A0"), rel=0.01)
    assert runs["slew"] == pytest.approx(0.0531329, rel=1e-6)
    table = re.search(r'cell \("bowl_xor2dr_1"\).*?rise_power \("bowl_energy"\) \{\s*index_1 \("([^"]+)"\)', text,
                      re.S)
    assert table and float(table[1].split(",")[2]) == pytest.approx(runs["slew"], rel=1e-6)


# readers on written texts
REPORT = """     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 4.636346e-07 6.077938e-06 1.075189e-11 6.541583e-06 u1
"""


def test_instance_power_is_read():
    assert instance_power(REPORT) == pytest.approx((4.636346e-07, 6.077938e-06, 1.075189e-11), rel=1e-9)


@pytest.mark.parametrize("report, words", [
    ("", "0 rows"),
    (REPORT + REPORT.splitlines()[-1] + "\n", "2 rows"),
    (REPORT.replace("4.636346e-07", "-nan"), "given as '-nan'"),
    (REPORT.replace(" 1.075189e-11", ""), "holds 3 figures"),
    (REPORT.replace("6.541583e-06", "6.641583e-06"), "does not add up"),
    ("Warning: lib/x.lib line 4, library bowl not found.\n" + REPORT, "OpenSTA reported: Warning"),
])
def test_unusable_report_fails(report, words):
    with pytest.raises(PowerError, match=words):
        instance_power(report)


def test_measurement_is_read_once():
    log = "e_edge              =  4.66145e-15\n"
    assert printed(log, "e_edge") == 4.66145e-15
    with pytest.raises(PowerError, match="printed 0 times"):
        printed(log, "e_rise1")
    with pytest.raises(PowerError, match="printed 2 times"):
        printed(log + log, "e_edge")
    with pytest.raises(PowerError, match="given as 'failed'"):
        printed("e_rise1 = failed\n", "e_rise1")


def test_deck_load_and_slew_are_read():
    text = DECK.read_text()
    assert deck_load(text) == pytest.approx(0.01874785, rel=1e-9)
    assert deck_slew(text) == pytest.approx(0.6 * 0.0885548, rel=1e-9)


@pytest.mark.parametrize("text, words", [
    ("", "0 times"),
    (".param load=18.759068f\n.param load=18.759068f\n", "2 times"),
    (".param load=18.75906Sf\n", "given as"),
])
def test_unusable_deck_load_fails(text, words):
    with pytest.raises(PowerError, match=words):
        deck_load(text)


@pytest.mark.parametrize("line, words", [
    ("", "0 sources"),
    ("va1   a1 0 pwl(0 0 0.2n 0 0.2885548n)", "not time and level pairs"),
    ("va1   a1 0 pwl(0 0 0.2n 0 0.2885548u 1.8)", "not in ns or ps"),
    ("va1   a1 0 pwl(0 1.8 0.2n 1.8 0.2885548n 0)", "not a rise"),
    ("va1   a1 0 pwl(0 0 0.2n 0 0.2885548n 1.7)", "not a rise"),
])
def test_unusable_deck_ramp_fails(line, words):
    with pytest.raises(PowerError, match=words):
        deck_slew(line + "\n")


def test_pin_capacitance_is_read():
    text = LIBERTY.read_text()
    assert pin_capacitance(text, "bowl_ptm_1", "A0") > 0
    with pytest.raises(PowerError, match="no cell bowl_missing_1"):
        pin_capacitance(text, "bowl_missing_1", "A0")
    with pytest.raises(PowerError, match="no pin A2"):
        pin_capacitance(text, "bowl_ptm_1", "A2")


@pytest.mark.parametrize("ours, theirs, agree", [(1.0999, 1.0, True), (1.1001, 1.0, False), (0.9001, 1.0, True),
                                                 (0.8999, 1.0, False), (1.0, 1.1001, True), (1.0, 1.1112, False)])
def test_within_either_side_of_the_share(ours, theirs, agree):
    assert within(ours, theirs, SHARE) is agree
