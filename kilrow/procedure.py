from dataclasses import dataclass

from kilrow.search import (RANGE_MV, REPEAT_READS, RepeatabilityError, SearchError, check_repeats, find_offset,
                           read_count, repeat_levels)

CHAIN_BITS = 24
BITLINE_HALVINGS = 11
CUT_FIRST = 16  # chain index of CUT[0]
INJ_FIRST = 20  # chain index of INJ[0]
AMPLIFIERS = 4
WARM_UP_MV = 60.0
EDGE_GAP_PS = 1000  # DOUT and TSO are read at least this long before the next edge, so a stop may land that late
WINDOW_LATE_PS = 150  # the window opens at most this long after its strobe corner, half of window_lead_ns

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

    The sequence runs on two decks with one stimulus. The chain deck holds the test chain on
    transistors and is checked at every shift. The read deck holds the read path and drives the
    chain's gate enables and PARK from sources that follow the chain's logic.
    """

    clk: str = "vclk"
    tclk: str = "vtclk"
    tsi: str = "vtsi"
    test_en: str = "vtest_en"
    test_in_p: str = "vtest_in_p"
    test_in_n: str = "vtest_in_n"
    bitline_p: tuple = ("vbl0", "vbl1", "vbl2", "vbl3")
    bitline_n: tuple = ("vblb0", "vblb1", "vblb2", "vblb3")
    enables: tuple = tuple(f"v{name}{k}" for name, count in (("obs", 16), ("cut", 4), ("inj", 4)) for k in range(count))
    park: str = "vpark"
    strobe: str = "vstrobe"
    tso: str = "tso"
    sae: str = "sae"
    dout: tuple = ("dout0", "dout1", "dout2", "dout3")
    period_ns: float = 20.0  # CLK low, then high
    shift_period_ns: float = 10.0  # TCLK low, then high
    reset_ns: float = 20.0
    edge_ns: float = 0.1
    level_delay_ns: float = 0.1  # level and TSI edges start as the edge that opens the slot ends
    window_ns: tuple = (1.5, 3.5)  # tight tolerance after CLK rising, until the amplifiers have decided
    sample_ns: float = 9.0  # DOUT read after CLK rising
    window_lead_ns: float = 0.3  # SAE crosses half VDD this much after the window opens, or later
    window_lag_ns: float = 0.2  # the last DOUT edge of the warm-up comes this much before DOUT is read, or sooner
    window_options: str = "reltol=1e-4 abstol=1e-10 bypass=1"
    options: str = "reltol=1e-3 abstol=1e-10 bypass=1"  # outside the window, where every node settles before it opens
    warm_up_reads: int = 2
    common_mode_below_vdd_mv: float = 50.0

    def sources(self):
        """PWL sources of the read deck."""
        return (self.clk, self.test_en, self.test_in_p, self.test_in_n, *self.bitline_p, *self.bitline_n,
                *self.enables, self.park, self.strobe)

    def chain_sources(self):
        """PWL sources of the chain deck."""
        return (self.tclk, self.tsi, self.test_en)

    def chain_outputs(self):
        """Nodes of the chain deck that the read deck drives from its enable and PARK sources."""
        return tuple(source[1:] for source in (*self.enables, self.park))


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
        self.corners = {source: [[0, 0.0]] for source in (*names.sources(), *names.chain_sources())}
        for source in (*levels[BITLINE], *levels[TEST_IN]):
            self.corners[source] = [[0, common_mode]]
        self.corners[names.park] = [[0, vdd]]
        self.level_edges = {}
        self.vdd = vdd

        # TEST_EN is low from the start, so the chain starts cleared
        chain = [0] * CHAIN_BITS

        for index, slot in enumerate(slots):
            start = slot.start_ps
            if slot.kind == READ:
                rise = start + ps(names.period_ns / 2)
                for source in levels[slot.path]:
                    self.level_edges[source, index] = self.edge(source, start + ps(names.level_delay_ns),
                                                                self.level(source), force=True)
                self.edge(names.clk, rise, vdd)
                self.corner(names.strobe, rise + ps(names.window_ns[0]), 0.0)
                self.edge(names.clk, start + ps(names.period_ns), 0.0)
            elif slot.kind == SHIFT:
                self.edge(names.tsi, start + ps(names.level_delay_ns), slot.bit * vdd)
                self.edge(names.tclk, start + ps(names.shift_period_ns / 2), vdd)
                self.edge(names.tclk, start + ps(names.shift_period_ns), 0.0)
                chain = [slot.bit] + chain[:-1]
                self.gates(start + ps(names.shift_period_ns / 2 + names.level_delay_ns), [0] * CHAIN_BITS)
                self.gates(start + ps(names.shift_period_ns + names.level_delay_ns), chain)
            elif slot.kind == RESET:
                self.edge(names.test_en, start, 0.0)
                self.edge(names.test_en, start + ps(names.reset_ns), vdd)
                chain = [0] * CHAIN_BITS
                self.gates(start + ps(names.level_delay_ns), chain)
            else:
                raise ProcedureError(f"slot {index} is a {slot.kind!r}")

    def gates(self, at_ps, enabled):
        """Enables and PARK as the chain's gates give them: every gate shut while TCLK is high."""
        for source, bit in zip(self.names.enables, enabled):
            self.edge(source, at_ps, bit * self.vdd)
        self.edge(self.names.park, at_ps, 0.0 if any(enabled[:16]) else self.vdd)

    def level(self, source):
        return self.corners[source][-1][1]

    def level_at(self, source, at_ps):
        """Level held at at_ps, which must not fall on an edge."""
        corners = self.corners[source]
        index = max(i for i, (time, _) in enumerate(corners) if time <= at_ps)
        if index + 1 < len(corners) and corners[index + 1][1] != corners[index][1]:
            raise ProcedureError(f"{source} is on an edge at {at_ps} ps")
        return corners[index][1]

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


