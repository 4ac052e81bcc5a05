from dataclasses import dataclass

from kilrow.search import (RANGE_MV, REPEAT_READS, RepeatabilityError, SearchError, check_repeats, find_offset,
                           read_count, repeat_levels)

CHAIN_BITS = 24
BITLINE_HALVINGS = 13
CUT_FIRST = 16  # chain index of CUT[0]
INJ_FIRST = 20  # chain index of INJ[0]
AMPLIFIERS = 4
WARM_UP_MV = 60.0
EDGE_GAP_PS = 1000  # DOUT and TSO are read at least this long before the next edge, so a stop may land that late

READ = "read"
SHIFT = "shift"
RESET = "reset"
BITLINE = "bitline"
TEST_IN = "test_in"


class ProcedureError(Exception):
    pass


class ChainError(ProcedureError):
    pass


@dataclass(frozen=True)
class DeckNames:
    """Sources, nodes and timing of the procedure deck.

    A bitline source pair sets one slice's bitline differential for the reference at the bitlines, with
    the same sign as TEST_IN: DOUT[k] is 1 when P less N exceeds the offset.
    """

    clk: str = "vclk"
    tclk: str = "vtclk"
    tsi: str = "vtsi"
    test_en: str = "vtest_en"
    test_in_p: str = "vtest_in_p"
    test_in_n: str = "vtest_in_n"
    bitline_p: tuple = ("vbl0", "vbl1", "vbl2", "vbl3")
    bitline_n: tuple = ("vblb0", "vblb1", "vblb2", "vblb3")
    strobe: str = "vstrobe"
    tso: str = "tso"
    sae: str = "sae"
    dout: tuple = ("dout0", "dout1", "dout2", "dout3")
    period_ns: float = 20.0  # CLK low, then high
    shift_period_ns: float = 10.0  # TCLK low, then high
    reset_ns: float = 20.0
    sample_ns: float = 9.0  # DOUT read after CLK rising
    edge_ns: float = 0.1
    level_delay_ns: float = 1.0  # level and TSI edges after the start of a cycle
    window_ns: tuple = (1.5, 6.5)  # tight step control after CLK rising
    window_lead_ns: float = 0.3  # SAE crosses half VDD this much after the window opens, or later
    window_lag_ns: float = 0.2  # the last DOUT edge of the warm-up comes this much before it closes, or sooner
    window_options: str = "reltol=1e-4"
    options: str = "reltol=1e-3"  # the deck's own, restored after each window
    warm_up_reads: int = 2
    common_mode_below_vdd_mv: float = 50.0

    def sources(self):
        return (self.clk, self.tclk, self.tsi, self.test_en, self.test_in_p, self.test_in_n,
                *self.bitline_p, *self.bitline_n, self.strobe)


@dataclass(frozen=True)
class Slot:
    kind: str
    start_ps: int
    stop_ps: int  # where the procedure stops to read DOUT or TSO
    path: str = ""
    bit: int = 0


def ps(ns):
    return round(ns * 1000)


def pattern(amplifier):
    """Chain contents that set CUT[k] and INJ[k]: amplifier k is cut from its bitlines and fed from TEST_IN."""
    bits = [0] * CHAIN_BITS
    bits[CUT_FIRST + amplifier] = 1
    bits[INJ_FIRST + amplifier] = 1
    return bits


def shifts_to(chain, target):
    """Fewest bits to shift in, first bit first, that turn chain into target."""
    for count in range(CHAIN_BITS + 1):
        if chain[:CHAIN_BITS - count] == target[count:]:
            return [target[index] for index in reversed(range(count))]
    raise AssertionError("a full shift reaches any target")


