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
VECTORS = 256

BENCH = """
`timescale 1ns / 1ps
module bench;
    reg [3:0] a, b;
    wire s, s_n, co, co_n, cout, cout_n, spare;
    integer count;

    bowl_column dut (.A(a), .A_N(~a), .B(b), .B_N(~b), .S(s), .S_N(s_n), .CO(co), .CO_N(co_n), .COUT(cout),
                     .COUT_N(cout_n), .SPARE(spare));

    initial begin
        for (count = 0; count < {vectors}; count = count + 1) begin
            {{b, a}} = count;
            #5;
            $display("%0d %0d %0d %b %b %b %b %b %b %b", a, b, {expected}, s, co, cout, s_n, co_n, cout_n, spare);
        end
        $finish;
    end
endmodule
"""

# the four partial products that the counter sums with its carry in held low, summed as integers (a sum of
# one-bit terms alone would be one bit wide)
RIGHT = "0 + (a[0] & b[0]) + (a[1] & b[1]) + (a[2] & b[2]) + (a[3] & b[3])"
WRONG = "0 + (a[0] & b[0]) + (a[1] & b[1]) + (a[2] & b[2]) + (a[3] & b[3]) + 1"


def simulate(tmp_path, reference, design=(SOURCE,)):
    """Rows of (a, b, expected sum, S, CO, COUT, S_N, CO_N, COUT_N, SPARE) from Icarus over every input."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on PATH")
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(expected=reference, vectors=VECTORS))
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(bench), *map(str, design), *map(str, MODELS)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in done.stdout.splitlines() if line and line[0].isdigit()]
    if len(rows) != VECTORS:
        raise RuntimeError(f"the bench printed {len(rows)} rows, not {VECTORS}")
    return rows


def mismatches(rows):
    """Rows where S + 2 (CO + COUT) is not the expected sum, a complement rail is not the complement, or the
    chain of spare cells on the tie cell's high output does not give 1."""
    found = []
    for row in rows:
        outputs = row[3:]
        if any(bit not in ("0", "1") for bit in outputs):
            found.append(row)
            continue
        s, co, cout, s_n, co_n, cout_n, spare = map(int, outputs)
        if s + 2 * (co + cout) != int(row[2]) or (s_n, co_n, cout_n) != (1 - s, 1 - co, 1 - cout) or spare != 1:
            found.append(row)
    return found


# the routed block
def final_design(folder, text):
    """The final netlist as Icarus sources, with an empty module for each tap and fill kind (no model)."""
    # We check the instances first, so a netlist that lost a logic cell fails by name and not on some vector.
    result = compare(SOURCE.read_text(), text)
    if result.problems():
        raise ValueError(f"the final netlist differs from {SOURCE.name}: {'; '.join(result.problems())}")
    netlist = folder / "bowl_column_final.v"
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
    return final_design(folder, final_netlist(folder))


@pytest.mark.parametrize("name", ["source", "final"])
def test_block_keeps_the_counter_identity_over_every_input(tmp_path, name):
    assert mismatches(simulate(tmp_path, RIGHT, design(name, tmp_path))) == []


@pytest.mark.parametrize("name", ["source", "final"])
def test_a_wrong_reference_is_caught(tmp_path, name):
    assert len(mismatches(simulate(tmp_path, WRONG, design(name, tmp_path)))) > 0


def test_final_netlist_without_an_instance_fails(tmp_path):
    text = final_netlist(tmp_path)
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if re.match(r"\s*bowl_ptm_1\s+carry\s", line)]
    assert len(found) == 1, "the final netlist has no single instance line for carry"
    end = next(index for index in range(found[0], len(lines)) if lines[index].rstrip().endswith(";"))
    with pytest.raises(ValueError, match="carry \\(bowl_ptm_1\\) removed"):
        final_design(tmp_path, "".join(lines[:found[0]] + lines[end + 1:]))


def test_final_netlist_without_a_port_fails(tmp_path):
    text = final_netlist(tmp_path)
    renamed = re.sub(r"\bCOUT_N\b", "COUT_NX", text)
    assert renamed != text, "the final netlist has no COUT_N"
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, RIGHT, final_design(tmp_path, renamed))


@pytest.mark.parametrize("row, bad", [
    (["0", "0", "3", "1", "1", "0", "0", "0", "1", "1"], False),
    (["0", "0", "3", "1", "0", "1", "0", "1", "0", "1"], False),
    (["0", "0", "3", "1", "0", "0", "0", "1", "1", "1"], True),
    (["0", "0", "4", "0", "1", "1", "1", "0", "0", "1"], False),
    (["0", "0", "4", "0", "1", "1", "1", "0", "1", "1"], True),
    (["0", "0", "0", "0", "0", "x", "1", "1", "1", "1"], True),
    (["0", "0", "0", "0", "0", "0", "1", "1", "1", "0"], True),
])
def test_mismatch_rule(row, bad):
    assert bool(mismatches([row])) == bad


def test_a_reference_that_does_not_compile_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, "nokit_signal")