class Sequencer:
    """Walks the plan's slots on one loaded deck, through a session (run_until, voltages)."""

    def __init__(self, session, names, vdd, slots):
        self.session = session
        self.names = names
        self.vdd = vdd
        self.slots = slots
        self.position = 0
        self.now_ps = 0
        self.chain = None  # unknown until cleared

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


class ChainCheck(Sequencer):
    """The plan on the chain deck: TSO at every shift, and every gate enable and PARK where each run of reads starts.

    The read deck drives the enables and PARK from the stimulus, so this check is what ties its
    reads to the chain on transistors.
    """

    def __init__(self, session, names, vdd, slots, stimulus):
        super().__init__(session, names, vdd, slots)
        self.stimulus = stimulus

    def run(self):
        while self.position < len(self.slots):
            slot = self.slots[self.position]
            if slot.kind == READ:
                self.reads()
            elif slot.kind == RESET:
                self.next_slot(RESET)
                self.chain = [0] * CHAIN_BITS
            else:
                self.shift(slot.bit)

    def shift(self, bit):
        """One TCLK pulse that shifts bit in, then TSO against the chain model."""
        if self.chain is None:
            raise ProcedureError("the chain must be cleared before a bit is shifted in")
        slot = self.next_slot(SHIFT)
        if slot.bit != bit:
            raise ProcedureError(f"slot {self.position - 1} shifts in {slot.bit}, not {bit}")
        self.wait_until(slot.stop_ps, late_ps=EDGE_GAP_PS)
        self.chain = [bit] + self.chain[:-1]
        tso = self.bits([self.names.tso])[0]
        if tso != self.chain[-1]:
            raise ChainError(f"TSO is {tso} at {self.now_ps / 1000:.1f} ns where the chain model gives {self.chain[-1]}")

    def reads(self):
        """Enables and PARK at the first CLK rise of a run of reads against the read deck's sources."""
        names = self.names
        slot = self.slots[self.position]
        rise = slot.start_ps + ps(names.period_ns / 2)
        self.wait_until(rise, late_ps=EDGE_GAP_PS)
        sources = (*names.enables, names.park)
        expected = [int(self.stimulus.level_at(source, rise) > self.vdd / 2) for source in sources]
        found = self.bits(names.chain_outputs())
        wrong = [node for node, bit, want in zip(names.chain_outputs(), found, expected) if bit != want]
        if wrong:
            raise ChainError(f"{', '.join(wrong)} of the chain differ from the read deck's enables at {self.now_ps / 1000:.1f} ns")
        while self.position < len(self.slots) and self.slots[self.position].kind == READ:
            self.position += 1


