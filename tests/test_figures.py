import contextlib
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from bowl import characterise, describe, expression, figures, spice

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8

# bowl_ptm_1 with S = 1, A1 = 0 and A0 = 1, where the off transmission gate leaks from A0 into A1
LEAKAGE_STATE = {"A0": 1, "A1": 0, "S": 1, "S_N": 0}
LEAKAGE_DECK = """* bowl_ptm_1 sleep leakage in one state, every source's current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
.temp 25
.option gmin=1e-18
vpwr vpwr 0 1.8
va0 a0 0 1.8
va1 a1 0 0
vs s 0 1.8
vsn sn 0 0
x1 a0 a1 s sn y vpwr 0 vpwr 0 bowl_ptm_1
.control
set num_threads=1
op
print i(vpwr)
print i(va0)
print i(va1)
print i(vs)
print i(vsn)
quit
.endc
.end
"""
LEAKAGE_LEVELS = {"vpwr": 1.8, "va0": 1.8, "va1": 0.0, "vs": 1.8, "vsn": 0.0}
SELECT_NETLIST = "build/extracted/bowl_ptm_1.spice"


def close(first, second, share, floor=0.0):
    return abs(first - second) <= max(share * abs(second), floor)


def ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)


# the simulations, run side by side once for the module
@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("figures")
    # taken before figures extract what is missing, so that the second deck only reads what `make library` wrote
    extracted = (ROOT / SELECT_NETLIST).is_file()
    # the netlists are extracted from the drawn cells, which a fresh tree has not drawn yet
    if not all((ROOT / "build/gds" / f"{name}.gds").is_file() for name in ("bowl_ptm_1", "bowl_dly_1")):
        subprocess.run(["make", "-C", str(ROOT), "drawing"], check=True, capture_output=True)
    with contextlib.chdir(ROOT):
        benches, slew = figures.benches(["cells/bowl_ptm_1.py", "cells/bowl_dly_1.py"])
        chosen = {bench.cell.name: bench for bench in benches if not bench.beside}
        with ThreadPoolExecutor(5) as pool:
            ptm = pool.submit(figures.run_bench, (chosen["bowl_ptm_1"], slew, folder / "ptm"))
            dly = pool.submit(figures.run_bench, (chosen["bowl_dly_1"], slew, folder / "dly"))
            leakage = pool.submit(ngspice, LEAKAGE_DECK.format(netlist=chosen["bowl_ptm_1"].netlist.resolve()),
                                  folder / "leakage")
            bench = pool.submit(subprocess.run, ["ngspice", "-b", "benches/fo4_spread.sp"], cwd=ROOT,
                                capture_output=True, text=True)
            select = pool.submit(subprocess.run, ["ngspice", "-b", "benches/ptm_select_fo4.sp"], cwd=ROOT,
                                 capture_output=True, text=True) if extracted else None
            return {"ptm": ptm.result(), "dly": dly.result(), "leakage": leakage.result(), "bench": bench.result(),
                    "select": select and select.result(), "benches": chosen, "slew": slew, "folder": folder}


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    assert len(found) == 1, f"{name} is printed {len(found)} times"
    return float(found[0])


def test_sleep_leakage_against_a_sum_of_source_currents(simulated):
    done = simulated["leakage"]
    assert done.returncode == 0, done.stderr
    currents = {name: printed(done.stdout, f"i({name})") for name in LEAKAGE_LEVELS}
    powers = {name: -LEAKAGE_LEVELS[name] * current for name, current in currents.items()}
    total = sum(powers.values())
    state = expression.states(["A0", "A1", "S", "S_N"], "S ^ S_N").index(LEAKAGE_STATE)
    ours = simulated["ptm"].leakage[state]
    assert close(ours, total, 0.02), (ours, total)

    # A0 gives about 2 % of the sum here, so each source is held to the same bound as well
    names = {"vpwr": f"vddl{state}", "va0": f"vl{state}_A0", "va1": f"vl{state}_A1", "vs": f"vl{state}_S",
             "vsn": f"vl{state}_S_N"}
    each = simulated["ptm"].sources[state]
    assert sorted(each) == sorted(names.values())
    assert powers["va0"] > 0
    for name, power in powers.items():
        assert close(each[names[name]], power, 0.02, 1e-18), (name, each[names[name]], power)


