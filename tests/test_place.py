import itertools
from dataclasses import replace

import pytest

from bowl import describe, layout, place, template
from conftest import ROOT


def rows(text):
    found = {}
    for line in text.strip().splitlines():
        polarity, strips = line.split(":", 1)
        found[polarity.strip()] = [strip.split() for strip in strips.split("|")]
    return found


@pytest.fixture(scope="module")
def xor():
    return describe.load(ROOT / "cells" / "bowl_xor2dr_1.py")


# both inverters at one end, or one at each end, with every pass column split
ONE_END = rows("""
n: X xinvn VGND yinvn X_N | A x1n mx x0n A_N y1n my y0n A
p: X xinvp VPWR yinvp X_N | A x1p mx x0p A_N y1p my y0p A
""")
EACH_END = rows("""
n: X xinvn VGND | A x1n mx x0n A_N y1n my y0n A | VGND yinvn X_N
p: X xinvp VPWR | A x1p mx x0p A_N y1p my y0p A | VPWR yinvp X_N
""")


def test_demand_at_the_middle_data_column(xor):
    # A, B, B_N and mx cross the linked A_N column, and A_N lands there: 5 of its 5 met1 tracks
    places = place.demand(xor, ONE_END)
    assert places[10] == ("linked", 5, 5)
    assert [kind for kind, _, _ in places[6:15:2]] == ["linked"] * 5
    assert [kind for kind, _, _ in places[7:15:2]] == ["split"] * 4


@pytest.mark.parametrize("candidates", [[ONE_END, EACH_END], [EACH_END, ONE_END]])
def test_rank_picks_the_less_demanding_order(xor, candidates):
    assert max(want - offer for _, want, offer in place.demand(xor, ONE_END)) == 0
    assert max(want - offer for _, want, offer in place.demand(xor, EACH_END)) == -1
    assert place.rank(xor, candidates)[0] == EACH_END


def test_split_gates_rank_behind_shared_ones(cases):
    cell = describe.load(cases / "open_mux.py")
    split = rows("n: Y invn VGND | A0 pass0n m pass1n A1\np: Y invp VPWR | A0 pass0p m pass1p A1")
    shared = rows("n: Y invn VGND | A0 pass0n m pass1n A1\np: Y invp VPWR | A1 pass1p m pass0p A0")
    assert place.score(cell, split)[2:4] == (2, 11)
    assert place.score(cell, shared)[2:4] == (0, 15)
    assert place.rank(cell, [split, shared])[0] == shared
    assert place.rank(cell, [shared, split])[0] == shared


@pytest.mark.parametrize("text, words", [
    ("n: Y invn VGND | A0 pass0n m pass0n A0\np: Y invp VPWR | A0 pass0p m pass1p A1", "pass0n has 1 finger(s) but stands 2 time(s)"),
    ("n: Y invn VGND | A0 pass0n m\np: Y invp VPWR | A0 pass0p m", "pass1n has 1 finger(s) but stands 0 time(s)"),
    ("n: Y invn VGND | A0 pass0n Y\np: Y invp VPWR | A0 pass0p m", "but stands between A0 and Y"),
])
def test_order_must_place_each_device_once(cases, text, words):
    cell = describe.load(cases / "open_mux.py")
    with pytest.raises(place.PlaceError, match=words.replace("(", r"\(").replace(")", r"\)")):
        place.demand(cell, rows(text))


def test_orders_are_chosen_again_alike(cases):
    cell = describe.load(cases / "open_mux.py")
    first = place.orders(cell)
    assert first == place.orders(cell)
    assert len(first) == place.ROUTED_ORDERS
    for found in first:
        place.check_order(cell, found)
        assert place.needed_sites(cell, found) <= cell.sites


def test_every_pairing_shares_a_gate_or_both_nets(cases):
    cell = describe.load(cases / "open_mux.py")
    pairings = place.pairings(cell)
    assert (("invn", "invp"), ("pass0n", "pass0p"), ("pass1n", "pass1p")) in pairings
    assert (("invn", "invp"), ("pass0n", "pass1p"), ("pass1n", "pass0p")) in pairings
    for pairing in pairings:
        for n_name, p_name in pairing:
            n_device, p_device = cell.device(n_name), cell.device(p_name)
            assert n_device.gate == p_device.gate or {n_device.drain, n_device.source} == {p_device.drain, p_device.source}


def test_open_order_needs_sites(cases, tmp_path):
    text = (cases / "open_mux.py").read_text().replace("SITES = 8", "")
    path = tmp_path / "open_mux.py"
    path.write_text(text)
    with pytest.raises(describe.CellError, match="must give its SITES"):
        describe.load(path)


