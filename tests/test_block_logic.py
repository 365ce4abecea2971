import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_block import FINAL, PHYSICAL, SOURCE, compare, routed_block, written_netlist

ROOT = Path(__file__).resolve().parent.parent
MODELS = [ROOT / f"verilog/{name}.v" for name in ("bowl_and2dr_1", "bowl_xor2dr_1", "bowl_ptm_1", "bowl_dly_1",
                                                  "bowl_inv_1", "bowl_inv_2", "bowl_inv_4", "bowl_buf_1",
                                                  "bowl_buf_2", "bowl_tie_1")]
CIRCUIT_A = ROOT / "flow" / "counter_a" / "bowl_counter.v"
VECTORS = 16

BENCH = """
`timescale 1ns / 1ps
module bench;
    reg a, b, c, d;
    reg cin = {cin};
    wire s, s_n, co, co_n, cout, cout_n, s2, s2_n, co2, co2_n, cout2, cout2_n, spare;
    integer count;

    bowl_counter dut (.A(a), .A_N(~a), .B(b), .B_N(~b), .C(c), .C_N(~c), .D(d), .D_N(~d), .CIN(cin), .CIN_N(~cin),
                      .S(s), .S_N(s_n), .CO(co), .CO_N(co_n), .COUT(cout), .COUT_N(cout_n), .S2(s2), .S2_N(s2_n),
                      .CO2(co2), .CO2_N(co2_n), .COUT2(cout2), .COUT2_N(cout2_n), .SPARE(spare));

    initial begin
        for (count = 0; count < {vectors}; count = count + 1) begin
            {{a, b, c, d}} = count;
            #5;
            $display("%0d %0d %0d %0d %0d %0d %b %b %b %b %b %b %b %b %b %b %b %b %b", a, b, c, d, cin, {expected},
                     s, co, cout, s_n, co_n, cout_n, s2, co2, cout2, s2_n, co2_n, cout2_n, spare);
        end
        $finish;
    end
endmodule
"""

# The sum that the first copy gives with its carry in, summed as integers (a sum of one-bit terms alone would
# be one bit wide). The second copy's sum is that of the first copy's outputs, so it needs no reference.
RIGHT = "0 + a + b + c + d + cin"
WRONG = "0 + a + b + c + d + cin + 1"


def simulate(tmp_path, reference, design=(SOURCE,), cin=0):
    """Rows of (a, b, c, d, cin, expected sum, the first copy's S CO COUT S_N CO_N COUT_N, the second copy's
    rails in the same order, SPARE) from Icarus over every A B C D, with CIN held at cin."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on PATH")
    bench = tmp_path / f"bench_{cin}.v"
    bench.write_text(BENCH.format(expected=reference, vectors=VECTORS, cin=cin))
    program = tmp_path / f"bench_{cin}.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(bench), *map(str, design), *map(str, MODELS)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in done.stdout.splitlines() if line and line[0].isdigit()]
    if len(rows) != VECTORS:
        raise RuntimeError(f"the bench printed {len(rows)} rows, not {VECTORS}")
    return rows


def mismatches(rows):
    """Rows where the first copy's S + 2 (CO + COUT) is not the expected sum, the second copy's is not the sum
    of the first copy's S, CO and COUT, a complement rail is not the complement, or the chain of spare cells
    on the tie cell's high output does not give 0."""
    found = []
    for row in rows:
        outputs = row[6:]
        if any(bit not in ("0", "1") for bit in outputs):
            found.append(row)
            continue
        s, co, cout, s_n, co_n, cout_n, s2, co2, cout2, s2_n, co2_n, cout2_n, spare = map(int, outputs)
        first = s + 2 * (co + cout) == int(row[5]) and (s_n, co_n, cout_n) == (1 - s, 1 - co, 1 - cout)
        second = s2 + 2 * (co2 + cout2) == s + co + cout and (s2_n, co2_n, cout2_n) == (1 - s2, 1 - co2, 1 - cout2)
        if not (first and second) or spare != 0:
            found.append(row)
    return found


# the routed block
def final_design(folder, text):
    """The final netlist as Icarus sources, with an empty module for each tap and fill kind (no model)."""
    # We check the instances first, so a netlist that lost a logic cell fails by name and not on some vector.
    result = compare(SOURCE.read_text(), text)
    if result.problems():
        raise ValueError(f"the final netlist differs from {SOURCE.name}: {'; '.join(result.problems())}")
    netlist = folder / "bowl_counter_final.v"
    netlist.write_text(text)
    physical = folder / "physical.v"
    physical.write_text("".join(f"module {name} ();\nendmodule\n" for name in PHYSICAL))
    return [netlist, physical]


