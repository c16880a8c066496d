import pytest

from catra import history
from catra.history import HistoryPoint, ScanPoint

from conftest import TEST_ORIGIN

PS = 1e-12


def scan(value, scanned):
    return ScanPoint("cell", "D_fall_setup_falling", "10.0 ps, 10.0 ps", value, scanned, [])


@pytest.mark.parametrize("scanned, agrees", [(101.0 * PS, True), (99.0 * PS, True), (101.01 * PS, False),
                                             (98.99 * PS, False), (None, False)])
def test_a_scan_agrees_within_one_picosecond_either_side(scanned, agrees):
    assert history.scan_agrees(scan(100.0 * PS, scanned)) == agrees


class Record:
    read_by = TEST_ORIGIN


@pytest.mark.parametrize("order", [(1, -3), (-3, 1)])
def test_the_largest_difference_is_named_in_either_order(order):
    points = [HistoryPoint("cell", f"table{number}", "cell_rise", "10 ps", 100 * PS, (100 + shift) * PS)
              for number, shift in enumerate(order)]
    text = history.markdown(points, [scan(100 * PS, 100 * PS)], [Record()], TEST_ORIGIN, "python -m catra history")
    worst = f"table{order.index(-3)}"
    assert f"The largest difference is -3.00 ps, in cell {worst} cell_rise." in text
    assert "| cell | table0 | cell_rise | 10 ps | 100.00 | " in text


def test_nothing_studied_is_an_error():
    with pytest.raises(history.HistoryError, match="no table was studied"):
        history.markdown([], [], [Record()], TEST_ORIGIN, "python -m catra history")