def test_too_few_sites_for_any_order(cases):
    cell = describe.load(cases / "open_mux.py")
    cell.sites = 4
    assert place.orders(cell) == []
    with pytest.raises(place.PlaceError, match="needs 6 sites, not 4"):
        place.place(cell, place.rank(cell, [rows("n: Y invn VGND | A0 pass0n m pass1n A1\np: Y invp VPWR | A0 pass0p m pass1p A1")])[0])


def test_one_column_cell_gets_an_order_and_draws(cases):
    cell = describe.load(cases / "open_inverter.py")
    found = place.orders(cell)
    assert found == [rows("n: Y invn VGND\np: Y invp VPWR")]
    drawing = layout.draw(cell)
    assert drawing.searched
    assert drawing.rows == found[0]
    assert drawing.width == cell.sites * template.SITE


def test_one_column_cell_on_too_few_sites(cases):
    cell = describe.load(cases / "open_inverter.py")
    cell.sites = 2
    assert place.orders(cell) == []
    with pytest.raises(place.PlaceError, match="no order of its devices fits 2 sites"):
        layout.draw(cell)


# A column that starts a strip is turned to put a net already seen on its left, which a mirror does not
# undo, so this order and its mirror are chained into different rows
LEFT_FIRST = (("yinvn", "yinvp"), ("y0n", "y1p"), ("x0n", "x1p"), ("x1n", "y0p"), ("y1n", "x0p"), ("xinvn", "xinvp"))


def test_mirrored_orders_are_both_candidates(xor):
    forward = place.chain(xor, LEFT_FIRST)
    mirrored = place.chain(xor, LEFT_FIRST[::-1])
    assert forward == rows("""
n: X_N yinvn VGND | my y0n A | A_N x0n mx x1n A | my y1n A_N | VGND xinvn X
p: X_N yinvp VPWR | my y1p A_N | mx x1p A y0p my | mx x0p A_N | VPWR xinvp X
""")
    assert mirrored == rows("""
n: X xinvn VGND | my y1n A_N | A x1n mx x0n A_N | my y0n A | VGND yinvn X_N
p: X xinvp VPWR | mx x0p A_N | my y0p A x1p mx | my y1p A_N | VPWR yinvp X_N
""")
    assert place.score(xor, forward) == (0, -2, 0, 48, 21)
    assert place.score(xor, mirrored) == (0, -1, 0, 52, 21)
    found = place.candidates(xor)
    assert place.rows_text(forward) in found
    assert place.rows_text(mirrored) in found
    assert place.rank(xor, [mirrored, forward])[0] == forward
    assert place.rank(xor, [forward, mirrored])[0] == forward


def test_gates_meet_their_own_strip(cases):
    # a p-only strip after a full one: its gate must stop at its own p diffusion, not the inverter's
    cell = describe.load(cases / "open_mux.py")
    placement, _ = place.lay(cell, rows("n: Y invn VGND | . . .\np: Y invp VPWR | m pass0p A0"))
    assert [gate.p_bottom for gate in placement.gates] == [template.P_TOP - 630, template.P_TOP - 420]
    assert [gate.n_net for gate in placement.gates] == ["m", None]


def widened(cases, tmp_path, width):
    """open_mux with both pass pfets at another width."""
    text = (cases / "open_mux.py").read_text()
    for old in ("pass0p  pfet_01v8_hvt  m      S     A0      0.42", "pass1p  pfet_01v8_hvt  m      S_N   A1      0.42"):
        assert old in text
        text = text.replace(old, old[:-4] + width)
    path = tmp_path / "open_mux.py"
    path.write_text(text)
    return describe.load(path)


SPLIT_ORDER = rows("n: Y invn VGND | A0 pass0n m pass1n A1\np: Y invp VPWR | A0 pass0p m pass1p A1")


def test_split_pairs_need_a_channel_for_two_contacts(cases, tmp_path):
    # 0.36 um of n and 0.475 um of p leave 1075 nm between the rows, and 0.48 um leaves 1070
    roomy = widened(cases, tmp_path, "0.475")
    assert place.channel(roomy.device("pass0n"), roomy.device("pass0p")) == place.SPLIT_CHANNEL == 1075
    assert (("invn", "invp"), ("pass0n", "pass0p"), ("pass1n", "pass1p")) in place.pairings(roomy)
    layout.problem(roomy, place.place(roomy, SPLIT_ORDER))

    tight = widened(cases, tmp_path, "0.48")
    assert place.pairings(tight) == [(("invn", "invp"), ("pass0n", "pass1p"), ("pass1n", "pass0p"))]
    with pytest.raises(place.PlaceError, match="no room for a contact on the gate"):
        layout.problem(tight, place.place(tight, SPLIT_ORDER))


