from dataclasses import dataclass

from kilrow.search import RANGE_MV, find_offset

CHAIN_BITS = 24
BITLINE_HALVINGS = 13
CUT_FIRST = 16  # chain index of CUT[0]
INJ_FIRST = 20  # chain index of INJ[0]
AMPLIFIERS = 4


class ProcedureError(Exception):
    pass


class ChainError(ProcedureError):
    pass


@dataclass(frozen=True)
class DeckNames:
    """Sources and nodes of the procedure deck, and its timing.

    Every source named here is a plain DC source that the procedure alters between stops.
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
    tso: str = "tso"
    dout: tuple = ("dout0", "dout1", "dout2", "dout3")
    period_ns: float = 20.0
    shift_period_ns: float = 20.0  # one TCLK pulse a bit
    sample_ns: float = 9.0  # after CLK rising, before it falls
    reset_ns: float = 20.0
    common_mode_below_vdd_mv: float = 50.0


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


class Procedure:
    """The tester's sequence on a running deck, through a session (alter, run_until, voltages)."""

    def __init__(self, session, names, vdd):
        if not 0 < names.sample_ns < names.period_ns / 2:
            raise ProcedureError(f"DOUT sample at {names.sample_ns} ns must fall inside the CLK high phase")
        self.session = session
        self.names = names
        self.vdd = vdd
        self.now_ns = 0.0
        self.chain = None  # unknown until cleared
        self.common_mode = vdd - names.common_mode_below_vdd_mv / 1000

    # PINS
    def wait(self, ns):
        self.now_ns += ns
        self.session.run_until(self.now_ns * 1e-9)

    def drive(self, source, level):
        self.session.alter(source, level * self.vdd)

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
                raise ProcedureError(f"{node} is at {volts:.3f} V at {self.now_ns:.1f} ns, neither 0 nor 1")
        return found

    def set_differential(self, source_p, source_n, dv_mv):
        self.session.alter(source_p, self.common_mode + dv_mv / 2000)
        self.session.alter(source_n, self.common_mode - dv_mv / 2000)

    # START
    def start(self):
        names = self.names
        for source in (names.clk, names.tclk, names.tsi, names.test_en):
            self.drive(source, 0)
        self.set_differential(names.test_in_p, names.test_in_n, 0.0)
        for source_p, source_n in zip(names.bitline_p, names.bitline_n):
            self.set_differential(source_p, source_n, 0.0)
        self.wait(names.period_ns)

    # TEST CHAIN
    def pulse(self, bit):
        """One TCLK pulse that shifts bit in, then TSO against the expected chain."""
        half = self.names.shift_period_ns / 2
        self.drive(self.names.tsi, bit)
        self.wait(half)
        self.drive(self.names.tclk, 1)
        self.wait(half)
        self.drive(self.names.tclk, 0)
        self.chain = [bit] + self.chain[:-1]
        tso = self.bits([self.names.tso])[0]
        if tso != self.chain[-1]:
            raise ChainError(f"TSO is {tso} at {self.now_ns:.1f} ns where the chain model gives {self.chain[-1]}")

    def clear_chain(self):
        self.drive(self.names.test_en, 0)
        self.wait(self.names.reset_ns)
        self.drive(self.names.test_en, 1)
        self.chain = [0] * CHAIN_BITS
        for _ in range(CHAIN_BITS):
            self.pulse(0)

    def load_chain(self, target):
        if self.chain is None:
            raise ProcedureError("the chain must be cleared before a pattern is shifted in")
        for bit in shifts_to(self.chain, target):
            self.pulse(bit)

    # READS
    def read_cycle(self, set_inputs):
        """One CLK cycle: inputs set in the low phase, DOUT sampled in the high phase."""
        names = self.names
        set_inputs()
        self.wait(names.period_ns / 2)
        self.drive(names.clk, 1)
        self.wait(names.sample_ns)
        dout = self.bits(names.dout)
        self.wait(names.period_ns / 2 - names.sample_ns)
        self.drive(names.clk, 0)
        return dout

    def read_test_in(self, amplifier, dv_mv):
        names = self.names
        return self.read_cycle(lambda: self.set_differential(names.test_in_p, names.test_in_n, dv_mv))[amplifier]

    def read_bitlines(self, dv_mv):
        names = self.names

        def set_inputs():
            for source_p, source_n, dv in zip(names.bitline_p, names.bitline_n, dv_mv):
                self.set_differential(source_p, source_n, dv)

        return self.read_cycle(set_inputs)

    # OFFSETS
    def search_offsets(self):
        """Offset of each amplifier from the search on TEST_IN, with the amplifier cut from its bitlines."""
        self.clear_chain()
        offsets = []
        for amplifier in range(AMPLIFIERS):
            self.load_chain(pattern(amplifier))
            offsets.append(find_offset(lambda dv_mv: self.read_test_in(amplifier, dv_mv)))
        return offsets

    def bitline_offsets(self, halvings=BITLINE_HALVINGS):
        """Offset of each amplifier at its bitlines, chain cleared: four bisections in parallel.

        Each slice has its own bitline sources, so one read halves all four brackets. Thirteen
        halvings of 128 mV leave 0.016 mV, well under the 3 mV that the comparison allows.
        """
        self.drive(self.names.test_en, 0)
        self.chain = [0] * CHAIN_BITS
        low = [-RANGE_MV] * AMPLIFIERS
        high = [RANGE_MV] * AMPLIFIERS
        for _ in range(halvings):
            middle = [(a + b) / 2 for a, b in zip(low, high)]
            for k, bit in enumerate(self.read_bitlines(middle)):
                if bit:
                    high[k] = middle[k]
                else:
                    low[k] = middle[k]
        offsets = [(a + b) / 2 for a, b in zip(low, high)]
        step = 2 * RANGE_MV / 2 ** halvings
        for k, offset in enumerate(offsets):
            if abs(offset) >= RANGE_MV - step:
                raise ProcedureError(f"amplifier {k} at its bitlines ends at {offset:+.3f} mV, "
                                     f"within one step of the {RANGE_MV} mV range end")
        return offsets
