import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

from kilrow.ngspice import NgspiceError, Session
from kilrow.procedure import AMPLIFIERS, DeckNames, Procedure, ProcedureError
from kilrow.search import SearchError

TEMPLATE = Path("bench/procedure.sp")
CHAIN_TEMPLATE = Path("bench/procedure_chain.sp")
REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
TOKEN = "$STIMULUS"


class BenchError(Exception):
    pass


def build_deck(template_text, header, netlist, root, stimulus, where, sources, open_pin=None):
    """A procedure deck: the template with the run's header, netlist, root and the stimulus of sources filled in.

    open_pin names a tester pin whose series resistor and capacitor are left out, so the pin floats.
    """
    for token in ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"):
        if token not in template_text:
            raise BenchError(f"the template never includes {token}")
    title, _, body = template_text.partition("\n")
    lines = []
    filled = set()
    opened = set()
    for line in body.split("\n"):
        words = line.split()
        name = words[0].lower() if words else ""
        if TOKEN in line:
            if name not in sources:
                raise BenchError(f"the template has a stimulus on {name or 'a blank line'}, which the procedure never drives")
            line = line.replace(TOKEN, stimulus.pwl(name))
            filled.add(name)
        elif open_pin and name in (f"r{open_pin}", f"c{open_pin}"):
            line = f"* {open_pin} left open: {line}"
            opened.add(name)
        lines.append(line)
    missing = sorted(set(sources) - filled)
    if missing:
        raise BenchError(f"the template has no stimulus for {', '.join(missing)}")
    if open_pin and f"r{open_pin}" not in opened:
        raise BenchError(f"the template has no series resistor r{open_pin} to leave open")
    body = "\n".join(lines).replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    return f"{title.strip()} ({where})\n" + body.replace("$ROOT", str(root))


def worst_difference(searched, swept):
    if len(searched) != len(swept) or not searched:
        raise BenchError(f"{len(searched)} searched offsets against {len(swept)} swept")
    return max(abs(search - sweep) for search, sweep in zip(searched, swept))


def cpu_seconds():
    """CPU time of this process and of the simulators it has reaped."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def main(argv=None, environment=None, open_session=None):
    parser = argparse.ArgumentParser(description="Offset procedure bench: offsets at the bitlines against the tester's search.")
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("--chain-template", type=Path, default=CHAIN_TEMPLATE)
    parser.add_argument("--amplifiers", type=int, nargs="+", default=list(range(AMPLIFIERS)))
    parser.add_argument("--no-reference", action="store_true", help="search on TEST_IN only")
    parser.add_argument("--open-pin", choices=("test_in_p", "test_in_n"), help="leave a TEST_IN pin floating")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment
    started = cpu_seconds()

    try:
        missing = [name for name in REQUIRED if not environment.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder = Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
        names = DeckNames()
        where = f"corner {environment.get('SIGNOFF_CORNER', 'unnamed')}, seed {environment.get('SIGNOFF_SEED') or 'none'}"

        procedure = Procedure(None, names, vdd, arguments.amplifiers, not arguments.no_reference)
        decks = {}
        for name, template, sources, open_pin in (("procedure_chain", arguments.chain_template, names.chain_sources(), None),
                                                  ("procedure", arguments.template, names.sources(), arguments.open_pin)):
            decks[name] = folder / f"{name}.sp"
            decks[name].write_text(build_deck(template.read_text(), environment["SIGNOFF_HEADER"],
                                              environment["SIGNOFF_NETLIST"], Path.cwd(), procedure.stimulus, where,
                                              sources, open_pin))

        # CHAIN
        with open(folder / "procedure_chain_session.log", "w") as log:
            session = (open_session or Session)(log=log, cwd=folder)
            try:
                session.load(decks["procedure_chain"])
                procedure.check_chain(session)
            finally:
                session.close()

        # READS
        with open(folder / "procedure_session.log", "w") as log:
            session = (open_session or Session)(log=log, cwd=folder)
            try:
                procedure.session = session
                session.load(decks["procedure"])
                procedure.warm_up()
                swept = procedure.bitline_offsets() if procedure.bitline_reference else []
                searched = procedure.search_offsets()
            finally:
                session.close()
        error = worst_difference(searched, [swept[k] for k in procedure.amplifiers]) if swept else None
    except (OSError, ValueError, BenchError, NgspiceError, ProcedureError, SearchError) as failure:
        print(f"procedure bench failed: {type(failure).__name__}: {failure}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds() - started:.1f}", file=sys.stderr)
        return 1

    for k, offset in zip(procedure.amplifiers, searched):
        if swept:
            print(f"vos_bitline_{k}_mv = {swept[k]:.4f}")
        print(f"vos_search_{k}_mv = {offset:.4f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    if error is not None:
        print(f"err_mv = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
