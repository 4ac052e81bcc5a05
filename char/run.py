#!/usr/bin/env python3
"""Runs each sweep deck of char/ at every kit process and keeps its tables in build/char/."""
import pathlib
import re
import subprocess
import sys

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
ROOT = pathlib.Path(__file__).resolve().parent.parent


def run(deck, process):
    out = ROOT / "build" / "char" / process / deck.stem
    out.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    library = re.compile(r"sky130\.lib\.spice \w+")
    if not library.search(text):
        raise SystemExit(f"{deck}: no '.lib ... sky130.lib.spice CORNER' line")
    text = library.sub(f"sky130.lib.spice {process}", text)
    text = text.replace("../spice/", f"{ROOT}/spice/")
    (out / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=out, capture_output=True, text=True)
    (out / "ngspice.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "Error" in result.stdout + result.stderr
    tables = sorted(p.name for p in out.iterdir() if p.name not in ("deck.sp", "ngspice.log"))
    if failed or not tables:
        raise SystemExit(f"{deck.name} at {process} failed, see {out / 'ngspice.log'}")
    return tables


def main(names):
    decks = sorted((ROOT / "char").glob("*.sp"))
    if names:
        decks = [d for d in decks if d.stem in names]
    for deck in decks:
        for process in PROCESSES:
            print(f"{deck.stem} {process}: " + " ".join(run(deck, process)))


if __name__ == "__main__":
    main(sys.argv[1:])
