# Internal power of the dual-rail cells in OpenSTA against plain ngspice decks of the same edges
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

import pytest

from bowl import spice
from conftest import CASES, ROOT

SHARE = 0.10

# The switching input pair makes 0.1 transitions a ns (the library's time unit) and the other pair is held, so
# every edge fires the internal_power groups of the switching pin on X and on X_N, and nothing else switches.
DENSITY = 0.1
RAIL_MARGIN = 0.01


@dataclass(frozen=True)
class EnergyCase:
    cell: str
    corner: str
    deck: str
    design: str
    source: str
    switching: tuple
    high: tuple
    low: tuple
    figures: tuple
    rails: dict
    edge_share: float

    @property
    def vdd(self):
        return spice.CORNERS[self.corner].vdd

    @property
    def liberty(self):
        return ROOT / "lib" / f"bowl__{spice.CORNERS[self.corner].liberty_name}.lib"

    @property
    def netlist(self):
        return ROOT / "build" / "extracted" / f"{self.cell}.spice"

    @property
    def module(self):
        return self.design.removesuffix(".v")


# OpenSTA looks the energy up at the input slew and output load that we set, from tables characterised with
# straight ramps and ideal loads. Each deck drives the switching pair with the same ramps (the slew is an index
# value, so only the load can need interpolating) into ideal loads of the same capacitance. Its figure is the one
# that Liberty holds: energy from VPWR over the edge, less the CV2 of the output that rises, as the mean over the
# input's rise and fall in every side state that Liberty averages. For A of bowl_xor2dr_1 those are B = 0 and
# B = 1, which OpenSTA can't tell apart. B of bowl_and2dr_1 moves X and X_N only at A = 1, so its deck has that
# one state. OpenSTA adds the groups of X and X_N, so the cell's internal power must be that energy times the
# transitions a second.
#
# The rails give where each output sits as the windows start and end. The XOR's copy 1 has B = 0 and copy 2 has
# B = 1. The edge share bounds each edge against its load's CV2, which the deck leaves out. At the XOR's FO4 load
# an edge is well under a fifth of it. The AND's load of 3.41 fF is light enough that its edges come to nearly
# half of CV2, so there the bound is CV2 itself, which an edge that kept the CV2 in would exceed.
XOR = EnergyCase(
    cell="bowl_xor2dr_1", corner="tt", deck="xor2dr_energy.sp", design="xor2dr_energy.v", source="va1",
    switching=("A", "A_N"), high=("B_N",), low=("B",),
    figures=("e_rise1", "e_fall1", "e_rise2", "e_fall2", "e_edge"),
    rails={"x1_start": 0, "xn1_start": 1, "x1_middle": 1, "xn1_middle": 0, "x1_end": 0, "xn1_end": 1,
           "x2_start": 1, "xn2_start": 0, "x2_middle": 0, "xn2_middle": 1, "x2_end": 1, "xn2_end": 0},
    edge_share=0.2)
AND = EnergyCase(
    cell="bowl_and2dr_1", corner="ss", deck="and2dr_energy_ss.sp", design="and2dr_energy.v", source="vb",
    switching=("B", "B_N"), high=("A",), low=("A_N",),
    figures=("e_rise", "e_fall", "e_edge"),
    rails={"x_start": 0, "xn_start": 1, "x_middle": 1, "xn_middle": 0, "x_end": 0, "xn_end": 1},
    edge_share=1.0)
ENERGY_CASES = (XOR, AND)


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


def deck_slew(text, source, vdd):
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
    if not (low == start_level == 0 and high == vdd and end > begin):
        raise PowerError(f"{source}'s first ramp is not a rise from 0 to {vdd} V")
    return 0.6 * (end - begin)


def cell_block(text, cell):
    block = re.search(rf'^    cell \("{re.escape(cell)}"\) \{{(.*?)^    \}}', text, re.S | re.M)
    if not block:
        raise PowerError(f"the Liberty has no cell {cell}")
    return block[1]