def test_fo4_spread_against_the_bench_deck(simulated):
    done = simulated["bench"]
    assert done.returncode == 0, done.stderr
    log = done.stdout + done.stderr
    theirs = {name: printed(log, name) for name in ("a_rise", "a_fall", "slowest", "fastest", "spread", "mean")}
    edges = {edge.input_edge: edge.delay for edge in simulated["dly"].edges}
    assert sorted(edges) == ["fall", "rise"]

    # each edge on its own, so that a swapped pair can't pass
    assert close(edges["rise"], theirs["a_rise"], 0.03, 2e-12), (edges, theirs)
    assert close(edges["fall"], theirs["a_fall"], 0.03, 2e-12), (edges, theirs)
    assert not close(edges["rise"], theirs["a_fall"], 0.03, 2e-12)
    width, mean = figures.spread(list(edges.values()))
    assert close(width, theirs["spread"], 0.03, 2e-12)
    assert close(mean, theirs["mean"], 0.03, 2e-12)
    assert close(max(edges.values()), theirs["slowest"], 0.03, 2e-12)
    assert close(min(edges.values()), theirs["fastest"], 0.03, 2e-12)


def test_energy_of_one_edge_from_the_written_waves(simulated):
    # S rises with A0 = 0 and A1 = 1 held: Y falls and the mux node charges from A1's driver
    bench = simulated["benches"]["bowl_ptm_1"]
    with contextlib.chdir(ROOT):
        _, planned, written, _, back, _ = figures.deck(bench, simulated["slew"])
    index = next(number for number, copy in enumerate(planned) if copy.pin == "S" and copy.side == {"A0": 0, "A1": 1})
    table = np.loadtxt(simulated["folder"] / "ptm" / "waves.txt")
    time = table[:, 0]
    column = {name: table[:, 2 * number + 1] for number, name in enumerate(written)}

    def charge(name):
        inside = (time > figures.START) & (time < back)
        points = np.concatenate(([figures.START], time[inside], [back]))
        current = np.interp(points, time, column[f"i({name})"])
        return -float(np.sum((current[1:] + current[:-1]) * np.diff(points)) / 2)

    # the cell's supply, both drivers' supplies and the held driver inputs (A0's at 1.8 V, A1's at 0 V)
    held = {f"vdd{index}": VDD, f"vdrv{index}_A0": VDD, f"vdrv{index}_A1": VDD, f"v{index}_A0": VDD, f"v{index}_A1": 0.0}
    expected = sum(volts * charge(name) for name, volts in held.items())
    assert VDD * charge(f"vdrv{index}_A1") > 0.5 * expected > 0

    edge = next(edge for edge in simulated["ptm"].edges
                if edge.pin == "S" and edge.side == {"A0": 0, "A1": 1} and edge.input_edge == "rise")
    assert not edge.output_rose
    assert close(edge.energy, expected, 0.01), (edge.energy, expected)



# a second simulation of one edge, from a plain deck that shares no code with bowl.figures
def test_select_edge_against_a_second_deck(simulated):
    done = simulated["select"]
    if done is None:
        pytest.fail(f"no {SELECT_NETLIST}; run `make library` first")
    assert done.returncode == 0, done.stdout + done.stderr
    # the deck's ramp is written out for the kit's third slew index
    assert simulated["slew"] == pytest.approx(53.1329e-12, rel=1e-6, abs=0)
    theirs = {name: printed(done.stdout + done.stderr, name) for name in ("delay", "energy")}
    edge = next(edge for edge in simulated["ptm"].edges
                if edge.pin == "S" and edge.side == {"A0": 0, "A1": 1} and edge.input_edge == "rise")
    assert close(edge.delay, theirs["delay"], 0.03), (edge.delay, theirs["delay"])
    assert close(edge.energy, theirs["energy"], 0.03), (edge.energy, theirs["energy"])


