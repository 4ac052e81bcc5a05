import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from fake_chip import FakeChip  # noqa: E402

from kilrow.procedure import (BITLINE, BITLINE_HALVINGS, CHAIN_BITS, READ, RESET, SHIFT, TEST_IN, ChainError,  # noqa: E402
                              DeckNames, Procedure, ProcedureError, Stimulus, pattern, plan, ps, shifts_to)
from kilrow.search import REPEAT_READS, RepeatabilityError, SearchError, read_count  # noqa: E402

NAMES = DeckNames()
VDD = 1.8
OFFSETS = [7.3, -11.9, 30.05, -0.42]


def started(chip, **options):
    procedure = Procedure(chip, NAMES, VDD, **options)
    chip.use(procedure.stimulus)
    procedure.warm_up()
    return procedure


def chain_run(chip, **options):
    """A procedure whose chain deck is chip."""
    procedure = Procedure(None, NAMES, VDD, **options)
    chip.use(procedure.stimulus, NAMES.chain_sources())
    return procedure


def corner_times(procedure, source):
    return [at for at, _ in procedure.stimulus.corners[source]]


def test_pattern_and_shortest_shift():
    assert [index for index, bit in enumerate(pattern(2)) if bit] == [18, 22]
    assert shifts_to([0] * 24, pattern(0)) == [1, 0, 0, 0, 1] + [0] * 16
    assert shifts_to(pattern(0), pattern(1)) == [0]
    assert len(shifts_to([1] * 24, pattern(0))) == 24


def test_plan_order_and_counts():
    slots = plan(NAMES)
    kinds = [slot.kind + slot.path for slot in slots]
    reference = NAMES.warm_up_reads + BITLINE_HALVINGS + REPEAT_READS
    assert kinds[:reference] == [READ + BITLINE] * reference
    assert kinds[reference] == RESET
    assert kinds[reference + 1:reference + 1 + CHAIN_BITS] == [SHIFT] * CHAIN_BITS
    assert kinds.count(READ + TEST_IN) == 4 * read_count()
    assert [slot.bit for slot in slots if slot.kind == SHIFT][CHAIN_BITS:CHAIN_BITS + 5] == [1, 0, 0, 0, 1]
    starts = [slot.start_ps for slot in slots]
    assert starts == sorted(starts) and len(set(starts)) == len(starts)
    read = next(slot for slot in slots if slot.kind == READ)
    assert read.stop_ps - read.start_ps == ps(NAMES.period_ns / 2 + NAMES.sample_ns)


def test_every_edge_is_a_corner_in_time_order():
    procedure = Procedure(FakeChip(NAMES, VDD, OFFSETS), NAMES, VDD)
    for source in (*NAMES.sources(), *NAMES.chain_sources()):
        times = corner_times(procedure, source)
        assert times == sorted(times) and len(set(times)) == len(times), source
    clk = procedure.stimulus.corners[NAMES.clk]
    reads = [slot for slot in procedure.slots if slot.kind == READ]
    rises = [at for (at, volts), (_, before) in zip(clk[1:], clk) if volts == VDD and before == 0.0]
    assert rises == [slot.start_ps + ps(NAMES.period_ns / 2 + NAMES.edge_ns) for slot in reads]
    test_in = procedure.stimulus.corners[NAMES.test_in_p]
    assert len(test_in) == 1 + 2 * 4 * read_count()


def test_set_level_changes_only_later_corners():
    slots = plan(NAMES)
    stimulus = Stimulus(NAMES, VDD, 1.75, slots)
    index = next(i for i, slot in enumerate(slots) if slot.path == TEST_IN) + 3
    before = [list(corner) for corner in stimulus.corners[NAMES.test_in_p]]
    assert stimulus.set_level(NAMES.test_in_p, index, 1.76)
    assert not stimulus.set_level(NAMES.test_in_p, index, 1.76)
    after = stimulus.corners[NAMES.test_in_p]
    first = stimulus.level_edges[NAMES.test_in_p, index]
    assert after[:first] == before[:first]
    assert after[first - 1][1] == 1.75 and all(volts == 1.76 for _, volts in after[first:])
    assert after[first][0] - after[first - 1][0] == ps(NAMES.edge_ns)
    with pytest.raises(ProcedureError):
        stimulus.set_level(NAMES.bitline_p[0], index, 1.76)


def test_clear_step_runs_before_the_token():
    procedure = Procedure(FakeChip(NAMES, VDD, OFFSETS), NAMES, VDD)
    test_en = procedure.stimulus.corners[NAMES.test_en]
    tclk = procedure.stimulus.corners[NAMES.tclk]
    tsi = procedure.stimulus.corners[NAMES.tsi]
    raised = next(at for at, volts in test_en if volts == VDD)
    reset = next(slot for slot in procedure.slots if slot.kind == RESET)
    assert test_en[0][1] == 0.0 and raised - reset.start_ps >= ps(NAMES.reset_ns)
    token = next(at for at, volts in tsi if volts == VDD)
    pulses = [at for (at, volts), (_, before) in zip(tclk[1:], tclk) if volts == VDD and before == 0.0]
    assert len([at for at in pulses if raised < at < token]) == CHAIN_BITS
    assert all(at > raised for at in pulses)


