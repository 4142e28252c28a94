#!/usr/bin/env python3
"""Run the block fixtures at one corner and record their figures under doc/fixtures/."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import corners

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run(deck, corner, workdir):
    header, cells = corners.prepare(workdir, corner, drawn=False)
    title, *body = deck.read_text().splitlines()
    (workdir / "run.sp").write_text("\n".join([title, f".include {header}", f".include {cells}",
                                              f".include {corners.STDCELLS}", *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True,
                            env=corners.environment())
    (workdir / "ngspice.log").write_text(result.stdout + result.stderr)
    figures = [match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match]
    if result.returncode or not figures:
        sys.exit(f"{deck.name} at {corner} failed; see {workdir / 'ngspice.log'}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=[*corners.CORNERS, *corners.CORNERS_CROSSED])
    parser.add_argument("decks", nargs="*")
    args = parser.parse_args()

    decks = [Path(d) for d in args.decks] or sorted((corners.ROOT / "benches/fixtures").glob("*.sp"))
    lines = [f"# Block fixtures at {args.corner} (schematic)", "",
             f"Written by `make fixtures CORNER={args.corner}` (benches/fixtures.py).", "",
             "| Fixture | Figure | Value |", "|---|---|---|"]
    for deck in decks:
        for name, value in run(deck, args.corner, corners.ROOT / "build/fixtures" / args.corner / deck.stem):
            lines.append(f"| {deck.stem} | {name} | {float(value):.4g} |")
            print(f"{deck.stem}.{name} = {value}", flush=True)
    out = corners.ROOT / "doc/fixtures" / f"{args.corner}.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