def test_no_pairing_without_a_shared_gate_or_room(cases, tmp_path):
    cell = widened(cases, tmp_path, "0.48")
    cell.devices = [device for device in cell.devices if device.name not in ("pass1n", "pass1p")]
    with pytest.raises(place.PlaceError, match="no way to pair"):
        place.pairings(cell)


@pytest.mark.parametrize("name, fewer, more", [("open_mux_two_p_fingers", "n", "p"), ("open_mux_two_n_fingers", "p", "n")])
def test_unpaired_fingers_stand_alone(cases, name, fewer, more):
    cell = describe.load(cases / f"{name}.py")
    index = {"n": 0, "p": 1}
    for pairing in place.pairings(cell):
        assert len(pairing) == 5
        alone = [column for column in pairing if place.EMPTY in column]
        assert len(alone) == 2
        assert all(column[index[fewer]] == place.EMPTY for column in alone)
        for device in cell.devices:
            assert sum(column[index[device.polarity]] == device.name for column in pairing) == device.nf
        for column in pairing:
            if place.EMPTY not in column:
                assert cell.device(column[0]).gate == cell.device(column[1]).gate


@pytest.mark.parametrize("name", ["open_mux_two_p_fingers", "open_mux_two_n_fingers"])
def test_unequal_fingers_get_orders(cases, name):
    cell = describe.load(cases / f"{name}.py")
    found = place.orders(cell)
    assert len(found) == place.ROUTED_ORDERS
    assert found == place.orders(cell)
    for order in found:
        place.check_order(cell, order)
        assert place.needed_sites(cell, order) <= cell.sites
        assert any(place.EMPTY in strip for polarity in order.values() for strip in polarity)


def test_unpaired_finger_shares_with_its_own_device(cases):
    # pass0p could share m with the strip before, but that strip's n row is closed
    cell = describe.load(cases / "open_mux_two_p_fingers.py")
    columns = [("invn", "invp"), ("pass0n", "pass1p"), (".", "pass1p"), ("pass1n", "pass0p"), (".", "pass0p")]
    assert place.chain(cell, columns) == rows("""
n: Y invn VGND | m pass0n A0 . . | m pass1n A1 . .
p: Y invp VPWR | m pass1p A1 pass1p m | m pass0p A0 pass0p m
""")


@pytest.mark.parametrize("drain, source", [("m", "A1"), ("A1", "m")])
def test_column_that_starts_a_row_is_turned_for_the_next(cases, drain, source):
    # pass1n starts the n row with m on its right, so that pass0n can share it, whichever way round it is given
    cell = describe.load(cases / "open_mux_two_p_fingers.py")
    cell.devices = [replace(device, drain=drain, source=source) if device.name == "pass1n" else device
                    for device in cell.devices]
    columns = [(".", "pass0p"), ("pass1n", "pass0p"), ("pass0n", "pass1p"), (".", "pass1p")]
    assert place.chain(cell, columns) == rows("""
n: . . A1 pass1n m pass0n A0 . .
p: m pass0p A0 pass0p m pass1p A1 pass1p m
""")


# bowl_ptm_1's drawn order and its mirror score the same
PTM_LEFT = rows("n: Y invn VGND | A0 pass0n m pass1n A1\np: Y invp VPWR | A1 pass1p m pass0p A0")
PTM_RIGHT = rows("n: A1 pass1n m pass0n A0 | Y invn VGND\np: A0 pass0p m pass1p A1 | Y invp VPWR")


@pytest.mark.parametrize("given", [(PTM_LEFT, PTM_RIGHT), (PTM_RIGHT, PTM_LEFT)])
def test_equal_scores_keep_their_order(given):
    cell = describe.load(ROOT / "cells" / "bowl_ptm_1.py")
    assert place.score(cell, PTM_LEFT) == place.score(cell, PTM_RIGHT)
    assert place.rank(cell, list(given)) == list(given)


def test_of_a_tied_mirror_the_first_permutation_leads():
    cell = describe.load(ROOT / "cells" / "bowl_ptm_1.py")
    chosen = place.orders(cell)
    assert chosen[0] == PTM_LEFT
    assert PTM_RIGHT in chosen


# a device of another width or threshold than the strip's own starts a strip of its own
@pytest.mark.parametrize("name, width, kind", [("pass1n", 0.48, "nfet_01v8"), ("pass1p", 0.48, "pfet_01v8_hvt"),
                                               ("pass1p", 0.42, "pfet_01v8")])
