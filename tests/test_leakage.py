# Liberty's leakage of bowl_ptm_1 at one ss state against a plain ngspice deck of every source
import os
import re
import shutil

import pytest

from bowl import spice
from conftest import CASES, ROOT

LIBERTY = ROOT / "lib" / "bowl__ss_100C_1v60.lib"
NETLIST = ROOT / "build" / "extracted" / "bowl_ptm_1.spice"
DECK = CASES / "ptm_leakage_ss.sp"
STATE = "A0&A1&!S&S_N"
SHARE = 0.02


class LeakageError(ValueError):
    pass


def state_leakage(text, cell, when):
    """The leakage_power value of one `when` of a cell in a Liberty text, in W (the library's unit is nW)."""
    if not re.search(r'leakage_power_unit : "1nW";', text):
        raise LeakageError("the Liberty does not give leakage in nW")
    block = re.search(rf'^    cell \("{re.escape(cell)}"\) \{{(.*?)^    \}}', text, re.S | re.M)
    if not block:
        raise LeakageError(f"the Liberty has no cell {cell}")
    found = re.findall(rf'leakage_power \(\) \{{\s*when : "{re.escape(when)}";\s*value : (\S+?);', block[1])
    if len(found) != 1:
        raise LeakageError(f"{cell} gives {len(found)} leakage values when {when}, not one")
    try:
        return float(found[0]) * 1e-9
    except ValueError:
        raise LeakageError(f"{cell} gives '{found[0]}' as its leakage when {when}") from None


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST.relative_to(ROOT)}; `make liberty` builds it")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the deck can't find the kit's models")
    folder = tmp_path_factory.mktemp("leakage")
    (folder / "models.spice").write_text(spice.models(spice.CORNERS["ss"]))
    shutil.copy(NETLIST, folder / NETLIST.name)
    log = spice.run(DECK.read_text(), folder, "leakage")
    return spice.read_values(log, ["supply", "held", "every"])


def test_liberty_counts_every_source(deck):
    liberty = state_leakage(LIBERTY.read_text(), "bowl_ptm_1", STATE)
    print(f"Liberty {liberty * 1e12:.4f} pW, deck {deck['every'] * 1e12:.4f} pW of which the supply gives "
          f"{deck['supply'] * 1e12:.4f} pW")
    assert liberty == pytest.approx(deck["every"], rel=SHARE)


# the state is one where a view of the supply alone would be far off, so the test tells the two apart
def test_the_supply_alone_is_far_off(deck):
    assert deck["every"] == pytest.approx(deck["supply"] + deck["held"], rel=1e-6)
    assert deck["supply"] < (1 - 2 * SHARE) * deck["every"]
    assert deck["held"] > 0 and deck["supply"] > 0


TEXT = '''    leakage_power_unit : "1nW";
    cell ("bowl_ptm_1") {
        leakage_power () {
            when : "A0&A1&!S&S_N";
            value : 0.009356;
        }
        leakage_power () {
            when : "!A0&A1&!S&S_N";
            value : 0.0123;
        }
    }
'''


def test_state_leakage_is_read():
    assert state_leakage(TEXT, "bowl_ptm_1", STATE) == pytest.approx(9.356e-12, rel=1e-9)
    assert state_leakage(TEXT, "bowl_ptm_1", "!A0&A1&!S&S_N") == pytest.approx(1.23e-11, rel=1e-9)


@pytest.mark.parametrize("text, when, words", [
    (TEXT.replace("1nW", "1pW"), STATE, "not give leakage in nW"),
    (TEXT.replace("bowl_ptm_1", "bowl_dly_1"), STATE, "no cell bowl_ptm_1"),
    (TEXT, "A0&A1&S&!S_N", "0 leakage values"),
    (TEXT.replace('"!A0&A1&!S&S_N"', f'"{STATE}"'), STATE, "2 leakage values"),
    (TEXT.replace("0.009356", "0.0093S6"), STATE, "gives '0.0093S6'"),
])
def test_unusable_liberty_fails(text, when, words):
    with pytest.raises(LeakageError, match=words):
        state_leakage(text, "bowl_ptm_1", when)
