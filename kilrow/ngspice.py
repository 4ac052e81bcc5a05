import math
import os
import re

import pexpect

PROMPT = re.compile(r"ngspice \d+ -> ?")
ESCAPE = re.compile(r"\x1b\[[0-9;?]*[A-Za-z]")
ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small"
    r"|no such command|is not a valid|Undefined parameter|Unable to open|cannot open|not available or has zero length"
    r"|^Too (few|many) parameters|unknown subckt|singular matrix|gmin stepping failed|source stepping failed"
    r"|too many args")
VALUE = re.compile(r"^(.+?)\s*=\s*(\S+)$")
DEBUG = re.compile(r"^(\d+)\s+(save|stop)\b")
LAST = "[length(time)-1]"
LANDING_S = 1e-12  # a stop lands this much after its time, unless the caller allows more
ALTER_WORDS = 900  # ngspice refuses an alter of about 980 numbers or more


class NgspiceError(Exception):
    pass


class StepLimitError(NgspiceError):
    pass


class Session:
    """One interactive ngspice process, stepped by breakpoints on time.

    Limits are counts, never seconds: lines of output for one command, and time points
    for one run_until call.
    """

    def __init__(self, command=("ngspice",), log=None, line_limit=50_000, point_limit=200_000, cwd=None):
        self.line_limit = line_limit
        self.point_limit = point_limit
        self.log = log
        self.markers = 0
        self.started = False
        self.time = 0.0
        self.points = 0
        self.broken = None
        environment = dict(os.environ, TERM="dumb")
        try:
            self.process = pexpect.spawn(command[0], list(command[1:]), encoding="utf-8", codec_errors="replace",
                                         echo=False, timeout=None, env=environment, cwd=cwd)
        except pexpect.ExceptionPexpect as error:
            raise NgspiceError(f"cannot start {command[0]}: {error}") from None
        self.process.delaybeforesend = None
        self.command("set noaskquit")
        self.command("set num_threads=1")
        self.command("set numdgt=12")

    # COMMANDS
    def command(self, *texts):
        """Send command lines and return their output lines. An error line raises."""
        if self.broken:
            raise NgspiceError(f"session already failed: {self.broken}")
        self.markers += 1
        marker = f"KRSYNC{self.markers}"
        text = "; ".join(texts)
        try:
            for line in texts:
                self.process.sendline(line)
            self.process.sendline(f"echo {marker}")
        except OSError as error:
            self._fail(f"ngspice is gone ({error}) before '{text}'")
        lines = []
        while True:
            raw = self.process.readline()
            if self.log:
                self.log.write(raw)
            if raw == "":
                self._fail(f"ngspice died during '{text}'" + (f"; last output: {lines[-1]}" if lines else ""))
            line = PROMPT.sub("", ESCAPE.sub("", raw)).strip()
            if line == marker:
                break
            if line:
                lines.append(line)
            if len(lines) > self.line_limit:
                self._fail(f"'{text}' printed more than {self.line_limit} lines")
        for line in lines:
            if ERROR.search(line):
                self._fail(f"'{text}' gave: {line}")
        return lines

    def _fail(self, message, kind=NgspiceError):
        self.broken = message
        raise kind(message)

    # CIRCUIT
    def load(self, deck_path):
        lines = self.command(f"source {deck_path}")
        if not any(line.startswith("Circuit:") for line in lines):
            self._fail(f"deck {deck_path} did not load: {' | '.join(lines[-3:]) or 'no output'}")

    def alter(self, source, value):
        self.command(f"alter {source} dc = {value:.12g}")

    def crossing(self, node, level, direction, start_s, stop_s):
        """Time at which v(node) first crosses level in direction (rise or fall) between start_s and stop_s."""
        name = f"kr_cross_{node}".replace(".", "_")
        lines = self.command(f"meas tran {name} when v({node})={level:.12g} {direction}=1 "
                             f"from={start_s:.12g} to={stop_s:.12g}")
        for line in lines:
            match = VALUE.match(line)
            if match and match[1].strip().lower() == name:
                return float(match[2])
        self._fail(f"no {direction} of v({node}) through {level:.4g} V between {start_s:.6g} and {stop_s:.6g} s: "
                   f"{' | '.join(lines[:3]) or 'no output'}")

    def option(self, settings):
        """Simulator options such as "reltol=1e-4"; they act on the running transient from the present stop."""
        self.command(f"option {settings}")

    def alter_vector(self, source, parameter, words):
        # Inside the brackets ngspice reads "1n -0.5" as one subtraction, so a negative entry would
        # shift every corner after it.
        negative = [word for word in words if word.startswith("-")]
        if negative:
            self._fail(f"{source} {parameter} has negative entries ({negative[0]}), which an alter misreads")
        if len(words) > ALTER_WORDS:
            self._fail(f"{source} {parameter} has {len(words)} numbers, more than the {ALTER_WORDS} that one alter takes")
        self.command(f"alter @{source}[{parameter}] = [ {' '.join(words)} ]")

    def debugs(self):
        """Numbers of the save and stop entries, by kind."""
        found = {"save": [], "stop": []}
        for line in self.command("status"):
            match = DEBUG.match(line)
            if match:
                found[match[2]].append(match[1])
        return found

    # TRANSIENT
    def run_until(self, stop_s, late_s=LANDING_S):
        """Run the deck's transient, or resume it, up to stop_s, landing at most late_s after it."""
        if not stop_s > self.time:
            raise NgspiceError(f"stop at {stop_s:.6g} s is not after the present {self.time:.6g} s")
        # Delete only the old stops: save entries live in the same list, and without them the
        # session keeps every node and device current at every time point.
        debugs = self.debugs()
        if not debugs["save"]:
            self._fail("the deck has no .save list, so the session would keep every vector")
        stale = [f"delete {' '.join(debugs['stop'])}"] if debugs["stop"] else []
        # "ge" rather than "=": ngspice turns the stop into a breakpoint but sometimes loses it, and an
        # equality then never holds, so the run would go to its end. In a deck, ">=" reads as a redirection.
        lines = self.command(*stale, f"stop when time ge {stop_s:.12g}",
                             f"stop after {self.points + self.point_limit}", "resume" if self.started else "run")
        self.started = True
        if any(line.startswith("No. of Data Rows") for line in lines):
            self._fail(f"the transient ended before {stop_s:.6g} s; its stop time is too short")
        values = self.values([f"time{LAST}", "length(time)"])
        self.time, self.points = values[f"time{LAST}"], int(values["length(time)"])
        # Times are compared to a femtosecond: a stop that lands on a corner exactly late_s after
        # its time is in, although the difference of the two doubles may exceed late_s.
        if not -1e-6 * LANDING_S <= self.time - stop_s <= late_s + 1e-15:
            self._fail(f"stopped at {self.time:.6g} s after {self.points} points, short of {stop_s:.6g} s "
                       f"(limit {self.point_limit} points a step)", StepLimitError)

    def values(self, expressions):
        """Value of each scalar expression, by expression."""
        lines = self.command("print " + " ".join(expressions))
        printed = {}
        for line in lines:
            match = VALUE.match(line)
            if match:
                printed.setdefault(match[1].strip().lower(), []).append(match[2])
        found = {}
        for expression in expressions:
            words = printed.get(expression.lower(), [])
            if len(words) != 1:
                self._fail(f"print gave {len(words)} values for {expression}: {' | '.join(lines[:4]) or 'no output'}")
            try:
                number = float(words[0])
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                self._fail(f"print gave '{words[0]}' for {expression}")
            found[expression] = number
        return found

    def voltages(self, nodes):
        """Node voltages at the present stop."""
        values = self.values([f"v({node}){LAST}" for node in nodes])
        return {node: values[f"v({node}){LAST}"] for node in nodes}

    def voltage(self, node):
        return self.voltages([node])[node]

    # END
    def close(self):
        # A process that ignores quit is ended with the terminal, so close never waits on it.
        if self.process.isalive():
            try:
                self.process.sendline("quit")
                self.process.sendeof()
            except OSError:
                pass
        self.process.close(force=True)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
