import argparse
import os
import re
import sys
from pathlib import Path

from kilrow.ngspice import NgspiceError, Session
from kilrow.procedure import DeckNames, Procedure, ProcedureError
from kilrow.search import SearchError

TEMPLATE = Path("bench/procedure.sp")
REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


class BenchError(Exception):
    pass


def source_names(names):
    return [names.clk, names.tclk, names.tsi, names.test_en, names.test_in_p, names.test_in_n,
            *names.bitline_p, *names.bitline_n]


def build_deck(template_text, header, netlist, root, names, where):
    """The procedure deck: the template with the run's header, netlist and root filled in."""
    for token in ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"):
        if token not in template_text:
            raise BenchError(f"the template never includes {token}")
    title, _, body = template_text.partition("\n")
    for source in source_names(names):
        if not re.search(rf"(?im)^\s*{re.escape(source)}\s", body):
            raise BenchError(f"the template has no source {source}")
    body = body.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    return f"{title.strip()} ({where})\n" + body.replace("$ROOT", str(root))


def worst_difference(searched, swept):
    if len(searched) != len(swept) or not searched:
        raise BenchError(f"{len(searched)} searched offsets against {len(swept)} swept")
    return max(abs(search - sweep) for search, sweep in zip(searched, swept))


def measure(session, names, vdd):
    procedure = Procedure(session, names, vdd)
    procedure.start()
    swept = procedure.bitline_offsets()
    searched = procedure.search_offsets()
    return swept, searched


def main(argv=None, environment=None, open_session=None):
    parser = argparse.ArgumentParser(description="Offset procedure bench: offsets at the bitlines against the tester's search.")
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    try:
        missing = [name for name in REQUIRED if not environment.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder = Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
        names = DeckNames(shift_period_ns=10.0)
        where = f"corner {environment.get('SIGNOFF_CORNER', 'unnamed')}, seed {environment.get('SIGNOFF_SEED') or 'none'}"
        deck = build_deck(arguments.template.read_text(), environment["SIGNOFF_HEADER"],
                          environment["SIGNOFF_NETLIST"], Path.cwd(), names, where)
        deck_path = folder / "procedure.sp"
        deck_path.write_text(deck)

        with open(folder / "procedure_session.log", "w") as log:
            session = (open_session or Session)(log=log, cwd=folder)
            try:
                session.load(deck_path)
                swept, searched = measure(session, names, vdd)
            finally:
                session.close()
        error = worst_difference(searched, swept)
    except (OSError, ValueError, BenchError, NgspiceError, ProcedureError, SearchError) as failure:
        print(f"procedure bench failed: {type(failure).__name__}: {failure}", file=sys.stderr)
        return 1

    for k, (sweep, search) in enumerate(zip(swept, searched)):
        print(f"vos_bitline_{k}_mv = {sweep:.4f}")
        print(f"vos_search_{k}_mv = {search:.4f}")
    print(f"err_mv = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
