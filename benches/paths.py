#!/usr/bin/env python3
"""Per-path figures and the matching terms from the paths deck (post script of bench paths)."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, read_waveforms  # noqa: E402

PATHS = 4
TCLK = 1 / 600e6
TFRAME = 4 * TCLK
TSTART = 4e-9
WARMUP = 2
TONE_HZ = 151e6
TONE_FS = 10 ** (-3 / 20)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
PRINTED = ["c1_pf", "a1"] + [f"{dac}_{kind}_{j}" for dac in ("dac1", "dac2") for kind in ("current_ua", "offset_na")
                              for j in range(1, PATHS + 1)]


def crossings(t, v, level, rising):
    above = v > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    x = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + x * (t[index + 1] - t[index])


def integral(t, y, start, stop):
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    return np.trapezoid(np.interp(tt, t, y), tt)


def alternating(x):
    return (x[0] - x[1] + x[2] - x[3]) / 4


# Four identical paths (no mismatch draw) give an exact zero; it is printed as the floor.
FLOOR_DBC = -200.0


def image_dbc(gains):
    """Image at IF - 1 MHz from per-path gains, against the tone."""
    ratio = abs(alternating(gains)) / abs(np.mean(gains))
    return max(20 * np.log10(ratio), FLOOR_DBC) if ratio > 0 else FLOOR_DBC


def residual_dbc(offsets):
    """Tone at the IF from per-path offsets in full-scale units, against a -3 dBFS tone."""
    amplitude = np.hypot(offsets[0] - offsets[2], offsets[1] - offsets[3]) / 2
    return max(20 * np.log10(amplitude / TONE_FS), FLOOR_DBC) if amplitude > 0 else FLOOR_DBC


def frames(wave, vdd):
    """Rising and falling edges of p1 to p4, one row a frame starting with path 1."""
    t = wave["time"]
    rise = [crossings(t, wave[f"v(p{j})"], vdd / 2, True) for j in range(1, PATHS + 1)]
    fall = [crossings(t, wave[f"v(p{j})"], vdd / 2, False) for j in range(1, PATHS + 1)]
    rows = []
    for start in rise[0][rise[0] > TSTART + WARMUP * TFRAME]:
        r = [e[(e >= start) & (e < start + TFRAME)] for e in rise]
        f = [e[(e > start) & (e < start + TFRAME + TCLK)] for e in fall]
        if all(x.size for x in r + f) and start + TFRAME + TCLK < t[-1]:
            rows.append((np.array([x[0] for x in r]), np.array([x[0] for x in f])))
    if len(rows) < 6:
        raise MeasureError(f"only {len(rows)} whole frames of p1 to p4 in the record")
    return rows


def dac_spill(wave, rows, vdd):
    """Share of each DAC's charge that lands after its own window, by regression over the frames."""
    t = wave["time"]
    current = (wave["i(vif1p)"] - wave["i(vif1n)"]) / 2
    charge, decision = [], []
    for rise, fall in rows:
        ends = np.append(rise[1:], rise[0] + TFRAME)
        charge.append([integral(t, current, rise[j], ends[j]) for j in range(PATHS)])
        middle = (rise + fall) / 2
        decision.append([1.0 if np.interp(middle[j], t, wave[f"v(q{j + 1})"]) > vdd / 2 else -1.0
                         for j in range(PATHS)])
    own, spill = np.zeros(PATHS), np.zeros(PATHS)
    for j in range(PATHS):
        q = np.array([charge[k][j] for k in range(1, len(rows))])
        mine = np.array([decision[k][j] for k in range(1, len(rows))])
        previous = np.array([decision[k][j - 1] if j else decision[k - 1][PATHS - 1] for k in range(1, len(rows))])
        basis = np.column_stack([mine, previous, np.ones_like(mine)])
        if np.linalg.matrix_rank(basis) < 3:
            raise MeasureError(f"the decisions of path {j + 1} do not separate its DAC from the previous one")
        (own[j], spill[(j - 1) % PATHS], _), *_ = np.linalg.lstsq(basis, q, rcond=None)
    return own, spill


def switch_charge(wave, rows):
    """Net P-minus-N charge left on each path's held plates per cycle, per side.

    The window runs from just before the path opens to just before it closes again, so every other line's
    swing in between cancels and what is left is the switches' channel charge and their own gate's coupling.
    """
    t = wave["time"]
    net = np.zeros(PATHS)
    for j in range(PATHS):
        side = wave[f"i(vc1p{j + 1})"] - wave[f"i(vc1n{j + 1})"]
        values = [integral(t, side, fall[j] - 0.15e-9, rise[j] + TFRAME - 0.1e-9) / 2 for rise, fall in rows[:-1]]
        net[j] = np.mean(values)
    return net


def comparator_offsets(wave, vdd):
    t = wave["time"]
    offsets = np.zeros(PATHS)
    for j in range(PATHS):
        edges = crossings(t, wave[f"v(ph{(j + 1) % PATHS + 1})"], vdd / 2, True)
        values = np.interp(edges, t, wave[f"v(trk{j + 1})"])
        if values.size < 8:
            raise MeasureError(f"comparator {j + 1} was clocked only {values.size} times")
        tail = values[-2:]
        if np.max(np.abs(tail)) > 0.015:
            raise MeasureError(f"comparator {j + 1} reached {tail[-1] * 1e3:.1f} mV, outside its search range")
        offsets[j] = np.mean(tail)
    return offsets


