RANGE_MV = 64.0
HALVINGS = 12
CONFIRM_MV = 2.0
CONFIRM_READS = 2
REPEAT_MV = 1.0
REPEAT_READS = 10


class SearchError(Exception):
    pass


class EndOfRangeError(SearchError):
    pass


class ConfirmationError(SearchError):
    pass


class RepeatabilityError(SearchError):
    pass


def read_count(halvings=HALVINGS, confirm_reads=CONFIRM_READS, repeat_reads=REPEAT_READS):
    """Reads that find_offset makes when every check passes."""
    return halvings + 2 * confirm_reads + repeat_reads


def decision(read, dv_mv):
    bit = read(dv_mv)
    if bit not in (0, 1):
        raise SearchError(f"read at {dv_mv:+.4f} mV gave {bit!r}, not 0 or 1")
    return bit


def repeat_levels(offset_mv, step_mv=REPEAT_MV, reads=REPEAT_READS):
    """(differential, expected bit) of each repeatability read.

    The reads alternate above and below the offset, so each one follows the opposite decision.
    """
    return [(offset_mv + step_mv, 1) if index % 2 == 0 else (offset_mv - step_mv, 0) for index in range(reads)]


def check_repeats(offset_mv, found, step_mv=REPEAT_MV):
    expected = [bit for _, bit in repeat_levels(offset_mv, step_mv, len(found))]
    if list(found) != expected:
        raise RepeatabilityError(f"offset {offset_mv:+.3f} mV does not repeat: reads {list(found)} alternately at "
                                 f"+{step_mv} and -{step_mv} mV, expected {expected}")


def find_offset(read, range_mv=RANGE_MV, halvings=HALVINGS, confirm_mv=CONFIRM_MV, confirm_reads=CONFIRM_READS,
                repeat_mv=REPEAT_MV, repeat_reads=REPEAT_READS):
    """Input offset in mV from a binary search, one read(dv_mv) a halving.

    read(dv_mv) returns DOUT for TEST_IN_P - TEST_IN_N = dv_mv. DOUT is 1 when dv_mv less the
    offset is positive, so an amplifier that needs +5 mV to flip has an offset of +5 mV.

    The confirmation and repeatability reads check the noiseless simulation, where every read
    repeats. On a chip the amplifier's input-referred noise, which the model bench estimates from
    .noise, is larger than their 1 mV and 2 mV steps at every corner, so a good amplifier can fail
    them, and a ConfirmationError or RepeatabilityError does not mark the amplifier as bad.
    """
    low, high = -range_mv, range_mv
    for _ in range(halvings):
        middle = (low + high) / 2
        if decision(read, middle):
            high = middle
        else:
            low = middle
    offset = (low + high) / 2

    # A constant output walks the bracket to an end, and a result there cannot be confirmed
    # inside the range, so the end margin is the confirmation step.
    if offset <= -range_mv + confirm_mv or offset >= range_mv - confirm_mv:
        raise EndOfRangeError(f"offset {offset:+.3f} mV is within {confirm_mv} mV of the {range_mv} mV range end")

    # CONFIRMATION
    above = [decision(read, offset + confirm_mv) for _ in range(confirm_reads)]
    below = [decision(read, offset - confirm_mv) for _ in range(confirm_reads)]
    if above != [1] * confirm_reads or below != [0] * confirm_reads:
        raise ConfirmationError(f"offset {offset:+.3f} mV not confirmed: reads {above} at +{confirm_mv} mV, "
                                f"{below} at -{confirm_mv} mV, expected all 1 then all 0")

    # REPEATABILITY
    found = [decision(read, dv) for dv, _ in repeat_levels(offset, repeat_mv, repeat_reads)]
    check_repeats(offset, found, repeat_mv)
    return offset
