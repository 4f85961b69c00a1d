import pytest

from putax.sequencer import Reading, SequencerError, read_frame


# KNOWN READINGS
def test_two_periods_with_a_leading():
    reading = read_frame(30500.0, 35100.0)
    assert (reading.sign, reading.count, reading.over) == (1, 2, 0)
    assert reading.margin_ps == pytest.approx(500.0)


def test_swapped_edges_swap_the_sign_only():
    reading = read_frame(35100.0, 30500.0)
    assert (reading.sign, reading.count, reading.over) == (0, 2, 0)


def test_edge_on_a_sample_counts_from_the_next():
    assert read_frame(30000.0, 36000.0).count == 3
    assert read_frame(29999.0, 36000.0).count == 4


def test_window_before_the_first_sample_is_not_counted():
    assert read_frame(1000.0, 3000.0).count == 0
    assert read_frame(1000.0, 5000.0).count == 1


# OVER-RANGE
def test_missing_edge_sets_over():
    reading = read_frame(30000.0, None)
    assert (reading.sign, reading.count, reading.over) == (1, 6, 1)


def test_late_edge_sets_over():
    reading = read_frame(30000.0, 45000.0)
    assert reading.over == 1


def test_count_saturates_at_eight():
    reading = read_frame(10500.0, 40500.0)
    assert (reading.count, reading.over) == (8, 1)


def test_nothing_fired():
    assert read_frame(None, None) == Reading(sign=0, count=0, over=1, margin_ps=float("inf"))


# BAD INPUT
@pytest.mark.parametrize("edge", [-1.0, 50000.0])
def test_edge_outside_the_frame_fails(edge):
    with pytest.raises(SequencerError):
        read_frame(edge, 30000.0)
