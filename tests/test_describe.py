import importlib.util
from pathlib import Path

import pytest

from bowl import describe

CELLS = Path(__file__).resolve().parent.parent / "cells"


def devices_line(path, marker):
    """Line number of the DEVICES line holding `marker`, counted as bowl.describe counts them."""
    spec = importlib.util.spec_from_file_location(f"case_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    found = [number for number, line in enumerate(module.DEVICES.splitlines(), 1) if marker in line]
    assert len(found) == 1, f"{path.name}: '{marker}' is on {len(found)} DEVICES lines"
    return found[0]


def refusal(path):
    with pytest.raises(describe.CellError) as caught:
        describe.load(path)
    return str(caught.value)


def test_well_formed_case_loads(cases):
    cell = describe.load(cases / "range_inverter.py")
    assert cell.ports == {"A": "input", "Y": "output"}
    assert [device.name for device in cell.devices] == ["pulldown", "pullup"]
    assert cell.rows == {"n": [["Y", "pulldown", "VGND"]], "p": [["Y", "pullup", "VPWR"]]}


def test_missing_file(tmp_path):
    with pytest.raises(describe.CellError, match="no cell description"):
        describe.load(tmp_path / "absent.py")


# missing ports
def test_device_on_undeclared_port(cases):
    message = refusal(cases / "port_missing_device.py")
    assert "pulldown" in message and " B," in message and "not a port" in message


def test_function_reads_undeclared_input(cases):
    message = refusal(cases / "port_missing_function.py")
    assert "FUNCTION of Y reads B" in message


# garbled DEVICES lines
@pytest.mark.parametrize("case, marker, words", [
    ("devices_field_count", "pullup", ["7 fields", "pfet_01v8_hvt  Y  A  VPWR  0.42  0.15'"]),
    ("devices_width_text", "pulldown", ["w '0.36u' is not a number"]),
    ("devices_unknown_kind", "pulldown", ["unknown kind 'nfet_01v8_lvt'"]),
])
def test_garbled_devices_line(cases, case, marker, words):
    path = cases / f"{case}.py"
    message = refusal(path)
    assert f"DEVICES line {devices_line(path, marker)}" in message
    for word in words:
        assert word in message


# ROWS against DEVICES
@pytest.mark.parametrize("case, words", [
    ("rows_unknown_device", ["'pulldown2'", "not a device"]),
    ("rows_wrong_nets", ["pulldown joins Y and VGND", "between Y and VPWR"]),
    ("rows_wrong_row", ["pullup is a p-type device in the n row"]),
    ("rows_finger_count", ["pulldown has 2 finger(s)", "1 time(s)"]),
])
def test_rows_disagree_with_devices(cases, case, words):
    message = refusal(cases / f"{case}.py")
    for word in words:
        assert word in message


def test_unknown_size_parameter(cases):
    with pytest.raises(describe.CellError, match="no size parameter 'wx'"):
        describe.load(cases / "range_inverter.py", {"wx": 0.5})


# inner nets
def test_misspelt_port_is_refused(cases):
    message = refusal(cases / "net_misspelt.py")
    assert "inner net s_n" in message and "pass1p's gate" in message


def test_misspelt_port_in_the_mux_itself(tmp_path):
    text = (CELLS / "bowl_ptm_1.py").read_text()
    line = "pass1p  pfet_01v8_hvt  m      S_N   A1"
    assert text.count(line) == 1
    copy = tmp_path / "bowl_ptm_1.py"
    copy.write_text(text.replace(line, "pass1p  pfet_01v8_hvt  m      s_n   A1"))
    message = refusal(copy)
    assert "inner net s_n" in message and "pass1p's gate" in message


def test_inner_net_on_gates_only_is_refused(cases):
    message = refusal(cases / "net_gates_only.py")
    assert "inner net m2" in message and "lastn's gate" in message and "lastp's gate" in message


def test_inner_net_on_one_drain_and_one_gate_loads(cases):
    cell = describe.load(cases / "net_drain_and_gate.py")
    terminals = [(device.name, terminal) for device in cell.devices for terminal in ("drain", "gate", "source")
                 if getattr(device, terminal) == "m"]
    assert terminals == [("passn", "drain"), ("pulldown", "gate")]


def test_every_cell_loads():
    paths = sorted(CELLS.glob("bowl_*.py"))
    assert CELLS / "bowl_ptm_1.py" in paths, f"no cell descriptions in {CELLS}"
    for path in paths:
        assert describe.load(path).name == path.stem
