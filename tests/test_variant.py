import pytest

from bowl import study, variant


# sign-off's report
def test_report_that_passes(cases):
    variant.signed("bowl_ptm_1_c2", cases / "study_report_pass.json")


def test_report_with_a_drc_fault_is_a_miss(cases):
    with pytest.raises(variant.Miss, match="^signoff drc: .*li.3") as caught:
        variant.signed("bowl_ptm_1_c2", cases / "study_report_drc.json")
    assert caught.value.status == "drc"


@pytest.mark.parametrize("case, message", [
    ("study_report_absent.json", "wrote no"),
    ("study_report_garbled.json", "can't be read"),
    ("study_report_no_lvs.json", "no lvs check"),
    ("study_report_lvs_only_tap.json", "no item of bowl_ptm_1_c2 in lvs"),
])
def test_unusable_report_fails(cases, case, message):
    with pytest.raises(variant.VariantError, match=message):
        variant.signed("bowl_ptm_1_c2", cases / case)


ROUTER_MESSAGE = ("none of the 6 least demanding orders routes:\nn: Y invn VGND | A0 pass0n m pass1n A1\n"
                  "p: Y invp VPWR | A1 pass1p m pass0p A0\n  net m: can't reach the gate at x = 0.660 um\n"
                  "n: Y invn VGND | A1 pass1n m pass0n A0\np: Y invp VPWR | A0 pass0p m pass1p A1\n  net S: clashes")


def test_one_line_of_a_router_message():
    assert variant.one_line(ROUTER_MESSAGE) == "6 orders fail, the first with net m: can't reach the gate at x = 0.660 um"
    assert variant.one_line(variant.router.RouteError("*", ROUTER_MESSAGE)) == variant.one_line(ROUTER_MESSAGE)


# what refused a point that does not draw
ORDER_MESSAGE = "bowl_ptm_1_d2: an open order needs as many n as p fingers (3 and 5)"


def refusing(monkeypatch, problems):
    """layout.draw raising each of `problems` in turn, one for each width tried."""
    problems = iter(problems)

    def refuse(cell):
        raise next(problems)
    monkeypatch.setattr(variant.layout, "draw", refuse)


def test_order_search_refusing_every_width_is_no_order(monkeypatch, tmp_path):
    refusing(monkeypatch, [variant.place.PlaceError(ORDER_MESSAGE)] * (variant.WIDEST + 1))
    with pytest.raises(variant.Miss) as caught:
        study.draw(study.replace(study.BASE, option="d", index=2), tmp_path)
    assert caught.value.status == "no order"
    assert str(caught.value) == f"7 to {7 + variant.WIDEST} sites: the order search: {ORDER_MESSAGE}"


def test_routing_stops_at_its_count_of_widths(monkeypatch, tmp_path):
    # widths with no order don't count, so routing fails at 8 to 11 and 12 is never tried
    order, route = variant.place.PlaceError(ORDER_MESSAGE), variant.router.RouteError("*", ROUTER_MESSAGE)
    refusing(monkeypatch, [order] + [route] * variant.ROUTED)
    with pytest.raises(variant.Miss) as caught:
        study.draw(study.BASE, tmp_path)
    assert caught.value.status == "no route"
    assert str(caught.value) == (f"7 sites: the order search: {ORDER_MESSAGE}; 8 to {7 + variant.ROUTED} sites: "
                                 "routing: 6 orders fail, the first with net m: can't reach the gate at x = 0.660 um")


def test_one_routing_failure_short_of_the_count_goes_on(monkeypatch, tmp_path):
    order, route = variant.place.PlaceError(ORDER_MESSAGE), variant.router.RouteError("*", ROUTER_MESSAGE)
    failures = variant.ROUTED - 1
    refusing(monkeypatch, [route] * failures + [order] * (variant.WIDEST + 1 - failures))
    with pytest.raises(variant.Miss) as caught:
        study.draw(study.BASE, tmp_path)
    assert caught.value.status == "no route"
    assert str(caught.value).endswith(f"; {7 + failures} to {7 + variant.WIDEST} sites: the order search: {ORDER_MESSAGE}")


@pytest.mark.parametrize("first", ["order", "route"])
def test_routing_that_fails_at_any_width_is_no_route(monkeypatch, tmp_path, first):
    order, route = variant.place.PlaceError(ORDER_MESSAGE), variant.router.RouteError("*", ROUTER_MESSAGE)
    rest = [order] * (variant.WIDEST - 2)
    refusing(monkeypatch, ([order, route, order] if first == "order" else [route, order, order]) + rest)
    with pytest.raises(variant.Miss) as caught:
        study.draw(study.BASE, tmp_path)
    message = str(caught.value)
    assert caught.value.status == "no route"
    assert "routing: 6 orders fail, the first with net m" in message
    assert "the order search: " + ORDER_MESSAGE in message
    if first == "order":
        assert message.startswith("7 sites: the order search") and "; 8 sites: routing" in message
        assert f"; 9 to {7 + variant.WIDEST} sites: the order search" in message
    else:
        assert message.startswith("7 sites: routing") and f"; 8 to {7 + variant.WIDEST} sites: the order search" in message


def test_widths_with_one_reason_are_joined():
    assert variant.by_width([(7, "x"), (8, "x"), (9, "y")]) == "7 to 8 sites: x; 9 sites: y"
    assert variant.by_width([(7, "x"), (8, "y"), (9, "x")]) == "7 sites: x; 8 sites: y; 9 sites: x"
    assert variant.by_width([]) == ""