def test_unequal_device_starts_a_strip(cases, name, width, kind):
    cell = describe.load(cases / "open_mux.py")
    cell.devices = [replace(device, w=width, kind=kind) if device.name == name else device for device in cell.devices]
    columns = [("invn", "invp"), ("pass0n", "pass0p"), ("pass1n", "pass1p")]
    assert place.chain(cell, columns) == rows("""
n: Y invn VGND | m pass0n A0 | m pass1n A1
p: Y invp VPWR | m pass0p A0 | m pass1p A1
""")


def test_equal_devices_share_their_strip(cases):
    cell = describe.load(cases / "open_mux.py")
    columns = [("invn", "invp"), ("pass0n", "pass0p"), ("pass1n", "pass1p")]
    assert place.chain(cell, columns) == rows("""
n: Y invn VGND | A0 pass0n m pass1n A1
p: Y invp VPWR | A0 pass0p m pass1p A1
""")


# fingers of one device
RAILS_OUTSIDE = rows("n: VGND invn Y invn VGND\np: VPWR invp Y invp VPWR")
OUTPUT_OUTSIDE = rows("n: Y invn VGND invn Y\np: Y invp VPWR invp Y")


def test_first_finger_is_chained_both_ways(cases):
    cell = describe.load(cases / "open_inverter_fingers.py")
    columns = (("invn", "invp"), ("invn", "invp"))
    assert place.chain(cell, columns) == OUTPUT_OUTSIDE
    assert place.chain(cell, columns, (True, True)) == RAILS_OUTSIDE
    found = place.candidates(cell)
    assert len(found) == 4
    assert place.rows_text(RAILS_OUTSIDE) in found
    assert place.rows_text(OUTPUT_OUTSIDE) in found


def test_unlike_columns_keep_one_chain_each(xor):
    # every device has one finger, so no column repeats and each order is chained once
    pairings = place.pairings(xor)
    assert all(len(set(pairing)) == len(pairing) for pairing in pairings)
    found = place.candidates(xor)
    assert len(found) == len({place.rows_text(place.chain(xor, columns)) for pairing in pairings
                              for columns in itertools.permutations(pairing)})


@pytest.mark.parametrize("order, stranded", [(RAILS_OUTSIDE, ["A", "Y"]), (OUTPUT_OUTSIDE, ["A"])])
def test_strips_move_off_centre_to_give_a_pin_its_landing(cases, order, stranded):
    # Centred, the contacts stand on the site edges, 230 nm from every site centre. A landing there comes
    # within 60 nm of a stripe, and the channel between the rows has no room for it at either track.
    cell = describe.load(cases / "open_inverter_fingers.py")
    placement = place.place(cell, order)
    assert min(contact.x for contact in placement.contacts) == 460 + place.SPREAD_STEP
    assert place.stranded(placement) == []
    free = [spot for spot, nets in place.landings(placement).items() if not nets]
    assert (template.SITE // 2, 850) in free
    place.move(placement, -place.SPREAD_STEP)
    assert place.stranded(placement) == stranded


def test_strips_that_leave_a_landing_stay_centred(cases):
    # one finger on 3 sites: its steps widen to 345 nm, and centred it leaves A the site over its gate
    cell = describe.load(cases / "open_inverter.py")
    placement = place.place(cell, rows("n: Y invn VGND\np: Y invp VPWR"))
    assert [contact.x for contact in placement.contacts] == [345, 1035, 345, 1035]
    assert place.stranded(placement) == []


FOUR_RAILS_OUTSIDE = rows("n: VGND invn Y invn VGND invn Y invn VGND\np: VPWR invp Y invp VPWR invp Y invp VPWR")


@pytest.mark.parametrize("fingers, sites, given", [(2, 4, RAILS_OUTSIDE), (4, 6, FOUR_RAILS_OUTSIDE)])
def test_fingers_draw_in_few_sites(cases, fingers, sites, given):
    cell = describe.load(cases / "open_inverter_fingers.py")
    cell.devices = [replace(device, nf=fingers) for device in cell.devices]
    cell.sites = sites
    searched = layout.draw(cell)
    assert searched.searched
    assert searched.width == sites * template.SITE
    assert set(searched.pins) == {"A", "Y"}
    cell.rows = given
    assert layout.draw(cell).width == sites * template.SITE


@pytest.mark.parametrize("name", ["bowl_ptm_1", "bowl_xor2dr_1", "bowl_and2dr_1", "bowl_dly_1"])
def test_library_cells_stay_centred(name):
    cell = describe.load(ROOT / "cells" / f"{name}.py")
    order = cell.rows or rows((ROOT / "cells" / f"{name}.rows").read_text().split("\n", 1)[1])
    placement = place.place(cell, order)
    left = min(diff.rect.x0 for diff in placement.diffusions)
    right = placement.width - max(diff.rect.x1 for diff in placement.diffusions)
    assert 0 <= right - left < 10
    assert place.stranded(placement) == []
