"""The label-style schematics connect by position, so two symbols or two labels on one point short nets."""

import re
from collections import defaultdict
from pathlib import Path

import pytest

SCHEMATICS = sorted((Path(__file__).resolve().parents[1] / "xschem").glob("*.sch"))
SYMBOL = re.compile(r"^C \{([^}]+)\} (-?\d+) (-?\d+) .*\{name=(\S+)")
LABEL = re.compile(r"^C \{lab_pin\.sym\} (-?\d+) (-?\d+) .*lab=([^}]+)\}")


def placements(text):
    symbols, labels = defaultdict(list), defaultdict(set)
    for line in text.splitlines():
        label = LABEL.match(line)
        if label:
            labels[label.group(1), label.group(2)].add(label.group(3))
            continue
        symbol = SYMBOL.match(line)
        if symbol:
            symbols[symbol.group(2), symbol.group(3)].append(symbol.group(4))
    return symbols, labels


def clashes(text):
    symbols, labels = placements(text)
    return ([names for names in symbols.values() if len(names) > 1],
            [sorted(nets) for nets in labels.values() if len(nets) > 1])


def test_schematics_are_found():
    assert len(SCHEMATICS) >= 6


@pytest.mark.parametrize("path", SCHEMATICS, ids=lambda p: p.stem)
def test_no_symbol_or_label_shares_a_point(path):
    stacked, shorted = clashes(path.read_text())
    assert not stacked, f"symbols on one point: {stacked}"
    assert not shorted, f"labels on one point: {shorted}"


def test_a_stacked_pair_is_caught():
    text = ("C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MA l=0.4u}\n"
            "C {lab_pin.sym} 20 1430 0 1 {name=l1 lab=c1p1}\n"
            "C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MB l=0.13u}\n"
            "C {lab_pin.sym} 20 1430 0 1 {name=l2 lab=qbu1}\n")
    stacked, shorted = clashes(text)
    assert stacked == [["MA", "MB"]]
    assert shorted == [["c1p1", "qbu1"]]


def test_distinct_points_pass():
    text = ("C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MA l=0.4u}\n"
            "C {lab_pin.sym} 20 1430 0 1 {name=l1 lab=c1p1}\n"
            "C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MB l=0.13u}\n"
            "C {lab_pin.sym} 20 1630 0 1 {name=l2 lab=c1p1}\n")
    assert clashes(text) == ([], [])