class Procedure(Sequencer):
    """The tester's sequence on the read deck, through a session (alter_vector, run_until, voltages)."""

    def __init__(self, session, names, vdd, amplifiers=range(AMPLIFIERS), bitline_reference=True):
        if names.warm_up_reads < 2:
            raise ProcedureError("the step window is checked on the second warm-up read")
        opens, closes = names.window_ns
        if not names.edge_ns < opens < closes <= names.sample_ns <= names.period_ns / 2 - EDGE_GAP_PS / 1000:
            raise ProcedureError(f"step window {names.window_ns} ns must close before DOUT is read at {names.sample_ns} ns, "
                                 f"inside the CLK high phase")
        if ps(names.window_lead_ns) < 2 * WINDOW_LATE_PS:
            raise ProcedureError(f"a window opening up to {WINDOW_LATE_PS} ps late needs an SAE lead of twice that")
        if not names.edge_ns <= names.level_delay_ns < names.period_ns / 2 - names.edge_ns:
            raise ProcedureError(f"level edges at {names.level_delay_ns} ns must fall inside the CLK low phase")
        self.amplifiers = tuple(amplifiers)
        self.bitline_reference = bitline_reference
        slots = plan(names, self.amplifiers, bitline_reference)
        super().__init__(session, names, vdd, slots)
        self.common_mode = vdd - names.common_mode_below_vdd_mv / 1000
        self.stimulus = Stimulus(names, vdd, self.common_mode, slots)

    def check_chain(self, session):
        """The same plan on the chain deck, loaded in session."""
        ChainCheck(session, self.names, self.vdd, self.slots, self.stimulus).run()

    # TEST CHAIN
    def pass_chain(self, target):
        """Over the reset and shifts up to the next read; the read deck runs through them without a stop."""
        while self.position < len(self.slots) and self.slots[self.position].kind != READ:
            slot = self.slots[self.position]
            if slot.kind == RESET:
                self.chain = [0] * CHAIN_BITS
            elif self.chain is None:
                raise ProcedureError("the chain must be cleared before a bit is shifted in")
            else:
                self.chain = [slot.bit] + self.chain[:-1]
            self.position += 1
        if self.chain != target:
            raise ProcedureError(f"the plan leaves the chain at {self.chain}, not {target}")

    # READS
    def read(self, path, levels, nodes):
        """One CLK cycle with levels set in its low phase; the bits of nodes late in its high phase.

        The simulator's tolerances are tightened from just before SAE until the amplifier has
        decided. The transient stops where the window opens, where it closes and where DOUT is read.
        """
        index = self.position
        slot = self.next_slot(READ, path)
        for source, volts in levels.items():
            if self.stimulus.set_level(source, index, volts):
                self.session.alter_vector(source, "pwl", self.stimulus.vector(source))
        # The window opens on a strobe corner, so its stop lands there or on the short step after
        # it. ngspice has stepped past both once, by 101 ps, so the opening may land up to half the
        # warm-up's SAE lead late, still before SAE rises. A stop just ahead of the corner
        # would leave two breakpoints 1 ps apart, and the step control would restart from 0.1 ps.
        # The later stops have no corner and land on the first time point after their time.
        names = self.names
        rise = slot.start_ps + ps(names.period_ns / 2)
        self.wait_until(rise + ps(names.window_ns[0]), late_ps=WINDOW_LATE_PS)
        self.session.option(names.window_options)
        if names.window_ns[1] < names.sample_ns:
            self.wait_until(rise + ps(names.window_ns[1]), late_ps=EDGE_GAP_PS)
            self.session.option(names.options)
        self.wait_until(slot.stop_ps, late_ps=EDGE_GAP_PS)
        found = self.bits(nodes)
        if names.window_ns[1] == names.sample_ns:
            self.session.option(names.options)
        return found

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
        after the window opens, and every DOUT must fall at least window_lag_ns before it is read.
        """
        names = self.names
        self.session.option(names.options)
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
        opens = names.window_ns[0]
        if sae_ns - names.window_lead_ns < opens or dout_ns + names.window_lag_ns > names.sample_ns:
            raise ProcedureError(f"SAE at {sae_ns:.2f} ns and the last DOUT edge at {dout_ns:.2f} ns after CLK rises "
                                 f"do not fit the step window opening at {opens} ns and the DOUT read at {names.sample_ns} ns")

    # OFFSETS
    def search_offsets(self):
        """Offset of each amplifier from the search on TEST_IN, with the amplifier cut from its bitlines."""
        offsets = []
        for amplifier in self.amplifiers:
            self.pass_chain(pattern(amplifier))
            try:
                offsets.append(find_offset(lambda dv_mv: self.read_test_in(amplifier, dv_mv)))
            except SearchError as error:
                raise type(error)(f"amplifier {amplifier} on TEST_IN: {error}") from None
        return offsets

    def bitline_offsets(self):
        """Offset of each amplifier at its bitlines, chain cleared: four bisections in parallel.

        Each slice has its own bitline sources, so one read halves all four brackets. Eleven
        halvings of 128 mV leave a 0.0625 mV bracket, the search's own step, well under the 3 mV
        that the comparison allows.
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
