import contextlib
from pathlib import Path
from types import SimpleNamespace

import pytest

from bowl import describe, proof, spice, tune

ROOT = Path(__file__).resolve().parent.parent
PTM = tune.Bounds(3.66, 10.0096)
# the grid of the proof's tables (tests/cases/proof_cases.py): t6 chosen
CELL = SimpleNamespace(name="bowl_ptm_1", grid={"pass_l": [0.15, 0.25, 0.35, 0.45], "inv_wp": [0.55, 0.63]},
                       candidates=8)


def rows(cases, name):
    found, _ = tune.read(cases / name)
    return found


def judged(cases, decks, table="proof_table.csv"):
    return proof.judge(CELL, rows(cases, table), rows(cases, decks) if decks else [], PTM)


def verdicts(judgement):
    return {finding.variant: finding.verdict for finding in judgement.findings}


def failures(judgement):
    return [finding.text for finding in judgement.findings if finding.verdict == "fails"]


# the points
def test_the_chosen_point_its_neighbours_and_its_tie_are_wanted_once(cases):
    judgement = judged(cases, None)
    assert judgement.chosen["variant"] == "bowl_ptm_1_t6"
    # t4 is the neighbour below along pass_l and the tied candidate, and is simulated once
    assert [(point.candidate.name, point.role) for point in judgement.wanted] == [
        ("bowl_ptm_1_t6", "chosen"), ("bowl_ptm_1_t4", "pass_l 0.25"), ("bowl_ptm_1_t8", "pass_l 0.45"),
        ("bowl_ptm_1_t5", "inv_wp 0.55")]
    assert not judgement.findings


def test_decks_that_agree_pass(cases):
    judgement = judged(cases, "proof_decks_agree.csv")
    assert not judgement.wanted
    assert verdicts(judgement) == {"bowl_ptm_1_t6": "agrees", "bowl_ptm_1_t4": "agrees", "bowl_ptm_1_t8": "agrees",
                                   "bowl_ptm_1_t5": "agrees"}
    assert not judgement.failed


# a neighbour ahead at one corner only: t8 at tt (0.30 against 0.45), t5 at ss (0.30 against 0.50)
@pytest.mark.parametrize("variant", ["bowl_ptm_1_t8", "bowl_ptm_1_t5"])
def test_a_neighbour_ahead_at_one_corner_only_does_not_rank_ahead(cases, variant):
    decks = {row["variant"]: row for row in rows(cases, "proof_decks_agree.csv")}
    assert proof.ahead(decks[variant], decks["bowl_ptm_1_t6"], PTM) is None
    assert not judged(cases, "proof_decks_agree.csv").failed


# agreement with the table
def test_a_deck_within_two_percent_of_the_table_agrees(cases):
    # t6's spread over mean at tt 1.9 % over the table's, and its leakage 1.9 % under
    judgement = judged(cases, "proof_decks_1_9.csv")
    assert verdicts(judgement)["bowl_ptm_1_t6"] == "agrees"
    assert not judgement.failed


def test_a_spread_two_point_one_percent_off_fails(cases):
    judgement = judged(cases, "proof_decks_2_1.csv")
    assert failures(judgement) == ["spread over mean 0.4596 at tt where the table has 0.4500"]


def test_a_leakage_two_point_one_percent_off_fails(cases):
    judgement = judged(cases, "proof_decks_leakage_2_1.csv")
    assert failures(judgement) == ["leakage 2.937 pW where the table has 3"]


def test_another_width_fails(cases):
    judgement = judged(cases, "proof_decks_sites.csv")
    assert failures(judgement) == ["drawn at 8 sites where the table has 7"]


def test_the_two_picosecond_allowance_over_the_mean():
    table = {"sites": 7, "tt_spread_over_mean": 0.1, "tt_mean_ps": 250.0, "ss_spread_over_mean": 0.1,
             "ss_mean_ps": 250.0, "leakage_pw": 3.0}
    # 2 ps over a 250 ps mean is 0.008, four times the 2 % of 0.1
    assert proof.disagreements(table, table | {"tt_spread_over_mean": 0.1079}) == []
    assert proof.disagreements(table, table | {"ss_spread_over_mean": 0.0919}) == [
        "spread over mean 0.0919 at ss where the table has 0.1000"]


# a candidate ahead of the chosen point
def test_a_candidate_ahead_by_one_point_nine_percent_passes(cases):
    judgement = judged(cases, "proof_decks_ahead_1_9.csv")
    assert not judgement.failed, failures(judgement)


def test_a_candidate_ahead_by_two_point_one_percent_fails(cases):
    judgement = judged(cases, "proof_decks_ahead_2_1.csv")
    assert failures(judgement) == ["ranks ahead of the chosen point on the decks' figures: its greatest spread over "
                                   "mean is 0.4898 against the chosen point's 0.5000, 2.1 % ahead"]


