import bisect
import random
import re

CUT_FIRST, INJ_FIRST = 16, 20
SAE_DELAY = 2.4e-9
DECISION_DELAY = 4.9e-9


def seconds(word):
    return float(word[:-1]) * 1e-12 if word.endswith("p") else float(word)


def parse_pwl(words):
    numbers = [seconds(word) if index % 2 == 0 else float(word) for index, word in enumerate(words)]
    return [(numbers[i], numbers[i + 1]) for i in range(0, len(numbers), 2)]


def deck_vectors(text):
    """PWL corners of every source in a deck, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return {match[1].lower(): parse_pwl(match[2].split())
            for match in re.finditer(r"(?m)^(v\w+)\s+\S+\s+\S+\s+pwl\(([^)]*)\)", joined)}


class FakeChip:
    """Session stand-in: the test chain and four ideal comparators driven by the PWL pins, every call recorded.

    The chain powers up in a random state with TEST_EN high and clears while TEST_EN is low.
    Amplifier k decides DECISION_DELAY after CLK rises: on its bitline sources while CUT[k]
    and INJ[k] are both clear, on TEST_IN while both are set, and at random otherwise. CUT[k]
    and INJ[k] are the read deck's enable sources where the deck has them, else the chain's.
    """

    def __init__(self, names, vdd, offsets_mv, seed=5, clears=True, tso_stuck=None, dout_stuck=None,
                 sae_delay=SAE_DELAY, decision_delay=DECISION_DELAY, hysteresis_mv=0.0, enable_stuck=None):
        self.names = names
        self.vdd = vdd
        self.offsets_mv = offsets_mv
        self.generator = random.Random(seed)
        self.chain = [self.generator.randint(0, 1) for _ in range(24)]
        self.vectors = {}
        self.dout = [0, 0, 0, 0]
        self.clears = clears
        self.tso_stuck = tso_stuck
        self.dout_stuck = dout_stuck
        self.sae_delay = sae_delay
        self.decision_delay = decision_delay
        self.hysteresis_mv = hysteresis_mv
        self.enable_stuck = enable_stuck  # (chain index, bit) of a gate enable stuck in the chain
        self.calls = []
        self.options = []
        self.falls = {node: [] for node in names.dout}
        self.time = 0.0
        self.started = False

    # SESSION
    def load(self, path):
        with open(path) as deck:
            self.load_text(deck.read())

    def load_text(self, text):
        self.vectors = deck_vectors(text)
        chain = set(self.names.chain_sources())
        wanted = chain if chain <= set(self.vectors) else set(self.names.sources())
        missing = wanted - set(self.vectors)
        assert not missing, f"deck has no PWL for {missing}"

    def use(self, stimulus, sources=None):
        self.vectors = {source: parse_pwl(stimulus.vector(source)) for source in (sources or stimulus.corners)}

    def alter_vector(self, source, parameter, words):
        assert parameter == "pwl" and source in self.vectors
        self.calls.append(("alter", source, self.time))
        corners = parse_pwl(words)
        old = [at for at, _ in self.vectors[source]]
        assert [at for at, _ in corners] == old, "an alter must keep every corner time"
        for (at, volts), (_, before) in zip(corners, self.vectors[source]):
            assert at > self.time or volts == before, f"{source} changed at {at} s, before the present {self.time} s"
        self.vectors[source] = corners

    def option(self, settings):
        self.calls.append(("option", settings, self.time))
        self.options.append(settings)

    def crossing(self, node, level, direction, start_s, stop_s):
        self.calls.append(("crossing", node, direction))
        assert level == self.vdd / 2
        if node == self.names.sae and direction == "rise":
            found = [at + self.sae_delay for at in self.rising(self.names.clk, start_s - self.sae_delay, stop_s - self.sae_delay)]
        elif node in self.falls and direction == "fall":
            found = [at for at in self.falls[node] if start_s < at <= stop_s]
        else:
            raise AssertionError(f"no crossing model for {node} {direction}")
        if not found:
            raise AssertionError(f"{node} does not {direction} between {start_s} and {stop_s}")
        return found[0]

    def level(self, source, at):
        corners = self.vectors[source]
        times = [time for time, _ in corners]
        index = bisect.bisect_right(times, at) - 1
        if index + 1 >= len(corners):
            return corners[-1][1]
        (t0, v0), (t1, v1) = corners[index], corners[index + 1]
        return v0 + (v1 - v0) * (at - t0) / (t1 - t0)

    def high(self, source, at):
        return self.level(source, at) > self.vdd / 2

    def rising(self, source, start, stop):
        """Times in (start, stop] where source crosses half VDD upwards."""
        corners = self.vectors[source]
        found = []
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if v0 <= self.vdd / 2 < v1:
                at = t0 + (t1 - t0) * (self.vdd / 2 - v0) / (v1 - v0)
                if start < at <= stop:
                    found.append(at)
        return found

    def run_until(self, stop_s, late_s=1e-12):
        self.calls.append(("run_until", stop_s))
        assert stop_s > self.time
        names = self.names
        events = [(at, "clear") for at in self.falling(names.test_en, self.time, stop_s)]
        if not self.started and names.test_en in self.vectors and not self.high(names.test_en, 0.0):
            events.append((0.0, "clear"))
        if names.tclk in self.vectors:
            events += [(at, "shift") for at in self.rising(names.tclk, self.time, stop_s)]
        delay = self.decision_delay
        if names.clk in self.vectors:
            events += [(at + delay, "decide") for at in self.rising(names.clk, self.time - delay, stop_s - delay)]
        for at, kind in sorted(events):
            if kind == "clear" and self.clears:
                self.chain = [0] * 24
            elif kind == "shift" and self.high(names.test_en, at):
                self.chain = [int(self.high(names.tsi, at))] + self.chain[:-1]
            elif kind == "decide":
                decided = [self.decide(k, at) for k in range(4)]
                for k, (old, new) in enumerate(zip(self.dout, decided)):
                    if old and not new:
                        self.falls[self.names.dout[k]].append(at)
                self.dout = decided
        self.time = stop_s
        self.started = True

    def falling(self, source, start, stop):
        corners = self.vectors.get(source, [])
        return [t0 + (t1 - t0) * (v0 - self.vdd / 2) / (v0 - v1)
                for (t0, v0), (t1, v1) in zip(corners, corners[1:])
                if v0 > self.vdd / 2 >= v1 and start < t0 + (t1 - t0) * (v0 - self.vdd / 2) / (v0 - v1) <= stop]

    def enabled(self, index, at):
        """Gate enable of chain bit index: the read deck's source, else the chain behind its gates."""
        source = self.names.enables[index]
        if source in self.vectors:
            return self.high(source, at)
        if self.enable_stuck and self.enable_stuck[0] == index:
            return bool(self.enable_stuck[1])
        gates = self.high(self.names.test_en, at) and not self.high(self.names.tclk, at)
        return gates and bool(self.chain[index])

    def decide(self, k, at):
        names = self.names
        cut = self.enabled(CUT_FIRST + k, at)
        inject = self.enabled(INJ_FIRST + k, at)
        if cut and inject:
            dv = self.level(names.test_in_p, at) - self.level(names.test_in_n, at)
        elif not cut and not inject:
            dv = self.level(names.bitline_p[k], at) - self.level(names.bitline_n[k], at)
        else:
            return self.generator.randint(0, 1)
        threshold = self.offsets_mv[k] + (self.hysteresis_mv / 2 if self.dout[k] else -self.hysteresis_mv / 2)
        return 1 if dv * 1000 - threshold > 0 else 0

    def voltages(self, nodes):
        self.calls.append(("voltages", tuple(nodes)))
        found = {}
        for node in nodes:
            if node == self.names.tso:
                bit = self.chain[-1] if self.tso_stuck is None else self.tso_stuck
            elif node in self.names.chain_outputs()[:-1]:
                bit = int(self.enabled(self.names.chain_outputs().index(node), self.time))
            elif node == self.names.chain_outputs()[-1]:
                bit = int(not any(self.enabled(index, self.time) for index in range(16)))
            elif node == self.names.sae:
                bit = int(self.high(self.names.clk, self.time - self.sae_delay))
            else:
                k = self.names.dout.index(node)
                bit = self.dout[k] if self.dout_stuck is None else self.dout_stuck
            found[node] = bit * self.vdd
        return found