def enable_widths(wave, rows, vdd):
    """Mean on-time of each DAC's NMOS enable (ph_i) and PMOS enable (enb_i, active low)."""
    t = wave["time"]
    widths = np.zeros(PATHS)
    for j in range(PATHS):
        for name, rising in ((f"v(ph{j + 1})", True), (f"v(xin.enb{j + 1})", False)):
            on = crossings(t, wave[name], vdd / 2, rising)
            off = crossings(t, wave[name], vdd / 2, not rising)
            on = on[(on > rows[0][0][0]) & (on < rows[-1][0][0])]
            widths[j] += np.mean([off[off > u][0] - u for u in on]) / 2
    return widths


def measure(workdir, vdd, printed):
    missing = [name for name in PRINTED if name not in printed]
    if missing:
        raise MeasureError(f"the deck did not print {', '.join(missing)}")
    names = ([f"v(p{j})" for j in range(1, 5)] + [f"v(q{j})" for j in range(1, 5)] + [f"v(ph{j})" for j in range(1, 5)]
             + [f"v(xin.enb{j})" for j in range(1, 5)] + [f"v(trk{j})" for j in range(1, 5)]
             + [f"i(vc1{s}{j})" for s in "pn" for j in range(1, 5)] + ["i(vif1p)", "i(vif1n)"])
    wave = read_waveforms(workdir / "paths.dat", names)
    a1 = printed["a1"]
    current1 = np.array([printed[f"dac1_current_ua_{j}"] for j in range(1, PATHS + 1)])
    offset1 = np.array([printed[f"dac1_offset_na_{j}"] for j in range(1, PATHS + 1)]) * 1e-3
    current2 = np.array([printed[f"dac2_current_ua_{j}"] for j in range(1, PATHS + 1)])
    offset2 = np.array([printed[f"dac2_offset_na_{j}"] for j in range(1, PATHS + 1)]) * 1e-3

    rows = frames(wave, vdd)
    own, spill = dac_spill(wave, rows, vdd)
    weight = own + spill
    spill_share = spill / weight
    switch = switch_charge(wave, rows)
    comparator = comparator_offsets(wave, vdd)
    enable = enable_widths(wave, rows, vdd)

    # timing: window centers against the quarter-frame grid; input share from one closing edge to the next
    rise = np.array([r for r, _ in rows])
    fall = np.array([f for _, f in rows])
    centers = ((rise + fall) / 2 - rise[:, :1] - np.arange(PATHS) * TCLK).mean(axis=0)
    share = ((fall - np.roll(fall, 1, axis=1)) % TFRAME).mean(axis=0)
    dac_time = (1 - spill_share.mean()) * enable / enable.mean() + spill_share.mean()
    timing_gain = (share / share.mean()) / dac_time
    skew = 2 * np.pi * TONE_HZ * alternating(centers)

    # offsets in full-scale units at the input
    dac1 = offset1 / np.mean(current1)
    dac2 = offset2 / np.mean(current2) * 2 / a1
    switches = switch / np.mean(weight)
    comparators = comparator * 4 / (a1 * vdd)

    figures = {}
    for j in range(PATHS):
        n = j + 1
        figures[f"dac1_weight_ppm_{n}"] = 1e6 * (current1[j] / current1.mean() - 1)
        figures[f"dac1_offset_ppm_{n}"] = 1e6 * dac1[j]
        figures[f"dac1_spill_pct_{n}"] = 100 * spill_share[j]
        figures[f"dac2_weight_ppm_{n}"] = 1e6 * (current2[j] / current2.mean() - 1)
        figures[f"dac2_offset_ppm_{n}"] = 1e6 * offset2[j] / np.mean(current2)
        figures[f"switch_charge_ac_{n}"] = switch[j] * 1e18
        figures[f"comparator_offset_mv_{n}"] = comparator[j] * 1e3
        figures[f"window_center_ps_{n}"] = centers[j] * 1e12
        figures[f"window_share_ps_{n}"] = share[j] * 1e12
        figures[f"enable_width_ps_{n}"] = enable[j] * 1e12
    figures["dac1_charge_fc"] = np.mean(weight) * 1e15
    figures["window_alternating_ps"] = alternating(centers) * 1e12
    figures["dac_image_dbc"] = image_dbc(current1)
    figures["dac_residual_dbc"] = residual_dbc(dac1)
    figures["other_residual_dbc"] = residual_dbc(dac2 + switches + comparators)
    figures["timing_image_dbc"] = 10 * np.log10(skew ** 2 + (alternating(timing_gain) / timing_gain.mean()) ** 2)
    return figures


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = workdir / "run.log"
    try:
        if not log.exists():
            raise MeasureError(f"no deck output in {log}")
        figures = measure(workdir, vdd, printed_figures(log.read_text(errors="replace")))
    except MeasureError as error:
        sys.exit(f"paths: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