def test_a_tied_candidate_that_leaks_less_by_more_than_two_percent_is_ahead(cases):
    decks = {row["variant"]: row for row in rows(cases, "proof_decks_agree.csv")}
    chosen, tied = decks["bowl_ptm_1_t6"], decks["bowl_ptm_1_t4"]
    assert proof.ahead(tied | {"leakage_pw": 2.95}, chosen, PTM) is None
    assert proof.ahead(tied | {"leakage_pw": 2.93}, chosen, PTM) == (
        "tied on spread, its leakage is 2.93 pW against 3")
    # grid order alone never wins: equal figures, t4 first in the grid
    assert proof.ahead(tied | {"leakage_pw": 3.0, "tt_spread_over_mean": 0.45, "ss_spread_over_mean": 0.5}, chosen,
                       PTM) is None


def test_a_candidate_in_a_better_tier_is_ahead(cases):
    decks = {row["variant"]: row for row in rows(cases, "proof_decks_agree.csv")}
    leaky = decks["bowl_ptm_1_t6"] | {"leakage_pw": 3.7}
    assert proof.ahead(decks["bowl_ptm_1_t8"], leaky, PTM) == "it misses no bound, the chosen point misses leakage"


# a neighbour that can't be built
def test_an_unbuilt_neighbour_as_recorded_wants_the_next_point(cases):
    judgement = judged(cases, "proof_decks_unbuilt_first.csv", "proof_table_unbuilt.csv")
    assert [point.candidate.name for point in judgement.wanted] == ["bowl_ptm_1_t2"]
    assert verdicts(judgement)["bowl_ptm_1_t4"] == "listed"
    assert not judgement.failed


def test_an_unbuilt_neighbour_as_recorded_is_listed_and_the_next_point_judged(cases):
    judgement = judged(cases, "proof_decks_unbuilt_as_recorded.csv", "proof_table_unbuilt.csv")
    assert not judgement.wanted
    assert verdicts(judgement) == {"bowl_ptm_1_t6": "agrees", "bowl_ptm_1_t4": "listed", "bowl_ptm_1_t2": "agrees",
                                   "bowl_ptm_1_t8": "agrees", "bowl_ptm_1_t5": "agrees"}
    assert not judgement.failed


def test_an_unbuilt_neighbour_that_fails_otherwise_fails(cases):
    judgement = judged(cases, "proof_decks_unbuilt_otherwise.csv", "proof_table_unbuilt.csv")
    assert verdicts(judgement)["bowl_ptm_1_t4"] == "fails"
    assert judgement.failed


def test_a_neighbour_built_where_the_table_has_a_miss_fails(cases):
    judgement = judged(cases, "proof_decks_unbuilt_built.csv", "proof_table_unbuilt.csv")
    assert verdicts(judgement)["bowl_ptm_1_t4"] == "fails"


def test_unbuilt_to_the_end_of_the_grid_is_listed(cases):
    table = rows(cases, "proof_table_unbuilt.csv")
    decks = rows(cases, "proof_decks_unbuilt_first.csv")
    unbuilt = dict(next(row for row in decks if row["variant"] == "bowl_ptm_1_t4"))
    t2 = unbuilt | {"candidate": 2, "variant": "bowl_ptm_1_t2", "sizes": "pass_l=0.15 inv_wp=0.63"}
    table = [t2 if row["candidate"] == 2 else row for row in table]
    judgement = proof.judge(CELL, table, decks + [t2], PTM)
    assert not judgement.wanted
    assert [(finding.variant, finding.verdict) for finding in judgement.findings if finding.verdict == "listed"] == [
        ("bowl_ptm_1_t4", "listed"), ("bowl_ptm_1_t2", "listed"), ("bowl_ptm_1 pass_l", "listed")]
    assert not judgement.failed


def test_a_table_without_a_grid_point_fails(cases):
    with pytest.raises(proof.ProofError, match="holds no row of bowl_ptm_1_t1"):
        proof.judge(CELL, rows(cases, "proof_decks_agree.csv"), [], PTM)


def test_a_table_of_another_grid_fails(cases):
    table = rows(cases, "proof_table.csv")
    table[2] = table[2] | {"sizes": "pass_l=0.2 inv_wp=0.55"}
    with pytest.raises(proof.ProofError, match="the grid has changed"):
        proof.judge(CELL, table, [], PTM)


def test_a_deck_that_fails_to_run_fails(cases):
    decks = rows(cases, "proof_decks_agree.csv")
    decks[0] = decks[0] | {"stage": "simulate", "status": "error", "message": "ngspice failed"}
    judgement = proof.judge(CELL, rows(cases, "proof_table.csv"), decks, PTM)
    assert failures(judgement) == ["simulate: error: ngspice failed; the table records simulate: ok"]


def test_the_chosen_sizes_against_the_description(cases):
    chosen = next(row for row in rows(cases, "proof_table.csv") if row["variant"] == "bowl_ptm_1_t6")
    assert tune.differs(SimpleNamespace(sizes={"pass_l": 0.35, "inv_wp": 0.63, "inv_wn": 0.42}), chosen) == []
    assert tune.differs(SimpleNamespace(sizes={"pass_l": 0.45, "inv_wp": 0.63}), chosen) == ["pass_l"]


