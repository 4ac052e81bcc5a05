import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from fake_chip import FakeChip  # noqa: E402

from kilrow.procedure import ChainError, DeckNames, ProcedureError, Procedure, pattern, shifts_to  # noqa: E402
from kilrow.search import SearchError  # noqa: E402

NAMES = DeckNames()
VDD = 1.8
OFFSETS = [7.3, -11.9, 30.05, -0.42]


def started(chip):
    procedure = Procedure(chip, NAMES, VDD)
    procedure.start()
    return procedure


def test_pattern_and_shortest_shift():
    assert [index for index, bit in enumerate(pattern(2)) if bit] == [18, 22]
    assert shifts_to([0] * 24, pattern(0)) == [1, 0, 0, 0, 1] + [0] * 16
    assert shifts_to(pattern(0), pattern(1)) == [0]
    assert len(shifts_to([1] * 24, pattern(0))) == 24


def test_clear_step_runs_before_the_token():
    chip = FakeChip(NAMES, VDD, OFFSETS)
    started(chip).search_offsets()
    calls = chip.calls
    token = next(index for index, call in enumerate(calls) if call[:2] == ("alter", NAMES.tsi) and call[2] > 0)
    before = calls[:token]

    low = max(index for index, call in enumerate(before) if call == ("alter", NAMES.test_en, 0.0))
    high = next(index for index, call in enumerate(before) if call == ("alter", NAMES.test_en, VDD) and index > low)
    waited = [call[1] for call in before[low:high] if call[0] == "run_until"]
    start = max([call[1] for call in before[:low] if call[0] == "run_until"], default=0.0)
    assert waited and waited[-1] - start >= NAMES.reset_ns * 1e-9 * (1 - 1e-9)

    pulses = [call for call in before[high:] if call == ("alter", NAMES.tclk, VDD)]
    inputs = [call[2] for call in before[high:] if call[:2] == ("alter", NAMES.tsi)]
    tso_reads = [call for call in before[high:] if call == ("voltages", (NAMES.tso,))]
    assert len(pulses) == 24 and len(tso_reads) == 24 and inputs == [0.0] * 24


def test_fake_chip_offsets_are_recovered_both_ways():
    chip = FakeChip(NAMES, VDD, OFFSETS)
    procedure = started(chip)
    swept = procedure.bitline_offsets()
    searched = procedure.search_offsets()
    assert swept == pytest.approx(OFFSETS, abs=0.06)
    assert searched == pytest.approx(OFFSETS, abs=0.1)
    assert procedure.now_ns == pytest.approx(chip.time * 1e9)


def test_test_in_common_mode_and_sign():
    chip = FakeChip(NAMES, VDD, OFFSETS)
    procedure = started(chip)
    procedure.clear_chain()
    procedure.load_chain(pattern(0))
    procedure.read_test_in(0, 10.0)
    assert chip.levels[NAMES.test_in_p] == pytest.approx(VDD - 0.050 + 0.005)
    assert chip.levels[NAMES.test_in_n] == pytest.approx(VDD - 0.050 - 0.005)


def test_tso_stuck_high_fails_the_clear_step():
    with pytest.raises(ChainError):
        started(FakeChip(NAMES, VDD, OFFSETS, tso_stuck=1)).search_offsets()


def test_chain_that_does_not_clear_fails_the_clear_step():
    with pytest.raises(ChainError):
        started(FakeChip(NAMES, VDD, OFFSETS, seed=3, clears=False)).search_offsets()


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_dout_fails_bitline_and_test_in_searches(stuck):
    with pytest.raises(ProcedureError):
        started(FakeChip(NAMES, VDD, OFFSETS, dout_stuck=stuck)).bitline_offsets()
    with pytest.raises(SearchError):
        started(FakeChip(NAMES, VDD, OFFSETS, dout_stuck=stuck)).search_offsets()


def test_undecided_level_fails():
    chip = FakeChip(NAMES, VDD, OFFSETS)
    chip.voltages = lambda nodes: {node: VDD / 2 for node in nodes}
    with pytest.raises(ProcedureError):
        started(chip).clear_chain()


def test_sample_outside_the_high_phase_is_refused():
    with pytest.raises(ProcedureError):
        Procedure(FakeChip(NAMES, VDD, OFFSETS), DeckNames(sample_ns=12.0), VDD)