def test_a_missing_figure_in_the_deck_log_fails():
    with pytest.raises(AssertionError, match="printed 0 times"):
        printed("delay = 2.0e-10 targ= 1.2e-09 trig= 1.0e-09\n", "energy")

# spread
def test_spread_in_either_order():
    assert figures.spread([100e-12, 250e-12]) == pytest.approx((150e-12, 175e-12))
    assert figures.spread([250e-12, 100e-12]) == pytest.approx((150e-12, 175e-12))
    assert figures.spread([120e-12, 90e-12, 200e-12]) == pytest.approx((110e-12, 410e-12 / 3))


def test_spread_of_nothing_fails():
    with pytest.raises(spice.MeasureError):
        figures.spread([])


# delay
def waves(end_level=0.0, points=2001):
    time = np.linspace(0, 5e-9, points)
    pin = np.interp(time, [1e-9, 1.1e-9], [0.0, VDD])
    output = np.interp(time, [1.3e-9, 1.5e-9], [VDD, end_level])
    return time, pin, output


def test_delay_from_the_middle_of_each_swing():
    time, pin, output = waves()
    assert figures.delay(time, pin, output, VDD, True, False, 0.5e-9, 4.9e-9) == pytest.approx(0.35e-9, abs=1e-13)


def test_delay_with_an_output_just_inside_its_rail():
    time, pin, output = waves(end_level=0.099 * VDD)
    found = figures.delay(time, pin, output, VDD, True, False, 0.5e-9, 4.9e-9)
    middle = (VDD + 0.099 * VDD) / 2
    assert found == pytest.approx(1.3e-9 + 0.2e-9 * (VDD - middle) / (VDD - 0.099 * VDD) - 1.05e-9, abs=1e-13)


def test_delay_with_an_output_just_past_its_rail_fails():
    time, pin, output = waves(end_level=0.101 * VDD)
    with pytest.raises(spice.MeasureError, match="does not settle"):
        figures.delay(time, pin, output, VDD, True, False, 0.5e-9, 4.9e-9)


def test_delay_of_an_output_that_never_crosses_fails():
    time, pin, _ = waves()
    with pytest.raises(spice.MeasureError):
        figures.delay(time, pin, np.full_like(time, VDD), VDD, True, False, 0.5e-9, 4.9e-9)


def test_delay_of_an_output_moving_the_wrong_way_fails():
    time, pin, output = waves()
    with pytest.raises(spice.MeasureError):
        figures.delay(time, pin, output, VDD, True, True, 0.5e-9, 4.9e-9)


# measure, on a delay element's waves
def inverter_copy():
    cell = describe.load(ROOT / "cells" / "bowl_dly_1.py")
    copy = figures.Copy("A", ("A",), {}, {"vdd0": ("pwr0", VDD)}, [])
    time = np.linspace(0, 10e-9, 4001)
    pin = np.interp(time, [1e-9, 1.1e-9, 5e-9, 5.1e-9], [0, VDD, VDD, 0])
    output = np.interp(time, [1.2e-9, 1.3e-9, 5.3e-9, 5.5e-9], [VDD, 0, 0, VDD])
    found = {"v(p0_A)": pin, "v(y0_Y)": output, "i(vy0_Y)": np.zeros_like(time), "i(vdd0)": np.zeros_like(time)}
    return cell, copy, time, found


def test_measure_labels_each_edge():
    cell, copy, time, found = inverter_copy()
    edges = figures.measure(time, found, cell, [copy], VDD, 4e-9, 10e-9)
    assert [(edge.input_edge, edge.output_rose) for edge in edges] == [("rise", False), ("fall", True)]
    assert edges[0].delay == pytest.approx(0.2e-9, abs=1e-13)
    assert edges[1].delay == pytest.approx(0.35e-9, abs=1e-13)


