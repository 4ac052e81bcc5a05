import random

import pytest

from kilrow.search import ConfirmationError, EndOfRangeError, SearchError, find_offset


def comparator(offset_mv):
    reads = []

    def read(dv_mv):
        reads.append(dv_mv)
        return 1 if dv_mv - offset_mv > 0 else 0

    read.reads = reads
    return read


@pytest.mark.parametrize("offset_mv", [7.3, -11.9])
def test_known_offset_is_recovered(offset_mv):
    read = comparator(offset_mv)
    assert find_offset(read) == pytest.approx(offset_mv, abs=0.1)
    assert len(read.reads) == 12 + 4
    assert read.reads[0] == 0.0


def test_swapped_polarity_raises():
    normal = comparator(7.3)
    with pytest.raises(SearchError):
        find_offset(lambda dv: 1 - normal(dv))


def test_output_that_sticks_after_the_search_is_not_confirmed():
    normal = comparator(7.3)
    with pytest.raises(ConfirmationError):
        find_offset(lambda dv: normal(dv) if len(normal.reads) < 12 else 0)


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_output_raises(stuck):
    with pytest.raises(EndOfRangeError):
        find_offset(lambda dv: stuck)


def test_floating_output_raises():
    generator = random.Random(1)
    with pytest.raises(SearchError):
        find_offset(lambda dv: generator.randint(0, 1))


@pytest.mark.parametrize("offset_mv", [63.9, -63.9])
def test_offset_at_range_end_raises(offset_mv):
    with pytest.raises(EndOfRangeError):
        find_offset(comparator(offset_mv))


def test_garbled_read_raises():
    with pytest.raises(SearchError):
        find_offset(lambda dv: 0.5)