# the decks' logs
def test_a_deck_log_is_read(cases):
    deck = proof.read_deck((cases / "proof_deck_good.txt").read_text(), "good")
    assert len(deck.edges) == 12
    assert deck.fastest() == "A1 rise to Y fall (A0=0 S=1 S_N=0)"
    assert deck.slowest() == "S fall to Y rise (A0=0 A1=1)"
    assert (deck.fastest_ps, deck.slowest_ps, deck.leakage_pw) == (313.078, 359.084, 2.8276375382)


@pytest.mark.parametrize("name, problem", [
    ("proof_deck_missing.txt", "printed spread_over_mean 0 times"),
    ("proof_deck_garbled.txt", "is not an edge and its delay"),
    ("proof_deck_nan.txt", "mean_ps is nan"),
    ("proof_deck_fastest_off.txt", "fastest_ps is 314.078, but its 12 edges give 313.078"),
])
def test_a_deck_log_that_is_not_whole_fails(cases, name, problem):
    with pytest.raises(proof.ProofError, match=problem.replace("(", r"\(").replace(")", r"\)")):
        proof.read_deck((cases / name).read_text(), name)


def test_the_first_width(cases):
    table = {row["variant"]: row for row in rows(cases, "proof_table_unbuilt.csv")}
    assert proof.first_width(table["bowl_ptm_1_t6"], 9) == 7
    assert proof.first_width(table["bowl_ptm_1_t4"], 9) == 7
    assert proof.first_width(table["bowl_ptm_1_t4"] | {"message": "no sizes fit"}, 9) == 9


# the deck as the proof runs it
def test_a_candidate_stands_in_under_the_library_name(tmp_path):
    netlist = tmp_path / "bowl_ptm_1_t3.spice"
    netlist.write_text(".subckt bowl_ptm_1_t3 A1 A0 S S_N Y VPWR VGND VPB VNB\n.ends\n")
    deck = tmp_path / "fo4.sp"
    deck.write_text("* a deck\nxdut a0 a1 s sn y vpwr 0 vpwr 0 bowl_ptm_1\n.end\n")
    library = ["A0", "A1", "S", "S_N", "Y", "VPWR", "VGND", "VPB", "VNB"]
    with contextlib.chdir(ROOT):
        text = proof.deck_text(deck, "bowl_ptm_1", "bowl_ptm_1_t3", netlist, None, spice.CORNERS["ss"], library)
    lines = text.splitlines()
    assert lines[0] == "* a deck: bowl_ptm_1_t3 at ss"
    assert ".param vdd=1.6" in lines and ".temp 100" in lines
    assert lines[-2:] == ["xdut a0 a1 s sn y vpwr 0 vpwr 0 bowl_ptm_1", ".end"]
    alias = lines.index(".subckt bowl_ptm_1 A0 A1 S S_N Y VPWR VGND VPB VNB")
    assert lines[alias + 1:alias + 3] == ["xcandidate A1 A0 S S_N Y VPWR VGND VPB VNB bowl_ptm_1_t3", ".ends bowl_ptm_1"]
    with pytest.raises(proof.ProofError, match="are not bowl_ptm_1's"):
        proof.deck_text(deck, "bowl_ptm_1", "bowl_ptm_1_t3", netlist, None, spice.CORNERS["ss"], library[:-1])


# the bench's second simulation: the library's bowl_ptm_1 at tt on benches/fo4_ptm.sp, against the loop's
# figures for its chosen point in doc/tune.csv, each edge by its name
def agrees(ours, theirs):
    return abs(ours - theirs) <= max(proof.SHARE * abs(theirs), proof.PS)


def test_the_ptm_deck_agrees_with_the_loop_at_the_chosen_point(fo4_ptm):
    rows, _ = tune.read(ROOT / "doc/tune.csv")
    cell = describe.load(ROOT / "cells/bowl_ptm_1.py")
    with contextlib.chdir(ROOT):
        chosen = tune.chosen([row for row in rows if row["cell"] == cell.name], tune.bounds(cell)).row
    assert chosen["variant"] == "bowl_ptm_1_t24"
    for kind in ("fastest", "slowest"):
        edge, delay = chosen[f"tt_{kind}_edge"], chosen[f"tt_{kind}_ps"]
        # the table's edge is in the deck, with its delay, and is the deck's own fastest or slowest within 2 ps
        assert edge in fo4_ptm.edges, (edge, sorted(fo4_ptm.edges))
        assert agrees(fo4_ptm.edges[edge], delay), (edge, fo4_ptm.edges[edge], delay)
        assert agrees(getattr(fo4_ptm, f"{kind}_ps"), delay)
    assert abs(fo4_ptm.leakage_pw - chosen["leakage_pw"]) <= proof.SHARE * chosen["leakage_pw"]
    # each edge's opposite lies further off than the allowance, so a deck that measured the other edge fails
    for kind in ("fastest", "slowest"):
        edge = chosen[f"tt_{kind}_edge"]
        arc, state = edge.split(" (")
        opposite = " ".join({"rise": "fall", "fall": "rise"}.get(word, word) for word in arc.split()) + " (" + state
        assert not agrees(fo4_ptm.edges[opposite], chosen[f"tt_{kind}_ps"]), (opposite, fo4_ptm.edges[opposite])
