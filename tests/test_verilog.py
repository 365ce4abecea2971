from bowl import describe, verilog
from conftest import ROOT


def test_constants_are_one_bit_wide():
    assert verilog.expression("1") == "1'b1"
    assert verilog.expression("!(S ? A1 : A0)") == "~(S ? A1 : A0)"


def test_tie_model_assigns_constants():
    text = verilog.model(describe.load(ROOT / "cells/bowl_tie_1.py"))
    assert "    assign HI = 1'b1;" in text and "    assign LO = 1'b0;" in text
    assert "specify" not in text
