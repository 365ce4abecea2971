import numpy as np
import pytest

from bowl import spice

NS = 1e-9
VDD = 1.8


def ramp(time, points):
    moments, volts = zip(*points)
    return np.interp(time, [moment * NS for moment in moments], volts)


# crossings
def test_crossing_short_of_the_level():
    time = np.array([0, 1, 2, 3]) * NS
    with pytest.raises(spice.MeasureError, match="never rises"):
        spice.crossing(time, np.array([0, 0.5, 0.899, 0.899]), 0.9, True)


def test_crossing_short_of_the_level_from_above():
    time = np.array([0, 1, 2, 3]) * NS
    with pytest.raises(spice.MeasureError, match="never falls"):
        spice.crossing(time, np.array([1.8, 1.2, 0.901, 0.901]), 0.9, False)


def test_crossing_just_past_the_level():
    time = np.array([0, 1, 2, 3]) * NS
    found = spice.crossing(time, np.array([0, 0.5, 0.901, 0.901]), 0.9, True)
    assert found == pytest.approx((1 + 0.4 / 0.401) * NS, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_through_a_point_on_the_level(rising):
    time = np.array([0, 1, 2, 3, 4]) * NS
    wave = np.array([0, 0.45, 0.9, 1.35, 1.8])
    found = spice.crossing(time, wave if rising else wave[::-1], 0.9, rising)
    assert found == 2 * NS


def test_crossing_in_the_wrong_direction():
    time = np.array([0, 1, 2]) * NS
    with pytest.raises(spice.MeasureError):
        spice.crossing(time, np.array([1.8, 0.9, 0]), 0.5, True)


@pytest.mark.parametrize("after, before", [
    (2 * NS, None),            # crossing before the window
    (0, 0.5 * NS),             # crossing after the window
    (1.2 * NS, None),          # same step as the window's start, but earlier
    (0, 0.8 * NS),             # same step as the window's end, but later
])
def test_crossing_outside_the_window(after, before):
    time = np.array([0, 0.5, 1.5, 3]) * NS
    wave = np.array([0, 0, 1.8, 1.8])
    assert spice.crossing(time, wave, 0.9, True) == pytest.approx(1.0 * NS)
    with pytest.raises(spice.MeasureError):
        spice.crossing(time, wave, 0.9, True, after, before)


# edges and settling
def test_edge_delay_and_transition():
    time = np.linspace(0, 2 * NS, 2001)
    before = ramp(time, [(0, 0), (0.2, 0), (0.4, VDD), (2, VDD)])
    after = ramp(time, [(0, VDD), (0.4, VDD), (0.9, 0), (2, 0)])
    delay, transition = spice.edge(time, before, after, VDD, (True, False), 0, 2 * NS)
    assert delay == pytest.approx(0.35 * NS, rel=1e-9)
    assert transition == pytest.approx(0.3 * NS, rel=1e-9)


@pytest.mark.parametrize("top", [0.79 * VDD, 0.49 * VDD])
def test_edge_output_short_of_its_rail(top):
    time = np.linspace(0, 2 * NS, 2001)
    before = ramp(time, [(0, 0), (0.2, 0), (0.4, VDD), (2, VDD)])
    after = ramp(time, [(0, 0), (0.4, 0), (0.9, top), (2, top)])
    with pytest.raises(spice.MeasureError):
        spice.edge(time, before, after, VDD, (True, True), 0, 2 * NS)


def test_edge_output_after_the_window():
    time = np.linspace(0, 4 * NS, 4001)
    before = ramp(time, [(0, 0), (0.2, 0), (0.4, VDD), (4, VDD)])
    after = ramp(time, [(0, 0), (2.2, 0), (2.6, VDD), (4, VDD)])
    with pytest.raises(spice.MeasureError):
        spice.edge(time, before, after, VDD, (True, True), 0, 2 * NS)


@pytest.mark.parametrize("level, high, expected", [
    (0.9 * VDD, True, True),
    (0.899 * VDD, True, False),
    (0.1 * VDD, False, True),
    (0.101 * VDD, False, False),
])
def test_settled_limits(level, high, expected):
    time = np.array([0, 1, 2]) * NS
    assert spice.settled(time, np.array([0.5, level, level]), VDD, high, 1.5 * NS) is expected


# integral
def test_integral_of_a_triangle():
    time = np.array([0, 0.5, 1, 1.5, 2]) * NS
    wave = np.array([0, 0.5, 1, 0.5, 0])
    # base 2 ns, height 1 V
    assert spice.integral(time, wave, 0, 2 * NS) == pytest.approx(1e-9, rel=1e-12)
    # the whole less two corner triangles of 0.5 ns by 0.5 V
    assert spice.integral(time, wave, 0.5 * NS, 1.5 * NS) == pytest.approx(0.75e-9, rel=1e-12)
    # a window off the sample points: 0.25 ns to 0.75 ns under the rising side
    assert spice.integral(time, wave, 0.25 * NS, 0.75 * NS) == pytest.approx((0.75 ** 2 - 0.25 ** 2) / 2 * 1e-9,
                                                                          rel=1e-12)


def test_integral_stop_rounded_past_the_last_point():
    time = np.array([0, 1, 2]) * NS
    wave = np.array([1.0, 1.0, 1.0])
    assert spice.integral(time, wave, 0, 2 * NS + 0.5e-12) == pytest.approx(2 * NS, rel=1e-12)


@pytest.mark.parametrize("start, stop", [
    (-0.1 * NS, 1 * NS),
    (0, 2 * NS + 2e-12),
    (1 * NS, 1 * NS),
    (1.5 * NS, 0.5 * NS),
    (3 * NS, 4 * NS),
])
def test_integral_window_outside_the_run(start, stop):
    time = np.array([0, 1, 2]) * NS
    with pytest.raises(spice.MeasureError, match="outside the run"):
        spice.integral(time, np.array([0, 1, 0]), start, stop)


# corners and models
def test_corner_names():
    assert spice.CORNERS["tt"].liberty_name == "tt_025C_1v80"
    assert spice.CORNERS["ss"].liberty_name == "ss_100C_1v60"


def test_corner_name_below_zero():
    # the kit writes its cold corner as ff_n40C_1v95
    assert spice.Corner("ff", "ff", 1.95, -40).liberty_name == "ff_n40C_1v95"


def test_models_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.models(spice.CORNERS["tt"])


def test_models_in_a_folder_without_them(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="combined models"):
        spice.models(spice.CORNERS["tt"])


SPECIAL = [f"sky130_fd_pr__special_{name}.spice" for name in ("nfet_01v8__tt.pm3", "nfet_01v8__mismatch.corner",
                                                                 "pfet_01v8_hvt__tt.pm3", "pfet_01v8_hvt__mismatch.corner")]


def kit_models(tmp_path, special=SPECIAL):
    path = tmp_path / spice.MODELS
    path.parent.mkdir(parents=True)
    path.write_text(".lib tt\n.param corner_factor=1\n* models\n.include continuous/models_fet.spice\n"
                    ".include corners/tt.spice\n.include rescap/res_typical.spice\n.endl tt\n")
    legacy = path.parent / "corners" / "tt.spice"
    legacy.parent.mkdir()
    legacy.write_text("* legacy\n" + "".join(f'.include "../../../libs.ref/spice/{name}"\n' for name in special)
                      + '.include "all.spice"\n')
    return path


def test_models_section(monkeypatch, tmp_path):
    path = kit_models(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    spice_folder = (path.parent / "../../libs.ref/spice").resolve()
    assert spice.models(spice.CORNERS["tt"]).splitlines() == (
        [".param corner_factor=1", f".include {path.parent / 'continuous/models_fet.spice'}"]
        + [f".include {spice_folder / name}" for name in SPECIAL] + [".temp 25"])
    with pytest.raises(spice.SpiceError, match="no section ss"):
        spice.models(spice.CORNERS["ss"])


def test_models_without_the_narrow_devices_fail(monkeypatch, tmp_path):
    kit_models(tmp_path, SPECIAL[:3])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="names 3 files of the narrow special FETs"):
        spice.models(spice.CORNERS["tt"])


# ngspice output files
def columns(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


GOOD_ROWS = " 0 0 0 1.8\n 1e-10 0.5 1e-10 1.2\n 2e-10 1.8 2e-10 0\n"


def test_read_columns(tmp_path):
    time, waves = spice.read_columns(columns(tmp_path, GOOD_ROWS), ["v(a)", "v(b)"])
    assert list(time) == [0, 1e-10, 2e-10]
    assert list(waves["v(a)"]) == [0, 0.5, 1.8]
    assert list(waves["v(b)"]) == [1.8, 1.2, 0]


@pytest.mark.parametrize("text, words", [
    (GOOD_ROWS + " 3e-10 1.8 3e-10 zero\n", ":4 is not a row of numbers"),
    (GOOD_ROWS + " 3e-10 1.8 3e-10\n", ":4 has 3 columns, not 4"),
    (" 0 0 0 1.8\n 1e-10 0.5 1e-10 1.2\n", "holds 2 time points"),
    (" 0 0 0 1.8\n 2e-10 0.5 2e-10 1.2\n 1e-10 1.8 1e-10 0\n", "time runs backwards"),
    ("", "holds 0 time points"),
])
def test_read_columns_garbled(tmp_path, text, words):
    with pytest.raises(spice.SpiceError, match=words):
        spice.read_columns(columns(tmp_path, text), ["v(a)", "v(b)"])


def test_read_columns_not_a_number_word(tmp_path):
    # ngspice prints nan when a run diverges; such a wave must not reach a measurement
    with pytest.raises(spice.SpiceError):
        spice.read_columns(columns(tmp_path, GOOD_ROWS + " 3e-10 nan 3e-10 0\n"), ["v(a)", "v(b)"])


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.read_columns(tmp_path / "waves.txt", ["v(a)"])


def test_read_values():
    log = "Circuit: * leakage\nsupplies0 = -1.500000e-12\nsources0 = 2.5e-12\n"
    assert spice.read_values(log, ["supplies0", "sources0"]) == {"supplies0": -1.5e-12, "sources0": 2.5e-12}


@pytest.mark.parametrize("log, words", [
    ("sources0 = 2.5e-12\n", "0 values of supplies0"),
    ("supplies0 = 1e-12\nsupplies0 = 2e-12\nsources0 = 2.5e-12\n", "2 values of supplies0"),
    ("supplies0 = 1.0e-12x\nsources0 = 2.5e-12\n", "is not a number"),
    ("supplies0 = nan\nsources0 = 2.5e-12\n", "supplies0"),
])
def test_read_values_garbled(log, words):
    with pytest.raises(spice.SpiceError, match=words):
        spice.read_values(log, ["supplies0", "sources0"])


# ngspice runs
RC_DECK = """* rc step
v1 a 0 pwl(0 0 0.1n 1)
r1 a b 1k
c1 b 0 0.1p
.control
tran 10p 1n
wrdata waves.txt v(a) v(b)
let final = v(b)[length(v(b)) - 1]
print final
quit
.endc
.end
"""


def test_run_and_read_back(tmp_path):
    log = spice.run(RC_DECK, tmp_path, "rc")
    assert (tmp_path / "rc.log").read_text() == log
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
    time, waves = spice.read_columns(tmp_path / "waves.txt", ["v(a)", "v(b)"])
    assert time[-1] == pytest.approx(1e-9)
    # 0.9 ns after the ramp with a 0.1 ns time constant: within 1e-3 of 1 V
    final = spice.read_values(log, ["final"])["final"]
    assert final == pytest.approx(waves["v(b)"][-1], rel=1e-6)
    assert 0.999 < final < 1.0


def test_run_rejected_deck_keeps_its_log(tmp_path):
    deck = "* unknown subcircuit\nv1 a 0 1\nx1 a 0 nokit_cell\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(deck, tmp_path, "rejected")
    assert "nokit_cell" in (tmp_path / "rejected.log").read_text()
    assert (tmp_path / "rejected.sp").read_text() == deck
