from bowl import template
from bowl.tech import RULES

WIDTH = 8 * template.SITE
CLEAR = RULES["hvtp.4"]
LEAST = RULES["hvtp.1"]


def test_hvt_cell_keeps_one_hvtp_band():
    assert template.hvtp_spans(WIDTH) == [(0, WIDTH)]


def test_standard_strip_is_cut_out_with_its_clearance():
    spans = template.hvtp_spans(WIDTH, [(1500, 2200)])
    assert spans == [(0, 1500 - CLEAR), (2200 + CLEAR, WIDTH)]


def test_piece_just_under_the_least_width_is_dropped():
    # two strips leaving hvtp.1 less 5 nm between their clearances
    left_end = 1000
    right_start = left_end + 2 * CLEAR + LEAST - 5
    spans = template.hvtp_spans(WIDTH, [(400, left_end), (right_start, right_start + 500)])
    assert all(high - low >= LEAST for low, high in spans)
    assert not any(low == left_end + CLEAR for low, _ in spans)


def test_piece_of_exactly_the_least_width_is_kept():
    left_end = 1000
    right_start = left_end + 2 * CLEAR + LEAST
    spans = template.hvtp_spans(WIDTH, [(400, left_end), (right_start, right_start + 500)])
    assert (left_end + CLEAR, right_start - CLEAR) in spans


def test_gap_at_an_edge_is_widened_to_the_least_spacing_either_side():
    near_left = template.hvtp_spans(WIDTH, [(0, LEAST - CLEAR - 5)])
    assert near_left == [(LEAST, WIDTH)]
    near_right = template.hvtp_spans(WIDTH, [(WIDTH - LEAST + CLEAR + 5, WIDTH)])
    assert near_right == [(0, WIDTH - LEAST)]


def test_gap_of_the_least_spacing_at_an_edge_stays():
    assert template.hvtp_spans(WIDTH, [(0, LEAST - CLEAR)]) == [(LEAST, WIDTH)]


def test_sliver_left_at_an_edge_is_dropped():
    spans = template.hvtp_spans(WIDTH, [(CLEAR + LEAST - 5, 1400)])
    assert spans == [(1400 + CLEAR, WIDTH)]