def test_measure_refuses_an_output_that_follows_its_input():
    cell, copy, time, found = inverter_copy()
    found["v(y0_Y)"] = VDD - found["v(y0_Y)"]
    with pytest.raises(spice.MeasureError, match="A rise to Y"):
        figures.measure(time, found, cell, [copy], VDD, 4e-9, 10e-9)


# energy
def test_energy_leaves_out_the_switching_sources_and_the_load():
    time = np.linspace(0, 2e-9, 201)
    copy = figures.Copy("A", ("A",), {}, {"vdd0": ("pwr0", VDD), "v0_A": ("g0_A", None), "vdrv0_A": ("drv0_A", VDD),
                                          "v0_B": ("g0_B", VDD)}, ["v0_A", "vdrv0_A"])
    found = {"i(vdd0)": np.full_like(time, -3e-6), "i(v0_A)": np.full_like(time, -5e-6), "v(g0_A)": time / 2e-9 * VDD,
             "i(vdrv0_A)": np.full_like(time, -7e-6), "i(v0_B)": np.full_like(time, -1e-6),
             "i(vy0_Y)": np.full_like(time, 2e-6)}
    held = VDD * (3e-6 + 1e-6) * 1e-9
    assert figures.energy(time, found, copy, 0, {"Y": False}, VDD, 0.5e-9, 1.5e-9) == pytest.approx(held, rel=1e-9)
    assert figures.energy(time, found, copy, 0, {"Y": True}, VDD, 0.5e-9, 1.5e-9) == pytest.approx(
        held - VDD * 2e-6 * 1e-9, rel=1e-9)


# leakage from the log
def test_leakage_of_every_source():
    log = "i(vddl0) = -1.000000e-12\ni(vl0_A) = -2.000000e-12\ni(vl0_B) = 5.000000e-12\n"
    found = figures.leakage(log, [{"vddl0": VDD, "vl0_A": VDD, "vl0_B": 0.0}])
    assert found == [{"vddl0": pytest.approx(VDD * 1e-12), "vl0_A": pytest.approx(VDD * 2e-12), "vl0_B": 0.0}]


def test_garbled_leakage_log_fails():
    with pytest.raises(spice.SpiceError):
        figures.leakage("i(vddl0) = -1.0e-12\ni(vl0_A) = nonsense\n", [{"vddl0": VDD, "vl0_A": VDD}])
    with pytest.raises(spice.SpiceError):
        figures.leakage("i(vddl0) = -1.0e-12\n", [{"vddl0": VDD, "vl0_A": VDD}])


