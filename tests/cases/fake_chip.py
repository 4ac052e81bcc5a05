import random

CUT_FIRST, INJ_FIRST = 16, 20


class FakeChip:
    """Session stand-in: the test chain and four ideal comparators, every call recorded.

    The chain powers up in a random state with TEST_EN high. Amplifier k sees its bitline
    sources while CUT[k] and INJ[k] are both clear, TEST_IN while both are set, and reads
    at random otherwise.
    """

    def __init__(self, names, vdd, offsets_mv, seed=5, clears=True, tso_stuck=None, dout_stuck=None):
        self.names = names
        self.vdd = vdd
        self.offsets_mv = offsets_mv
        self.generator = random.Random(seed)
        self.chain = [self.generator.randint(0, 1) for _ in range(24)]
        self.levels = {names.test_en: vdd, names.tclk: 0.0, names.clk: 0.0, names.tsi: 0.0}
        self.dout = [0, 0, 0, 0]
        self.clears = clears
        self.tso_stuck = tso_stuck
        self.dout_stuck = dout_stuck
        self.calls = []
        self.time = 0.0

    def high(self, source):
        return self.levels.get(source, 0.0) > self.vdd / 2

    def alter(self, source, value):
        self.calls.append(("alter", source, value))
        rising = value > self.vdd / 2 and not self.high(source)
        self.levels[source] = value
        names = self.names
        if source == names.test_en and not self.high(source) and self.clears:
            self.chain = [0] * 24
        if source == names.tclk and rising and self.high(names.test_en):
            self.chain = [int(self.high(names.tsi))] + self.chain[:-1]
        if source == names.clk and rising:
            self.dout = [self.decide(k) for k in range(4)]

    def decide(self, k):
        names = self.names
        gates = self.high(names.test_en) and not self.high(names.tclk)
        cut = gates and self.chain[CUT_FIRST + k]
        inject = gates and self.chain[INJ_FIRST + k]
        if cut and inject:
            dv = self.levels[names.test_in_p] - self.levels[names.test_in_n]
        elif not cut and not inject:
            dv = self.levels[names.bitline_p[k]] - self.levels[names.bitline_n[k]]
        else:
            return self.generator.randint(0, 1)
        return 1 if dv * 1000 - self.offsets_mv[k] > 0 else 0

    def run_until(self, stop_s):
        self.calls.append(("run_until", stop_s))
        assert stop_s > self.time
        self.time = stop_s

    def voltages(self, nodes):
        self.calls.append(("voltages", tuple(nodes)))
        found = {}
        for node in nodes:
            if node == self.names.tso:
                bit = self.chain[-1] if self.tso_stuck is None else self.tso_stuck
            else:
                k = self.names.dout.index(node)
                bit = self.dout[k] if self.dout_stuck is None else self.dout_stuck
            found[node] = bit * self.vdd
        return found