def pin_capacitance(text, cell, pin):
    """A pin's `capacitance` in a Liberty text (pF)."""
    group = re.search(rf'^        pin \("{re.escape(pin)}"\) \{{(.*?)^        \}}', cell_block(text, cell), re.S | re.M)
    if not group:
        raise PowerError(f"{cell} has no pin {pin}")
    found = re.findall(r"^\s*capacitance\s*:\s*(\S+?)\s*;", group[1], re.M)
    if len(found) != 1:
        raise PowerError(f"{cell} pin {pin} gives {len(found)} capacitances, not one")
    return number(found[0], f"{cell} pin {pin} capacitance")


def energy_grid(text, cell):
    """The slew (ns) and load (pF) indices that every energy table of a cell in a Liberty text shares."""
    found = set(re.findall(r'(?:rise|fall)_power \("bowl_energy"\) \{\s*index_1 \("([^"]*)"\);\s*'
                           r'index_2 \("([^"]*)"\);', cell_block(text, cell)))
    if len(found) != 1:
        raise PowerError(f"{cell}'s energy tables are on {len(found)} grids, not one")
    return tuple([number(word.strip(), f"{cell}'s energy index") for word in indices.split(",")]
                 for indices in found.pop())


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


# the two runs of each case
def sta_script(case, slew, load):
    return "\n".join([
        f"read_liberty {case.liberty}", f"read_verilog {CASES / case.design}", f"link_design {case.module}",
        f"set_input_transition {slew:.7g} [get_ports {{A A_N B B_N}}]",
        f"set_load {load:.9g} [get_ports {{X X_N}}]",
        f"set_power_activity -input_ports {{{' '.join(case.switching)}}} -density {DENSITY} -duty 0.5",
        *(f"set_power_activity -input_ports {{{port}}} -density 0 -duty 0" for port in case.low),
        *(f"set_power_activity -input_ports {{{port}}} -density 0 -duty 1" for port in case.high),
        "report_power -instances [get_cells u1] -digits 6", "exit", ""])