def test_tso_is_checked_after_every_shift():
    chip = FakeChip(NAMES, VDD, OFFSETS)
    procedure = chain_run(chip)
    procedure.check_chain(chip)
    reads = [call for call in chip.calls if call == ("voltages", (NAMES.tso,))]
    assert len(reads) == len([slot for slot in procedure.slots if slot.kind == SHIFT])
    checks = [call for call in chip.calls if call == ("voltages", NAMES.chain_outputs())]
    runs = [index for index, slot in enumerate(procedure.slots)
            if slot.kind == READ and (index == 0 or procedure.slots[index - 1].kind != READ)]
    assert len(checks) == len(runs) == 5


def test_enables_follow_the_chain_behind_its_gates():
    procedure = Procedure(None, NAMES, VDD)
    stimulus = procedure.stimulus
    tclk = stimulus.corners[NAMES.tclk]
    reads = {}
    for slot in procedure.slots:
        if slot.kind == READ:
            levels = tuple(int(stimulus.level_at(source, slot.start_ps + ps(NAMES.period_ns / 2)) > 1)
                           for source in (*NAMES.enables, NAMES.park))
            reads.setdefault(slot.path, set()).add(levels)
    assert reads[BITLINE] == {tuple([0] * CHAIN_BITS + [1])}
    assert reads[TEST_IN] == {tuple(pattern(k) + [1]) for k in range(4)}
    highs = [at for (at, volts), (_, before) in zip(tclk[1:], tclk) if volts == VDD and before == 0.0]
    for at in highs:
        assert all(stimulus.level_at(source, at + ps(1.0)) == 0.0 for source in NAMES.enables)


def test_enable_stuck_in_the_chain_fails_the_chain_check():
    chip = FakeChip(NAMES, VDD, OFFSETS, enable_stuck=(22, 0))
    with pytest.raises(ChainError, match="inj2"):
        chain_run(chip).check_chain(chip)


def test_fake_chip_offsets_are_recovered_both_ways():
    chip = FakeChip(NAMES, VDD, OFFSETS)
    procedure = started(chip)
    swept = procedure.bitline_offsets()
    searched = procedure.search_offsets()
    assert swept == pytest.approx(OFFSETS, abs=0.04)
    assert searched == pytest.approx(OFFSETS, abs=0.04)
    assert procedure.position == len(procedure.slots)
    assert chip.time == pytest.approx(procedure.now_ps * 1e-12)


def test_levels_are_altered_before_their_edge_and_sign_is_kept():
    chip = FakeChip(NAMES, VDD, OFFSETS)
    procedure = started(chip, bitline_reference=False)
    procedure.pass_chain(pattern(0))
    index = procedure.position
    procedure.read_test_in(0, 10.0)
    first = procedure.stimulus.level_edges[NAMES.test_in_p, index]
    assert chip.vectors[NAMES.test_in_p][first][1] == pytest.approx(VDD - 0.050 + 0.005)
    assert chip.vectors[NAMES.test_in_n][first][1] == pytest.approx(VDD - 0.050 - 0.005)
    assert chip.dout[0] == 1


def test_window_tightens_tolerance_from_just_before_its_strobe_corner_to_the_dout_read():
    chip = FakeChip(NAMES, VDD, OFFSETS, sae_delay=2.5e-9, decision_delay=3.5e-9)
    procedure = started(chip)
    procedure.bitline_offsets()
    reads = [slot for slot in procedure.slots[:procedure.position] if slot.kind == READ]
    assert chip.options == [NAMES.options] + [NAMES.window_options, NAMES.options] * len(reads)
    assert chip.calls[0] == ("option", NAMES.options, 0.0)
    tight = [call[2] for call in chip.calls if call[0] == "option" and call[1] == NAMES.window_options]
    loose = [call[2] for call in chip.calls[1:] if call[0] == "option" and call[1] == NAMES.options]
    rises = [slot.start_ps + ps(NAMES.period_ns / 2) for slot in reads]
    assert [round(at * 1e12) for at in tight] == [rise + ps(NAMES.window_ns[0]) for rise in rises]
    assert [round(at * 1e12) for at in loose] == [rise + ps(NAMES.window_ns[1]) for rise in rises]
    assert [slot.stop_ps for slot in reads] == [rise + ps(NAMES.sample_ns) for rise in rises]
    strobe = [at for at, _ in procedure.stimulus.corners[NAMES.strobe][1:]]
    assert strobe[:len(rises)] == [rise + ps(NAMES.window_ns[0]) for rise in rises]
    stops = [call for call in chip.calls if call[0] == "run_until"]
    assert len(stops) == 3 * len(reads)


