import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "flow/block/bowl_column.v"] + [ROOT / f"verilog/{name}.v" for name in
                                                ("bowl_and2dr_1", "bowl_xor2dr_1", "bowl_ptm_1", "bowl_dly_1")]
VECTORS = 512

BENCH = """
`timescale 1ns / 1ps
module bench;
    reg [3:0] a, b;
    reg cin;
    wire s, s_n, co, co_n, cout, cout_n;
    integer count;

    bowl_column dut (.A(a), .A_N(~a), .B(b), .B_N(~b), .CIN(cin), .CIN_N(~cin),
                     .S(s), .S_N(s_n), .CO(co), .CO_N(co_n), .COUT(cout), .COUT_N(cout_n));

    initial begin
        for (count = 0; count < {vectors}; count = count + 1) begin
            {{cin, b, a}} = count;
            #5;
            $display("%0d %0d %0d %0d %b %b %b %b %b %b", a, b, cin, {expected}, s, co, cout, s_n, co_n, cout_n);
        end
        $finish;
    end
endmodule
"""

# the five inputs of the counter: four partial products and the carry in, summed as integers (a sum of
# one-bit terms alone would be one bit wide)
RIGHT = "0 + (a[0] & b[0]) + (a[1] & b[1]) + (a[2] & b[2]) + (a[3] & b[3]) + cin"
WRONG = "0 + (a[0] & b[0]) + (a[1] & b[1]) + (a[2] & b[2]) + (a[3] & b[3])"


def simulate(tmp_path, reference):
    """Rows of (a, b, cin, expected sum, S, CO, COUT, S_N, CO_N, COUT_N) from Icarus over every input."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on PATH")
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(expected=reference, vectors=VECTORS))
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(bench), *map(str, SOURCES)], check=True,
                   capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in done.stdout.splitlines() if line and line[0].isdigit()]
    if len(rows) != VECTORS:
        raise RuntimeError(f"the bench printed {len(rows)} rows, not {VECTORS}")
    return rows


def mismatches(rows):
    """Rows where S + 2 (CO + COUT) is not the expected sum, or a complement rail is not the complement."""
    found = []
    for row in rows:
        outputs = row[4:]
        if any(bit not in ("0", "1") for bit in outputs):
            found.append(row)
            continue
        s, co, cout, s_n, co_n, cout_n = map(int, outputs)
        if s + 2 * (co + cout) != int(row[3]) or (s_n, co_n, cout_n) != (1 - s, 1 - co, 1 - cout):
            found.append(row)
    return found


def test_block_keeps_the_counter_identity_over_every_input(tmp_path):
    assert mismatches(simulate(tmp_path, RIGHT)) == []


def test_a_wrong_reference_is_caught(tmp_path):
    assert len(mismatches(simulate(tmp_path, WRONG))) > 0


@pytest.mark.parametrize("row, bad", [
    (["0", "0", "0", "3", "1", "1", "0", "0", "0", "1"], False),
    (["0", "0", "0", "3", "1", "0", "1", "0", "1", "0"], False),
    (["0", "0", "0", "3", "1", "0", "0", "0", "1", "1"], True),
    (["0", "0", "0", "4", "0", "1", "1", "1", "0", "0"], False),
    (["0", "0", "0", "4", "0", "1", "1", "1", "0", "1"], True),
    (["0", "0", "0", "0", "0", "0", "x", "1", "1", "1"], True),
])
def test_mismatch_rule(row, bad):
    assert bool(mismatches([row])) == bad


def test_a_reference_that_does_not_compile_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, "nokit_signal")
