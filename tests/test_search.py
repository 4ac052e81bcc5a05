import random

import pytest

from kilrow.search import (ConfirmationError, EndOfRangeError, RepeatabilityError, SearchError, check_repeats,
                           find_offset, read_count, repeat_levels)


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
    found = find_offset(read)
    assert found == pytest.approx(offset_mv, abs=0.04)
    assert len(read.reads) == read_count() == 12 + 4 + 10
    assert read.reads[0] == 0.0
    assert read.reads[16:18] == pytest.approx([found + 1.0, found - 1.0])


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


def test_repeat_levels_alternate_from_above():
    assert repeat_levels(5.0, 1.0, 4) == [(6.0, 1), (4.0, 0), (6.0, 1), (4.0, 0)]
    assert repeat_levels(-5.0, 1.0, 3) == [(-4.0, 1), (-6.0, 0), (-4.0, 1)]


def test_each_repeat_read_follows_the_opposite_decision():
    read = comparator(-3.2)
    find_offset(read)
    decisions = [1 if dv > -3.2 else 0 for dv in read.reads[15:]]
    assert all(a != b for a, b in zip(decisions, decisions[1:]))


def test_one_disagreeing_repeat_read_fails():
    normal = comparator(7.3)

    def read(dv):
        bit = normal(dv)
        return 1 - bit if len(normal.reads) == 23 else bit

    with pytest.raises(RepeatabilityError, match="does not repeat"):
        find_offset(read)


@pytest.mark.parametrize("memory_mv, error", [(1.2, RepeatabilityError), (1.8, ConfirmationError)])
def test_latch_that_favours_its_last_decision_fails(memory_mv, error):
    last = [0]

    def read(dv):
        threshold = 7.3 - memory_mv if last[0] else 7.3 + memory_mv
        last[0] = 1 if dv > threshold else 0
        return last[0]

    with pytest.raises(error):
        find_offset(read)


def test_check_repeats_in_both_orders():
    check_repeats(2.0, [1, 0, 1, 0])
    with pytest.raises(RepeatabilityError):
        check_repeats(2.0, [0, 1, 0, 1])
    with pytest.raises(RepeatabilityError):
        check_repeats(2.0, [1, 0, 1, 1])