def test_level_edges_share_the_breakpoints_of_the_clock_fall():
    procedure = Procedure(FakeChip(NAMES, VDD, OFFSETS), NAMES, VDD)
    clk = procedure.stimulus.corners[NAMES.clk]
    falls = {at for (at, volts), (_, before) in zip(clk[1:], clk) if volts == 0.0 and before == VDD}
    slots = procedure.slots
    checked = 0
    for index, (before, slot) in enumerate(zip(slots, slots[1:]), start=1):
        if slot.kind == READ and before.kind == READ:
            source = NAMES.bitline_p[0] if slot.path == BITLINE else NAMES.test_in_p
            first = procedure.stimulus.level_edges[source, index]
            assert procedure.stimulus.corners[source][first - 1][0] in falls
            checked += 1
    assert checked > 100


@pytest.mark.parametrize("sae_delay, decision_delay", [(1.6e-9, 3.0e-9), (2.5e-9, 8.9e-9)])
def test_decision_outside_the_window_fails_the_warm_up(sae_delay, decision_delay):
    chip = FakeChip(NAMES, VDD, OFFSETS, sae_delay=sae_delay, decision_delay=decision_delay)
    procedure = Procedure(chip, NAMES, VDD)
    chip.use(procedure.stimulus)
    with pytest.raises(ProcedureError, match="window"):
        procedure.warm_up()


def test_tso_stuck_high_fails_the_clear_step():
    chip = FakeChip(NAMES, VDD, OFFSETS, tso_stuck=1)
    with pytest.raises(ChainError, match="TSO"):
        chain_run(chip, bitline_reference=False).check_chain(chip)


def test_chain_that_does_not_clear_fails_the_clear_step():
    chip = FakeChip(NAMES, VDD, OFFSETS, seed=3, clears=False)
    with pytest.raises(ChainError):
        chain_run(chip, bitline_reference=False).check_chain(chip)


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_dout_fails(stuck):
    chip = FakeChip(NAMES, VDD, OFFSETS, dout_stuck=stuck)
    procedure = Procedure(chip, NAMES, VDD)
    chip.use(procedure.stimulus)
    with pytest.raises(ProcedureError):
        procedure.warm_up()


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_dout_fails_the_search(stuck):
    chip = FakeChip(NAMES, VDD, OFFSETS)
    procedure = started(chip, bitline_reference=False)
    chip.dout_stuck = stuck
    with pytest.raises(SearchError):
        procedure.search_offsets()


def test_hysteresis_fails_the_bitline_repeatability():
    chip = FakeChip(NAMES, VDD, OFFSETS, hysteresis_mv=3.0)
    with pytest.raises(RepeatabilityError, match="bitlines"):
        started(chip).bitline_offsets()


def test_hysteresis_fails_the_search():
    chip = FakeChip(NAMES, VDD, OFFSETS, hysteresis_mv=3.0)
    with pytest.raises(SearchError, match="amplifier 0 on TEST_IN"):
        started(chip, bitline_reference=False).search_offsets()


def test_undecided_level_fails():
    chip = FakeChip(NAMES, VDD, OFFSETS)
    procedure = started(chip)
    chip.voltages = lambda nodes: {node: VDD / 2 for node in nodes}
    with pytest.raises(ProcedureError, match="neither"):
        procedure.bitline_offsets()


def test_slot_of_the_wrong_kind_is_refused():
    procedure = started(FakeChip(NAMES, VDD, OFFSETS))
    with pytest.raises(ProcedureError, match="not a read test_in"):
        procedure.read_test_in(0, 1.0)


def test_sample_outside_the_high_phase_is_refused():
    with pytest.raises(ProcedureError):
        Procedure(FakeChip(NAMES, VDD, OFFSETS), DeckNames(level_delay_ns=12.0), VDD)
    with pytest.raises(ProcedureError):
        Procedure(FakeChip(NAMES, VDD, OFFSETS), DeckNames(warm_up_reads=1), VDD)
    with pytest.raises(ProcedureError):
        Procedure(FakeChip(NAMES, VDD, OFFSETS), DeckNames(window_ns=(1.5, 9.5)), VDD)
    with pytest.raises(ProcedureError):
        Procedure(FakeChip(NAMES, VDD, OFFSETS), DeckNames(window_ns=(0.05, 6.5)), VDD)
    with pytest.raises(ProcedureError, match="SAE lead"):
        Procedure(FakeChip(NAMES, VDD, OFFSETS), DeckNames(window_lead_ns=0.2), VDD)
