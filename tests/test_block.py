import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block"
RESULTS = BLOCK / "results" / "bowl" / "bowl_counter" / "base"
FINAL = RESULTS / "6_final.odb"
SOURCE = ROOT / "flow" / "block" / "bowl_counter.v"

# cells that the flow places on its own
PHYSICAL = ("bowl_tap_1", "bowl_fill_1", "bowl_fill_2", "bowl_fill_4")

KEYWORDS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1", "assign", "parameter",
            "localparam", "defparam"}
NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
INSTANCE = re.compile(rf"^({NAME})\s+({NAME})\s*\((.*)\)$", re.S)


# netlist reading
def instances(text):
    """Instance name: cell name, of the one module in a structural Verilog text."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"^\s*`[^\n]*", " ", text, flags=re.M)
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise ValueError(f"the netlist holds {len(modules)} modules, not one")
    found = {}
    for statement in modules[0].split(";")[1:]:
        statement = statement.strip()
        if not statement or statement.split()[0] in KEYWORDS:
            continue
        match = INSTANCE.match(statement)
        if match is None:
            raise ValueError(f"unreadable statement '{' '.join(statement.split())[:80]}'")
        cell, name = match.group(1), match.group(2).strip()
        if name in found:
            raise ValueError(f"instance {name} appears twice")
        found[name] = cell
    return found


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist at {path}")
    return instances(path.read_text())


# comparison
@dataclass
class Comparison:
    removed: list = field(default_factory=list)       # name (cell) in the synthesised netlist only
    added: list = field(default_factory=list)         # name (cell) in the final netlist only
    changed: list = field(default_factory=list)       # name: cell before -> cell after
    physical: Counter = field(default_factory=Counter)  # taps and fills that the flow added

    def problems(self):
        return ([f"{entry} removed" for entry in self.removed] + [f"{entry} added" for entry in self.added]
                + self.changed)


def compare(synthesised, final, physical=PHYSICAL):
    """Instances of the synthesised and the final netlist (texts); only the physical cells may be new."""
    before, after = instances(synthesised), instances(final)
    if not before:
        raise ValueError("the synthesised netlist has no instance to compare")
    result = Comparison()
    for name in sorted(before.keys() - after.keys()):
        result.removed.append(f"{name} ({before[name]})")
    for name in sorted(after.keys() - before.keys()):
        if after[name] in physical:
            result.physical[after[name]] += 1
        else:
            result.added.append(f"{name} ({after[name]})")
    for name in sorted(before.keys() & after.keys()):
        if before[name] != after[name]:
            result.changed.append(f"{name}: {before[name]} -> {after[name]}")
    return result


SYNTHESISED = """
// two cells
module pair (A, S, Y);
 input A;
 input S;
 output Y;
 wire s_n;
 bowl_dly_1 select (.A(S), .Y(s_n));
 bowl_ptm_1 \\mux[0]  (.A0(A), .A1(A), .S(S), .S_N(s_n), .Y(Y));
endmodule
"""
TAPS_AND_FILLS = """
 bowl_tap_1 TAP_0 ();
 bowl_fill_4 FILLER_0_0 ();
 bowl_fill_1 FILLER_0_4 ();
 bowl_fill_1 FILLER_1_2 ();