def plan(names, amplifiers=range(AMPLIFIERS), bitline_reference=True):
    """The tester's sequence as slots with their times.

    Every edge of the sequence is known before the run. Only the levels of each read wait for
    the decisions before it.
    """
    slots = []
    now = 0

    def add(kind, length_ns, stop_ns, **fields):
        nonlocal now
        slots.append(Slot(kind, now, now + ps(stop_ns), **fields))
        now += ps(length_ns)

    read_stop = names.period_ns / 2 + names.sample_ns
    shift_stop = names.shift_period_ns - names.level_delay_ns
    for _ in range(names.warm_up_reads):
        add(READ, names.period_ns, read_stop, path=BITLINE)
    if bitline_reference:
        for _ in range(BITLINE_HALVINGS + REPEAT_READS):
            add(READ, names.period_ns, read_stop, path=BITLINE)
    add(RESET, names.reset_ns, names.reset_ns)
    chain = [0] * CHAIN_BITS
    for _ in range(CHAIN_BITS):
        add(SHIFT, names.shift_period_ns, shift_stop, bit=0)
    for amplifier in amplifiers:
        for bit in shifts_to(chain, pattern(amplifier)):
            add(SHIFT, names.shift_period_ns, shift_stop, bit=bit)
        chain = pattern(amplifier)
        for _ in range(read_count()):
            add(READ, names.period_ns, read_stop, path=TEST_IN)
    return slots