# waves file
def test_waves_are_read(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("".join(f"{t:e} {t * 2:e} {t:e} {t * 3:e}\n" for t in (0.0, 1e-12, 2e-12)))
    time, found = figures.read_waves(path, ["a", "b"])
    assert list(found["b"]) == pytest.approx([0, 3e-12, 6e-12])


@pytest.mark.parametrize("text", ["0 1 0 2\n1e-12 1 1e-12 x\n2e-12 1 2e-12 2\n",
                                  "0 1 0 2\n1e-12 1 1e-12\n2e-12 1 2e-12 2\n",
                                  "0 1 0 2\n1e-12 nan 1e-12 2\n2e-12 1 2e-12 2\n"])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        figures.read_waves(path, ["a", "b"])


def test_missing_waves_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        figures.read_waves(tmp_path / "waves.txt", ["a"])


# netlists
def test_present_netlist_is_not_extracted_again(tmp_path, monkeypatch):
    (tmp_path / "nocell.spice").write_text(".subckt nocell A Y\n.ends\n")
    monkeypatch.setattr(figures, "EXTRACT", ["false"])
    assert figures.extracted(["nocell"], tmp_path, tmp_path / "absent.toml") == {"nocell": tmp_path / "nocell.spice"}


def test_missing_netlist_without_a_config_fails(tmp_path):
    with pytest.raises(figures.FiguresError, match="no netlist for nocell"):
        figures.extracted(["nocell"], tmp_path, tmp_path / "absent.toml")


def test_missing_netlist_that_extraction_fails_on(tmp_path, monkeypatch):
    config = tmp_path / "config.toml"
    config.write_text("")
    monkeypatch.setattr(figures, "EXTRACT", ["false"])
    with pytest.raises(figures.FiguresError, match="signoff extract failed"):
        figures.extracted(["nocell"], tmp_path, config)


def test_missing_netlist_that_extraction_does_not_write(tmp_path, monkeypatch):
    config = tmp_path / "config.toml"
    config.write_text("")
    monkeypatch.setattr(figures, "EXTRACT", ["true"])
    with pytest.raises(figures.FiguresError, match="wrote no netlist for nocell"):
        figures.extracted(["nocell"], tmp_path, config)


# data pins
def test_data_pins_of_the_descriptions():
    assert figures.data_pins(describe.load(ROOT / "cells" / "bowl_ptm_1.py")) == ("A0", "A1")
    assert figures.data_pins(describe.load(ROOT / "cells" / "bowl_dly_1.py")) == ("A",)


def test_data_pins_of_a_netlist(tmp_path):
    path = tmp_path / "nocell.spice"
    path.write_text(".subckt nocell A B Y VPWR VGND\nX0 Y B VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    "X1 Y A m VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\nX2 m B A VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                    ".ends nocell\n")
    assert figures.netlist_data_pins(path, "nocell", ["A", "B"]) == ("A",)
    with pytest.raises(figures.FiguresError):
        figures.netlist_data_pins(path, "othercell", ["A", "B"])


# kit cells
KIT_BLOCK = """
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023020000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
            }
        }"""


def test_kit_cell_from_its_liberty():
    cell, area = figures.kit_cell("nokit_inv", KIT_BLOCK)
    assert (cell.inputs, cell.outputs, cell.function, cell.legal, area) == (["A"], ["Y"], {"Y": "(!A)"}, "", 3.7536)
    assert len(figures.copies(cell)) == 1


def test_kit_cell_area_with_two_spaces():
    # the kit writes some areas as "area :  8.758400000;"
    _, area = figures.kit_cell("nokit_inv", KIT_BLOCK.replace("area : 3.7536000000;", "area :  8.758400000;"))
    assert area == 8.7584


def test_kit_cell_without_an_area_fails():
    with pytest.raises(figures.FiguresError, match="0 areas"):
        figures.kit_cell("nokit_inv", KIT_BLOCK.replace("        area : 3.7536000000;\n", ""))


def test_kit_cell_without_a_function_fails():
    with pytest.raises(figures.FiguresError, match="no function"):
        figures.kit_cell("nokit_inv", KIT_BLOCK.replace('            function : "(!A)";\n', ""))


def test_kit_cell_reading_an_unknown_pin_fails():
    with pytest.raises(figures.FiguresError, match="reads B"):
        figures.kit_cell("nokit_inv", KIT_BLOCK.replace("(!A)", "(!B)"))


def test_unknown_kit_cell_fails():
    with pytest.raises(figures.FiguresError, match="no cell nokit"):
        figures.kit_block("nokit")


def test_input_slews_that_differ_fail(monkeypatch):
    grids = {"nokit_a": [0.01, 0.02, 0.0531329], "nokit_b": [0.01, 0.02, 0.06]}
    monkeypatch.setattr(characterise, "kit_grid", lambda name: (grids[name], []))
    assert figures.input_slew(["nokit_a"]) == pytest.approx(53.1329e-12)
    with pytest.raises(figures.FiguresError):
        figures.input_slew(["nokit_a", "nokit_b"])


# copies
def test_copies_of_the_mux():
    found = figures.copies(describe.load(ROOT / "cells" / "bowl_ptm_1.py"))
    assert len(found) == 6
    assert {copy.moved for copy in found} == {("A0",), ("A1",), ("S", "S_N")}
    assert all(copy.side["A0"] != copy.side["A1"] for copy in found if copy.pin == "S")


# area
@pytest.mark.parametrize("height, area", [("2.380", 3.68 * 2.38), ("2.3804", 3.68 * 2.38)])
def test_area_from_the_lef(tmp_path, height, area):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO cell\n  SIZE 3.680 BY {height} ;\nEND cell\n")
    assert figures.lef_area(path) == pytest.approx(area)


@pytest.mark.parametrize("text", ["  SIZE 3.680 BY 2.3806 ;\n", "  SIZE 3.680 BY 2.720 ;\n", "  SIZE 3.680 BY x ;\n",
                                  "  SIZE 3.680 BY 2.380 ;\n  SIZE 3.680 BY 2.380 ;\n", "  ORIGIN 0 0 ;\n"])
def test_area_from_a_bad_lef_fails(tmp_path, text):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO cell\n{text}END cell\n")
    with pytest.raises(figures.FiguresError):
        figures.lef_area(path)


def test_area_without_a_lef_fails(tmp_path):
    with pytest.raises(figures.FiguresError):
        figures.lef_area(tmp_path / "absent.lef")


# workers
def test_workers_never_exceed_the_cores():
    assert figures.workers(4, None, 8) == 4
    assert figures.workers(12, None, 8) == 8
    assert figures.workers(12, 9, 8) == 8
    assert figures.workers(12, 8, 8) == 8
    assert figures.workers(12, 3, 8) == 3
    with pytest.raises(figures.FiguresError):
        figures.workers(4, 0, 8)


# the file
def test_file_names_its_run(tmp_path):
    row = {"cell": "bowl_dly_1", "beside": "", "area_um2": "6.5688", "fo4_spread_ps": "97.3", "fo4_mean_ps": "231.2",
           "energy_fj": "2.93", "sleep_leakage_pw": "1.319"}
    path = figures.write(tmp_path / "cells.csv", "python3 -m bowl.figures --out cells.csv cells/bowl_dly_1.py",
                         53.1329e-12, [row], made="2026-12-19 22:00 UTC", revision="4a46a3b+changes")
    lines = path.read_text().splitlines()
    assert lines[0] == ("# generated by bowl.figures: `python3 -m bowl.figures --out cells.csv cells/bowl_dly_1.py`, "
                        "2026-12-19 22:00 UTC, commit 4a46a3b+changes")
    assert "53.13 ps from 20 % to 80 %" in lines[1]
    assert lines[-2] == ",".join(figures.COLUMNS)
    assert lines[-1] == "bowl_dly_1,,6.5688,97.3,231.2,2.93,1.319"


def test_commit_is_named():
    assert re.fullmatch(r"[0-9a-f]{4,40}(\+changes)?", figures.commit())


TIE_BLOCK = """
        area : 3.7536000000;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }"""


def test_kit_tie_cell_has_no_copies():
    cell, area = figures.kit_cell("nokit_conb", TIE_BLOCK)
    assert (cell.inputs, cell.outputs, area) == ([], ["HI", "LO"], 3.7536)
    assert figures.copies(cell) == []


def test_kit_cell_without_outputs_fails():
    with pytest.raises(figures.FiguresError, match="gives no outputs"):
        figures.kit_cell("nokit_conb", TIE_BLOCK.replace('"output"', '"input"').replace('            function : "1";\n', "")
                         .replace('            function : "0";\n', ""))


@pytest.mark.parametrize("watts, text", [(-4e-16, "0.000"), (-6e-16, "-0.001"), (2.8276e-12, "2.828"), (0.0, "0.000")])
def test_picowatts(watts, text):
    assert figures.picowatts(watts) == text