endmodule
"""


def placed(text):
    return text.replace("endmodule\n", "").rstrip() + TAPS_AND_FILLS


def test_reads_instances_and_escaped_names():
    assert instances(SYNTHESISED) == {"select": "bowl_dly_1", "\\mux[0]": "bowl_ptm_1"}


def test_taps_and_fills_are_reported_apart():
    result = compare(SYNTHESISED, placed(SYNTHESISED))
    assert result.problems() == []
    assert result.physical == Counter({"bowl_tap_1": 1, "bowl_fill_4": 1, "bowl_fill_1": 2})


def test_cell_removed():
    final = placed(SYNTHESISED).replace(" bowl_dly_1 select (.A(S), .Y(s_n));\n", "")
    assert compare(SYNTHESISED, final).problems() == ["select (bowl_dly_1) removed"]


def test_cell_added():
    final = placed(SYNTHESISED).replace("endmodule", " bowl_dly_1 extra (.A(A), .Y(s_n));\nendmodule")
    assert compare(SYNTHESISED, final).problems() == ["extra (bowl_dly_1) added"]


def test_cell_swapped_for_another_kind():
    final = placed(SYNTHESISED).replace("bowl_dly_1 select", "bowl_inv_1 select")
    assert compare(SYNTHESISED, final).problems() == ["select: bowl_dly_1 -> bowl_inv_1"]


def test_fill_kind_outside_the_list_is_an_addition():
    final = placed(SYNTHESISED).replace("bowl_fill_4 FILLER_0_0", "bowl_fill_8 FILLER_0_0")
    assert compare(SYNTHESISED, final).problems() == ["FILLER_0_0 (bowl_fill_8) added"]


def test_fill_in_place_of_a_cell_is_a_change():
    final = placed(SYNTHESISED).replace("bowl_dly_1 select (.A(S), .Y(s_n))", "bowl_fill_4 select ()")
    assert compare(SYNTHESISED, final).problems() == ["select: bowl_dly_1 -> bowl_fill_4"]


def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_netlist(tmp_path / "6_final.v")


@pytest.mark.parametrize("text, message", [
    ("", "0 modules"),
    (SYNTHESISED.replace("bowl_dly_1 select (.A(S), .Y(s_n));", "bowl_dly_1 select .A(S);"), "unreadable"),
    (SYNTHESISED + SYNTHESISED, "2 modules"),
    (SYNTHESISED.replace("\\mux[0] ", "select"), "twice"),
    (SYNTHESISED.replace("endmodule", ""), "0 modules"),
])
def test_unreadable_netlist(text, message):
    with pytest.raises(ValueError, match=message):
        compare(text, SYNTHESISED)
    with pytest.raises(ValueError, match=message):
        compare(SYNTHESISED, text)


def test_synthesised_netlist_without_instances():
    empty = "module pair (A);\n input A;\nendmodule\n"
    with pytest.raises(ValueError, match="no instance"):
        compare(empty, placed(empty))


# LVS reads net names without case, so an inner net `a` beside the port `A` fails it
def case_clashes(text):
    """Inner nets of a structural Verilog text whose names differ from a port's in case alone."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    ports = set(re.findall(r"\b(?:input|output|inout)\s+(?:wire\s+)?(?:\[[^]]*\]\s*)?([A-Za-z_]\w*)", text))
    nets = set(re.findall(r"\.\w+\(\s*([A-Za-z_]\w*)", text))
    for declaration in re.findall(r"\bwire\s+(?:\[[^]]*\]\s*)?([^;()]*);", text):
        nets |= {name.strip() for name in declaration.split(",")}
    folded = {port.lower() for port in ports}
    return sorted(net for net in nets - ports if net.lower() in folded)


def test_case_clash_is_found():
    text = "module pair (input wire A, output wire Y);\n wire a;\n bowl_inv_1 one (.A(A), .Y(a));\n" \
           " bowl_inv_1 two (.A(a), .Y(Y));\nendmodule\n"
    assert case_clashes(text) == ["a"]
    assert case_clashes(text.replace("(a)", "(a_n)").replace("wire a;", "wire a_n;")) == []


@pytest.mark.parametrize("source", [SOURCE, ROOT / "flow" / "counter_a" / "bowl_counter.v"], ids=["block", "circuit A"])
def test_no_inner_net_shares_a_port_name_in_another_case(source):
    assert case_clashes(source.read_text()) == []


# the routed block
def written_netlist(odb, folder):
    """The netlist of an OpenROAD database, every instance included, as write_verilog gives it."""
    if not odb.is_file():
        raise FileNotFoundError(f"no database at {odb}")
    netlist = folder / f"{odb.stem}.v"
    script = folder / f"{odb.stem}.tcl"
    script.write_text(f"read_db {{{odb}}}\nwrite_verilog {{{netlist}}}\n")
    subprocess.run(["openroad", "-no_init", "-exit", str(script)], check=True, capture_output=True, text=True)
    return netlist.read_text()


# The flow takes minutes, so the tests read the block that `make block` left and never build it.
def routed_block():
    if not FINAL.is_file():
        pytest.fail(f"no routed block: {FINAL.relative_to(ROOT)} is missing; build it with `make block` "
                    "(after `make drawing`) and run the tests again", pytrace=False)
    return RESULTS


def test_flow_reads_the_block_netlist_unchanged(tmp_path):
    block = routed_block()
    result = compare(SOURCE.read_text(), written_netlist(block / "1_synth.odb", tmp_path))
    assert result.problems() == []
    assert not result.physical


def test_final_netlist_keeps_every_instance(tmp_path):
    block = routed_block()
    synthesised = written_netlist(block / "1_synth.odb", tmp_path)
    result = compare(synthesised, written_netlist(block / "6_final.odb", tmp_path))
    assert result.problems() == []
    assert set(result.physical) == set(PHYSICAL)