class Stimulus:
    """PWL corners of every tester source, in picoseconds and volts.

    Level sources get an edge in every read of their path, first at the level held, so that a
    read's level can be set while the transient is stopped before that edge.
    """

    def __init__(self, names, vdd, common_mode, slots):
        self.names = names
        self.edge_ps = ps(names.edge_ns)
        levels = {BITLINE: (*names.bitline_p, *names.bitline_n), TEST_IN: (names.test_in_p, names.test_in_n)}
        self.corners = {source: [[0, 0.0]] for source in names.sources()}
        for source in (*levels[BITLINE], *levels[TEST_IN]):
            self.corners[source] = [[0, common_mode]]
        self.level_edges = {}

        for index, slot in enumerate(slots):
            start = slot.start_ps
            if slot.kind == READ:
                rise = start + ps(names.period_ns / 2)
                for source in levels[slot.path]:
                    self.level_edges[source, index] = self.edge(source, start + ps(names.level_delay_ns),
                                                                self.level(source), force=True)
                self.edge(names.clk, rise, vdd)
                for at in names.window_ns:
                    self.corner(names.strobe, rise + ps(at), 0.0)
                self.edge(names.clk, start + ps(names.period_ns), 0.0)
            elif slot.kind == SHIFT:
                self.edge(names.tsi, start + ps(names.level_delay_ns), slot.bit * vdd)
                self.edge(names.tclk, start + ps(names.shift_period_ns / 2), vdd)
                self.edge(names.tclk, start + ps(names.shift_period_ns), 0.0)
            elif slot.kind == RESET:
                self.edge(names.test_en, start, 0.0)
                self.edge(names.test_en, start + ps(names.reset_ns), vdd)
            else:
                raise ProcedureError(f"slot {index} is a {slot.kind!r}")

    def level(self, source):
        return self.corners[source][-1][1]

    def corner(self, source, at_ps, volts):
        corners = self.corners[source]
        if at_ps <= corners[-1][0]:
            raise ProcedureError(f"{source} corner at {at_ps} ps is not after the one at {corners[-1][0]} ps")
        corners.append([at_ps, volts])
        return len(corners) - 1

    def edge(self, source, at_ps, volts, force=False):
        """An edge from the level held to volts, starting at at_ps; index of its last corner."""
        if volts == self.level(source) and not force:
            return None
        self.corner(source, at_ps, self.level(source))
        return self.corner(source, at_ps + self.edge_ps, volts)

    def set_level(self, source, slot_index, volts):
        """Level of source from its edge in that read onwards; False when it is already there."""
        first = self.level_edges.get((source, slot_index))
        if first is None:
            raise ProcedureError(f"{source} has no edge in slot {slot_index}")
        corners = self.corners[source]
        if all(corner[1] == volts for corner in corners[first:]):
            return False
        for corner in corners[first:]:
            corner[1] = volts
        return True

    def vector(self, source):
        """Corners as ngspice reads them, times in picoseconds."""
        return [word for at, volts in self.corners[source] for word in (f"{at}p", f"{volts:.12g}")]

    def pwl(self, source, per_line=8):
        words = self.vector(source)
        pairs = [" ".join(words[i:i + 2]) for i in range(0, len(words), 2)]
        return "\n+ ".join(" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line))


class Procedure:
    """The tester's sequence on a loaded deck, through a session (alter_vector, run_until, voltages)."""

    def __init__(self, session, names, vdd, amplifiers=range(AMPLIFIERS), bitline_reference=True):
        if not 0 < names.sample_ns < names.period_ns / 2:
            raise ProcedureError(f"DOUT sample at {names.sample_ns} ns must fall inside the CLK high phase")
        if names.warm_up_reads < 2:
            raise ProcedureError("the step window is checked on the second warm-up read")
        if not names.edge_ns < names.window_ns[0] < names.window_ns[1] < names.sample_ns:
            raise ProcedureError(f"step window {names.window_ns} ns must close before the DOUT sample")
        self.session = session
        self.names = names
        self.vdd = vdd
        self.common_mode = vdd - names.common_mode_below_vdd_mv / 1000
        self.amplifiers = tuple(amplifiers)
        self.bitline_reference = bitline_reference
        self.slots = plan(names, self.amplifiers, bitline_reference)
        self.stimulus = Stimulus(names, vdd, self.common_mode, self.slots)
        self.position = 0
        self.now_ps = 0
        self.chain = None  # unknown until cleared

    # PINS
    def next_slot(self, kind, path=""):
        if self.position >= len(self.slots):
            raise ProcedureError(f"the plan has no slot left for a {kind}")
        slot = self.slots[self.position]
        if slot.kind != kind or slot.path != path:
            raise ProcedureError(f"slot {self.position} is a {slot.kind} {slot.path}, not a {kind} {path}")
        self.position += 1
        return slot

    def wait_until(self, at_ps, late_ps=1):
        self.session.run_until(at_ps * 1e-12, late_ps * 1e-12)
        self.now_ps = round(self.session.time * 1e12)

    def bits(self, nodes):
        voltages = self.session.voltages(list(nodes))
        found = []
        for node in nodes:
            volts = voltages[node]
            if volts > 0.7 * self.vdd:
                found.append(1)
            elif volts < 0.3 * self.vdd:
                found.append(0)
            else:
                raise ProcedureError(f"{node} is at {volts:.3f} V at {self.now_ps / 1000:.1f} ns, neither 0 nor 1")
        return found

    # TEST CHAIN
    def shift(self, bit):
        """One TCLK pulse that shifts bit in, then TSO against the chain model."""
        slot = self.next_slot(SHIFT)
        if slot.bit != bit:
            raise ProcedureError(f"slot {self.position - 1} shifts in {slot.bit}, not {bit}")
        self.wait_until(slot.stop_ps, late_ps=EDGE_GAP_PS)
        self.chain = [bit] + self.chain[:-1]
        tso = self.bits([self.names.tso])[0]
        if tso != self.chain[-1]:
            raise ChainError(f"TSO is {tso} at {self.now_ps / 1000:.1f} ns where the chain model gives {self.chain[-1]}")

    def clear_chain(self):
        """TEST_EN low for the reset width, then raised, then a shift of zeros through the whole chain."""
        self.next_slot(RESET)
        self.chain = [0] * CHAIN_BITS
        for _ in range(CHAIN_BITS):
            self.shift(0)

    def load_chain(self, target):
        if self.chain is None:
            raise ProcedureError("the chain must be cleared before a pattern is shifted in")
        for bit in shifts_to(self.chain, target):
            self.shift(bit)

    # READS
    def read(self, path, levels, nodes):
        """One CLK cycle with levels set in its low phase; the bits of nodes in its high phase.

        The simulator's tolerances are tightened from just before SAE until the decision is latched.
        """
        index = self.position
        slot = self.next_slot(READ, path)
        for source, volts in levels.items():
            if self.stimulus.set_level(source, index, volts):
                self.session.alter_vector(source, "pwl", self.stimulus.vector(source))
        # Each window edge is a corner of the strobe source, so a stop 1 ps ahead of it lands
        # within 2 ps whether or not ngspice keeps the stop's own breakpoint.
        names = self.names
        rise = slot.start_ps + ps(names.period_ns / 2)
        self.wait_until(rise + ps(names.window_ns[0]) - 1, late_ps=2)
        self.session.option(names.window_options)
        self.wait_until(rise + ps(names.window_ns[1]) - 1, late_ps=2)
        self.session.option(names.options)
        self.wait_until(slot.stop_ps, late_ps=EDGE_GAP_PS)
        return self.bits(nodes)

    def differential(self, source_p, source_n, dv_mv):
        return {source_p: self.common_mode + dv_mv / 2000, source_n: self.common_mode - dv_mv / 2000}

    def read_test_in(self, amplifier, dv_mv):
        names = self.names
        levels = self.differential(names.test_in_p, names.test_in_n, dv_mv)
        return self.read(TEST_IN, levels, [names.dout[amplifier]])[0]

    def read_bitlines(self, dv_mv):
        names = self.names
        levels = {}
        for source_p, source_n, dv in zip(names.bitline_p, names.bitline_n, dv_mv):
            levels.update(self.differential(source_p, source_n, dv))
        return self.read(BITLINE, levels, names.dout)

    # WARM-UP
    def warm_up(self):
        """Reads far either side of any offset, whose decisions are not used, and a check of the step window.

        The first read after the operating point decides differently from later ones, so it is
        never part of a search. On the second read SAE must cross half VDD at least window_lead_ns
        after the window opens, and every DOUT must fall at least window_lag_ns before it closes.
        """
        names = self.names
        for index in range(names.warm_up_reads):
            dv_mv = WARM_UP_MV if index % 2 == 0 else -WARM_UP_MV
            start = self.slots[self.position].start_ps
            expected = [int(dv_mv > 0)] * AMPLIFIERS
            found = self.read_bitlines([dv_mv] * AMPLIFIERS)
            if found != expected:
                raise ProcedureError(f"warm-up read at {dv_mv:+.0f} mV gave DOUT {found}, expected {expected}")
            if index == 1:
                self.check_window(start)

    def check_window(self, start_ps):
        names = self.names
        rise_s = (start_ps + ps(names.period_ns / 2)) * 1e-12
        span = (rise_s, self.now_ps * 1e-12)
        sae_ns = (self.session.crossing(names.sae, self.vdd / 2, "rise", *span) - rise_s) * 1e9
        dout_ns = (max(self.session.crossing(node, self.vdd / 2, "fall", *span) for node in names.dout) - rise_s) * 1e9
        opens, closes = names.window_ns
        if sae_ns - names.window_lead_ns < opens or dout_ns + names.window_lag_ns > closes:
            raise ProcedureError(f"SAE at {sae_ns:.2f} ns and the last DOUT edge at {dout_ns:.2f} ns after CLK rises "
                                 f"do not fit the step window from {opens} to {closes} ns")

    # OFFSETS
    def search_offsets(self):
        """Offset of each amplifier from the search on TEST_IN, with the amplifier cut from its bitlines."""
        self.clear_chain()
        offsets = []
        for amplifier in self.amplifiers:
            self.load_chain(pattern(amplifier))
            try:
                offsets.append(find_offset(lambda dv_mv: self.read_test_in(amplifier, dv_mv)))
            except SearchError as error:
                raise type(error)(f"amplifier {amplifier} on TEST_IN: {error}") from None
        return offsets

    def bitline_offsets(self):
        """Offset of each amplifier at its bitlines, chain cleared: four bisections in parallel.

        Each slice has its own bitline sources, so one read halves all four brackets. Thirteen
        halvings of 128 mV leave 0.016 mV, well under the 3 mV that the comparison allows.
        """
        if not self.bitline_reference:
            raise ProcedureError("the plan has no reference at the bitlines")
        low = [-RANGE_MV] * AMPLIFIERS
        high = [RANGE_MV] * AMPLIFIERS
        for _ in range(BITLINE_HALVINGS):
            middle = [(a + b) / 2 for a, b in zip(low, high)]
            for k, bit in enumerate(self.read_bitlines(middle)):
                if bit:
                    high[k] = middle[k]
                else:
                    low[k] = middle[k]
        offsets = [(a + b) / 2 for a, b in zip(low, high)]
        step = 2 * RANGE_MV / 2 ** BITLINE_HALVINGS
        for k, offset in enumerate(offsets):
            if abs(offset) >= RANGE_MV - step:
                raise ProcedureError(f"amplifier {k} at its bitlines ends at {offset:+.3f} mV, "
                                     f"within one step of the {RANGE_MV} mV range end")

        # REPEATABILITY
        levels = [repeat_levels(offset) for offset in offsets]
        found = [[] for _ in offsets]
        for index in range(REPEAT_READS):
            for k, bit in enumerate(self.read_bitlines([level[index][0] for level in levels])):
                found[k].append(bit)
        for k, offset in enumerate(offsets):
            try:
                check_repeats(offset, found[k])
            except RepeatabilityError as error:
                raise RepeatabilityError(f"amplifier {k} at its bitlines: {error}") from None
        return offsets