def final_netlist(folder):
    routed_block()
    return written_netlist(FINAL, folder)


def design(name, folder):
    if name == "source":
        return [SOURCE]
    if name == "circuit A":
        return [CIRCUIT_A]
    return final_design(folder, final_netlist(folder))


@pytest.mark.parametrize("cin", [0, 1])
@pytest.mark.parametrize("name", ["source", "final", "circuit A"])
def test_block_keeps_the_counter_identity_over_every_input(tmp_path, name, cin):
    assert mismatches(simulate(tmp_path, RIGHT, design(name, tmp_path), cin)) == []


@pytest.mark.parametrize("name", ["source", "final"])
def test_a_wrong_reference_is_caught(tmp_path, name):
    assert len(mismatches(simulate(tmp_path, WRONG, design(name, tmp_path)))) == VECTORS


def test_carry_mux_with_its_carry_in_held_fails_only_with_cin_high(tmp_path):
    text = SOURCE.read_text()
    held = re.sub(r"(bowl_ptm_1 first_carry \(.*?\.A1\()CIN_N\)", r"\g<1>1'b1)", text, flags=re.S)
    assert held != text, "the source has no first_carry with A1 on CIN_N"
    patched = tmp_path / SOURCE.name
    patched.write_text(held)
    assert mismatches(simulate(tmp_path, RIGHT, [patched], cin=0)) == []
    assert len(mismatches(simulate(tmp_path, RIGHT, [patched], cin=1))) > 0


def test_final_netlist_without_an_instance_fails(tmp_path):
    text = final_netlist(tmp_path)
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if re.match(r"\s*bowl_ptm_1\s+first_carry\s", line)]
    assert len(found) == 1, "the final netlist has no single instance line for first_carry"
    end = next(index for index in range(found[0], len(lines)) if lines[index].rstrip().endswith(";"))
    with pytest.raises(ValueError, match="first_carry \\(bowl_ptm_1\\) removed"):
        final_design(tmp_path, "".join(lines[:found[0]] + lines[end + 1:]))


def test_final_netlist_without_a_port_fails(tmp_path):
    text = final_netlist(tmp_path)
    renamed = re.sub(r"\bCOUT_N\b", "COUT_NX", text)
    assert renamed != text, "the final netlist has no COUT_N"
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, RIGHT, final_design(tmp_path, renamed))


# a b c d cin, the expected sum, S CO COUT S_N CO_N COUT_N, S2 CO2 COUT2 S2_N CO2_N COUT2_N, SPARE
@pytest.mark.parametrize("row, bad", [
    ("1 1 1 0 0 3  1 1 0 0 0 1  0 1 0 1 0 1  0", False),
    ("1 1 1 0 0 3  1 0 1 0 1 0  0 0 1 1 1 0  0", False),
    ("1 1 1 0 0 3  1 0 0 0 1 1  1 0 0 0 1 1  0", True),
    ("1 1 1 1 0 4  0 1 1 1 0 0  0 1 0 1 0 1  0", False),
    ("1 1 1 1 0 4  0 1 1 1 0 1  0 1 0 1 0 1  0", True),
    ("1 1 1 1 0 4  0 1 1 1 0 0  0 1 0 1 1 1  0", True),
    ("1 1 1 1 0 4  0 1 1 1 0 0  1 1 0 0 0 1  0", True),
    ("1 1 1 1 1 5  1 1 1 0 0 0  1 1 0 0 0 1  0", False),
    ("1 1 1 1 1 5  1 1 1 0 0 0  1 0 0 0 1 1  0", True),
    ("0 0 0 0 0 0  0 0 x 1 1 1  0 0 0 1 1 1  0", True),
    ("0 0 0 0 0 0  0 0 0 1 1 1  0 0 z 1 1 1  0", True),
    ("0 0 0 0 0 0  0 0 0 1 1 1  0 0 0 1 1 1  1", True),
])
def test_mismatch_rule(row, bad):
    assert bool(mismatches([row.split()])) == bad


def test_a_reference_that_does_not_compile_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, "nokit_signal")
