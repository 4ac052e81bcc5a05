import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gen_macro_bench as bench  # noqa: E402


def test_selected_columns_follow_the_column_address():
    assert bench.selected_columns(3) == [3, 7, 11, 15]
    assert bench.selected_columns(2) == [2, 6, 10, 14]


def test_cell_state_starts_from_the_background():
    state = bench.cell_state([])
    assert len(state) == 76
    assert state[5, 3] == 1 and state[5, 7] == 0 and state[5, 11] == 1 and state[5, 15] == 0
    assert all(state[15, column] == 0 for column in range(16))


def test_a_write_sets_its_own_row_and_columns_only():
    state = bench.cell_state([("W", 15, 3, 0b0101), ("R", 15, 3, 0b0101)])
    assert [state[15, c] for c in (3, 7, 11, 15)] == [1, 0, 1, 0]
    assert state[15, 2] == 0 and state[14, 3] == 1 and state[14, 7] == 0


def test_the_last_write_wins_in_either_order():
    first = bench.cell_state([("W", 0, 3, 0b1111), ("W", 0, 3, 0b0000)])
    second = bench.cell_state([("W", 0, 3, 0b0000), ("W", 0, 3, 0b1111)])
    assert [first[0, c] for c in (3, 7, 11, 15)] == [0, 0, 0, 0]
    assert [second[0, c] for c in (3, 7, 11, 15)] == [1, 1, 1, 1]


def test_a_write_to_an_unsimulated_cell_is_ignored():
    state = bench.cell_state([("W", 4, 2, 0b1111)])
    assert (4, 2) not in state
    assert state == bench.cell_state([])
