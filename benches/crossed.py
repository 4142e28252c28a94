#!/usr/bin/env python3
"""Each block's shortest bench at the crossed corners, written to doc/crossed_corners.md."""

import argparse
import csv
import subprocess
import sys
import tomllib

import corners

CONFIG = "benches/crossed_corners.toml"
BENCHES = ["cmfb", "comparator", "clkgen", "sequencer", "npf_input"]


def simulate(bench, corner_names):
    """One signoff sim of the bench; its rows' values by row and corner."""
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", ",".join(corner_names)],
                            cwd=corners.ROOT, capture_output=True, text=True)
    print(result.stdout.strip(), flush=True)
    spec = corners.ROOT / f"build/signoff/crossed_corners.sim.{bench}/spec"
    values = {}
    if (spec / "values.csv").exists():
        with open(spec / "values.csv") as handle:
            for entry in csv.DictReader(handle):
                corner = entry["where"].split(" sample ")[0]
                values.setdefault((entry["row"], corner), []).append(float(entry["value"]))
    return values, (spec / "table.md").read_text() if (spec / "table.md").exists() else ""


def sigma_from_table(table, row):
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == row and len(cells) == 8 and cells[2]:
            return float(cells[2])
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", nargs="*", default=BENCHES, choices=BENCHES)
    parser.add_argument("--out", default="doc/crossed_corners.md")
    args = parser.parse_args()

    config = tomllib.loads((corners.ROOT / CONFIG).read_text())
    crossings = [corner["name"] for corner in config["corner"]]
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=corners.ROOT, capture_output=True,
                            text=True).stdout.strip()
    lines = ["# Crossed corners", "",
             f"Written by benches/crossed.py (`make crossed`) on the circuit of commit {commit}, by hand and not",
             f"in CI. Each bench ran once with `signoff sim {CONFIG} BENCH`; a row with samples shows",
             "its worst sample, or the sigma where the row asks for one (then one run a corner).", "",
             "| Bench | Row | Limit | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    failed = False
    for bench in args.bench:
        rows = [row for row in config["spec"] if row["figure"].split(".")[0] == bench]
        sigma_rows = [row for row in rows if row.get("statistic") == "sigma"]
        if sigma_rows:
            figures = {}
            for corner in crossings:
                _values, table = simulate(bench, [corner])
                for row in sigma_rows:
                    figures[(row["name"], corner)] = sigma_from_table(table, row["name"])
        else:
            values, _table = simulate(bench, crossings)
            figures = {}
            for row in rows:
                for corner in crossings:
                    found = values.get((row["name"], corner))
                    worst = None
                    if found:
                        worst = max(found) if "max" in row else min(found)
                    figures[(row["name"], corner)] = worst
        for row in rows:
            limit = " and ".join(f"{word} {row[key]}" for key, word in (("min", "at least"), ("max", "at most"))
                                 if key in row)
            cells = []
            for corner in crossings:
                value = figures[(row["name"], corner)]
                if value is None:
                    cells.append("no value")
                    failed = True
                    continue
                missed = value < row.get("min", -float("inf")) or value > row.get("max", float("inf"))
                failed |= missed
                cells.append(f"{value:.4g}" + (" (missed)" if missed else ""))
            unit = row.get("unit", "")
            lines.append(f"| {bench} | {row['name']} ({unit}) | {limit} | " + " | ".join(cells) + " |")
    (corners.ROOT / args.out).write_text("\n".join(lines) + "\n")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
