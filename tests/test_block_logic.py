import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "flow/block/bowl_mux4.v", ROOT / "verilog/bowl_ptm_1.v", ROOT / "verilog/bowl_dly_1.v"]

BENCH = """
`timescale 1ns / 1ps
module bench;
    reg [3:0] data;
    reg [1:0] select;
    wire y, y_n;
    integer count;

    bowl_mux4 dut (.D0(data[0]), .D0_N(~data[0]), .D1(data[1]), .D1_N(~data[1]),
                   .D2(data[2]), .D2_N(~data[2]), .D3(data[3]), .D3_N(~data[3]),
                   .S0(select[0]), .S1(select[1]), .Y(y), .Y_N(y_n));

    initial begin
        for (count = 0; count < 64; count = count + 1) begin
            {{select, data}} = count;
            #5;
            $display("%0d %0d %0d %b %b", data, select, {expected}, y, y_n);
        end
        $finish;
    end
endmodule
"""

RIGHT = "data[select]"
WRONG = "data[select ^ 2'b01]"


def simulate(tmp_path, reference):
    """Rows of (data, select, expected, y, y_n) from Icarus over every input of the block."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on PATH")
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(expected=reference))
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(bench), *map(str, SOURCES)], check=True,
                   capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in done.stdout.splitlines() if line and line[0].isdigit()]
    if len(rows) != 64:
        raise RuntimeError(f"the bench printed {len(rows)} rows, not 64")
    return rows


def mismatches(rows):
    """Rows where Y is not the expected bit, or Y_N is not its complement."""
    return [row for row in rows if row[3] != row[2] or row[4] != str(1 - int(row[2]))]


def test_block_follows_its_function_over_every_input(tmp_path):
    assert mismatches(simulate(tmp_path, RIGHT)) == []


def test_a_wrong_reference_is_caught(tmp_path):
    assert len(mismatches(simulate(tmp_path, WRONG))) > 0


@pytest.mark.parametrize("row, bad", [(["0", "0", "1", "1", "0"], False), (["0", "0", "1", "0", "1"], True),
                                      (["0", "0", "1", "1", "1"], True), (["0", "0", "0", "0", "1"], False),
                                      (["0", "0", "0", "x", "1"], True)])
def test_mismatch_rule(row, bad):
    assert bool(mismatches([row])) == bad


def test_a_reference_that_does_not_compile_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, "nokit_signal")