@pytest.fixture(scope="module", params=ENERGY_CASES, ids=lambda case: f"{case.cell}-{case.corner}")
def runs(request, tmp_path_factory):
    case = request.param
    if not case.netlist.is_file():
        pytest.fail(f"no {case.netlist.relative_to(ROOT)}; `make liberty` builds it")
    for tool in ("ngspice", "sta"):
        if not shutil.which(tool):
            pytest.fail(f"no {tool} on the PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the deck can't find the kit's models")
    folder = tmp_path_factory.mktemp(f"power_{case.cell}_{case.corner}")
    (folder / "models.spice").write_text(spice.models(spice.CORNERS[case.corner]))
    shutil.copy(case.netlist, folder / case.netlist.name)
    shutil.copy(CASES / case.deck, folder / case.deck)
    deck = (CASES / case.deck).read_text()
    slew, load = deck_slew(deck, case.source, case.vdd), deck_load(deck)
    (folder / "power.tcl").write_text(sta_script(case, slew, load))
    sta = subprocess.Popen(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=folder,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    simulated = subprocess.run(["ngspice", "-b", case.deck], cwd=folder, capture_output=True, text=True)
    reported = sta.communicate()[0]
    assert simulated.returncode == 0, simulated.stdout[-2000:] + simulated.stderr[-2000:]
    assert sta.returncode == 0, reported[-2000:]
    return {"case": case, "log": simulated.stdout + simulated.stderr, "report": reported, "slew": slew,
            "load": load}


def test_internal_power_against_the_deck(runs):
    internal, _, _ = instance_power(runs["report"])
    energy = printed(runs["log"], "e_edge")
    expected = energy * DENSITY * 1e9
    figures = (f"{runs['case'].cell} at {runs['case'].corner}: OpenSTA gives {internal * 1e6:.4f} uW of internal "
               f"power, the deck {energy * 1e15:.4f} fJ an edge at {DENSITY * 1e9:g} edges a second, "
               f"{expected * 1e6:.4f} uW, a ratio of {internal / expected:.4f}")
    print(figures)
    assert within(internal, expected, SHARE), figures


# the switching power is density times CV2/2 on each of the two outputs, so a load or density taken in other
# units than we think is caught here
def test_switching_power_by_hand(runs):
    _, switching, _ = instance_power(runs["report"])
    vdd = runs["case"].vdd
    assert within(switching, 2 * DENSITY * 1e9 * runs["load"] * 1e-12 * vdd ** 2 / 2, 0.01), switching


# the deck's own figures hang together: outputs at their rails, the mean of the edges, and each edge under its
# share of the load's CV2, which it leaves out
def test_deck_edges_and_rails(runs):
    case, log = runs["case"], runs["log"]
    for name, high in case.rails.items():
        assert abs(printed(log, name) - high * case.vdd) <= RAIL_MARGIN, name
    edges = [printed(log, name) for name in case.figures[:-1]]
    assert printed(log, "e_edge") == pytest.approx(sum(edges) / len(edges), rel=1e-5)
    assert all(0 < edge < case.edge_share * runs["load"] * 1e-12 * case.vdd ** 2 for edge in edges), edges


# The XOR's load is the FO4 load, four A0 pins of bowl_ptm_1 in the same Liberty. Both runs take the deck's own
# figure, so it need only stay within 1 % of the Liberty's as the views are rebuilt. The AND's load is the third
# load index of its own energy tables, which come from the kit's grid and stay put.
def test_deck_load_and_slew_from_the_liberty(runs):
    case = runs["case"]
    text = case.liberty.read_text()
    slews, loads = energy_grid(text, case.cell)
    if case is XOR:
        assert runs["load"] == pytest.approx(4 * pin_capacitance(text, "bowl_ptm_1", "A0"), rel=0.01)
    else:
        assert runs["load"] == pytest.approx(loads[2], rel=1e-6)
    assert runs["slew"] == pytest.approx(0.0531329, rel=1e-6)
    assert slews[2] == pytest.approx(runs["slew"], rel=1e-6)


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


# the AND's names are the XOR's without the copy's number, and neither is taken for the other
def test_measurement_names_of_one_copy():
    log = "e_rise1             =  4.52236e-15\ne_rise              =  4.06795e-15\n"
    assert printed(log, "e_rise") == 4.06795e-15
    assert printed(log, "e_rise1") == 4.52236e-15
    with pytest.raises(PowerError, match="printed 0 times"):
        printed(log.splitlines()[0], "e_rise")
    with pytest.raises(PowerError, match="printed 0 times"):
        printed(log.splitlines()[1], "e_rise1")


@pytest.mark.parametrize("case, load, slew", [(XOR, 0.02811992, 0.6 * 0.0885548), (AND, 0.00340849, 0.6 * 0.0885548)],
                         ids=lambda value: getattr(value, "cell", None))
def test_deck_load_and_slew_are_read(case, load, slew):
    text = (CASES / case.deck).read_text()
    assert deck_load(text) == pytest.approx(load, rel=1e-9)
    assert deck_slew(text, case.source, case.vdd) == pytest.approx(slew, rel=1e-9)


# each deck's ramp is a rise to its own corner's supply only
@pytest.mark.parametrize("case, other", [(XOR, AND), (AND, XOR)], ids=("xor-at-ss", "and-at-tt"))
def test_deck_ramp_at_the_other_supply_fails(case, other):
    with pytest.raises(PowerError, match=f"not a rise from 0 to {other.vdd} V"):
        deck_slew((CASES / case.deck).read_text(), case.source, other.vdd)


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
        deck_slew(line + "\n", XOR.source, XOR.vdd)


RAMP = "vb    b 0 pwl(0 0 0.2n 0 0.2885548n 1.6 4.2n 1.6 4.2885548n 0)"


def test_ramp_of_the_second_source_is_read():
    assert deck_slew(RAMP + "\n", AND.source, AND.vdd) == pytest.approx(0.6 * 0.0885548, rel=1e-9)


@pytest.mark.parametrize("text, words", [
    (RAMP.replace("vb    b", "vbn   bn"), "0 sources"),
    (RAMP.replace("vb    b", "va1   a1"), "0 sources"),
    (RAMP + "\n" + RAMP, "2 sources"),
    (RAMP.replace("0.2885548n 1.6", "0.2885548n 1.8"), "not a rise from 0 to 1.6 V"),
    (RAMP.replace("0.2885548n 1.6", "0.2885548n 1.61"), "not a rise from 0 to 1.6 V"),
    (RAMP.replace("0.2885548n 1.6", "0.2885548n 1.59"), "not a rise from 0 to 1.6 V"),
    (RAMP.replace("0.2885548n 1.6", "0.2885548n l.6"), "given as 'l.6'"),
])
def test_unusable_ramp_of_the_second_source_fails(text, words):
    with pytest.raises(PowerError, match=words):
        deck_slew(text + "\n", AND.source, AND.vdd)


@pytest.mark.parametrize("case", ENERGY_CASES, ids=lambda case: case.corner)
def test_pin_capacitance_is_read(case):
    text = case.liberty.read_text()
    assert pin_capacitance(text, "bowl_ptm_1", "A0") > 0
    with pytest.raises(PowerError, match="no cell bowl_missing_1"):
        pin_capacitance(text, "bowl_missing_1", "A0")
    with pytest.raises(PowerError, match="no pin A2"):
        pin_capacitance(text, "bowl_ptm_1", "A2")


@pytest.mark.parametrize("ours, theirs, agree", [(1.0999, 1.0, True), (1.1001, 1.0, False), (0.9001, 1.0, True),
                                                 (0.8999, 1.0, False), (1.0, 1.1001, True), (1.0, 1.1112, False)])
def test_within_either_side_of_the_share(ours, theirs, agree):
    assert within(ours, theirs, SHARE) is agree


@pytest.mark.parametrize("case, load", [(XOR, 0.00267906), (AND, 0.00340849)],
                         ids=lambda value: getattr(value, "cell", None))
def test_energy_grid_is_read(case, load):
    slews, loads = energy_grid(case.liberty.read_text(), case.cell)
    assert len(slews) == len(loads) == 7
    assert slews[2] == pytest.approx(0.0531329, rel=1e-9)
    assert loads[2] == pytest.approx(load, rel=1e-9)


def grid_text(fall_loads="0.0005000000, 0.0013054700, 0.0034084900"):
    slews = 'index_1 ("0.0100000000, 0.0230506000, 0.0531329000");'
    return "\n".join([
        '    cell ("bowl_and2dr_1") {',
        '        pin ("X") {',
        '            internal_power () {',
        '                related_pin : "B";',
        '                rise_power ("bowl_energy") {',
        f'                    {slews}',
        '                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900");',
        '                }',
        '                fall_power ("bowl_energy") {',
        f'                    {slews}',
        f'                    index_2 ("{fall_loads}");',
        '                }',
        '            }',
        '        }',
        '    }', ""])


def test_written_energy_grid_is_read():
    slews, loads = energy_grid(grid_text(), "bowl_and2dr_1")
    assert slews == pytest.approx([0.01, 0.0230506, 0.0531329], rel=1e-9)
    assert loads == pytest.approx([0.0005, 0.00130547, 0.00340849], rel=1e-9)


@pytest.mark.parametrize("text, cell, words", [
    (grid_text(), "bowl_xor2dr_1", "no cell bowl_xor2dr_1"),
    (grid_text().replace('("bowl_energy")', '("bowl_delay")'), "bowl_and2dr_1", "on 0 grids"),
    (grid_text("0.0005000000, 0.0013054700, 0.0034084901"), "bowl_and2dr_1", "on 2 grids"),
    (grid_text().replace("0.0034084900", "0.00340849OO"), "bowl_and2dr_1", "given as '0.00340849OO'"),
])
def test_unusable_energy_grid_fails(text, cell, words):
    with pytest.raises(PowerError, match=words):
        energy_grid(text, cell)
