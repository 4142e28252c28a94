#!/usr/bin/env python3
"""Whole modulator on transistors at one corner: tone gain, paths active and power."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corners  # noqa: E402
from model.ideal import RECORD_FRAMES, TONE_HZ, signal_transfer_db  # noqa: E402
from model.loop import CLOCK_HZ, Loop, PATHS  # noqa: E402
from model.measure import (MeasureError, interleave, latest_change, read_waveforms, sample_decisions,  # noqa: E402
                           tone_gain_db)

DBFS = -6.0
SETTLE = 0.6e-6


def deck(header, netlist):
    title, *body = (ROOT / "benches/modulator.sp").read_text().splitlines()
    includes = [f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/ifdsm.spice'}",
                f".include {corners.STDCELLS}"]
    return "\n".join([title, *includes, *body]) + "\n"


def measure(path, vdd, dbfs=DBFS, start=SETTLE, frames=RECORD_FRAMES):
    names = [f"v(d{i})" for i in range(1, 5)] + [f"v(ph{i})" for i in range(1, 5)] + ["i(vdd)"]
    wave = read_waveforms(path, names)
    t = wave["time"]
    tau = 1 / CLOCK_HZ

    # path i's latch can settle as late as 1.9 ns after ph(i+1) at ss_cold, so read it where its DAC does,
    # at the rise of ph(i+3)
    samples = []
    for i in range(1, PATHS + 1):
        clock = wave[f"v(ph{(i + 2) % PATHS + 1})"]
        samples.append(sample_decisions(t, wave[f"v(d{i})"], clock, vdd / 2, 3 * tau))
    stream = interleave(samples, start, PATHS * frames, tau)

    gain = tone_gain_db(stream, TONE_HZ, CLOCK_HZ, 10 ** (dbfs / 20))
    ideal = signal_transfer_db(Loop(vdd=vdd), dbfs)
    ones = stream.reshape(-1, PATHS).mean(axis=0) * 0.5 + 0.5
    active = int(np.sum((ones >= 0.05) & (ones <= 0.95)))

    window = (t >= start) & (t <= start + frames * PATHS * tau)
    current = -wave["i(vdd)"][window]
    power = vdd * np.trapezoid(current, t[window]) / (t[window][-1] - t[window][0])

    figures = {"gain_error_db": gain - ideal, "tone_gain_db": gain, "ideal_gain_db": ideal,
               "paths_active": active, "power_mw": power * 1e3}

    # latest decision after its comparator's clock, ph(i+1), over the paths that toggle
    stop = start + frames * PATHS * tau
    settle = []
    for i in range(1, PATHS + 1):
        try:
            settle.append(latest_change(t, wave[f"v(d{i})"], wave[f"v(ph{i % PATHS + 1})"], vdd / 2, start, stop))
        except MeasureError:
            pass
    if settle:
        figures["decision_latest_ns"] = max(settle) * 1e9
    figures["stream"] = stream
    return figures


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    (workdir / "run.sp").write_text(deck(header, netlist))

    start = time.monotonic()
    with open(workdir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        sys.exit(f"ngspice failed with exit code {result.returncode}; see {workdir / 'ngspice.log'}")

    try:
        figures = measure(workdir / "modulator.dat", vdd)
    except MeasureError as error:
        sys.exit(f"modulator: {error}")
    figures["sim_minutes"] = minutes
    del figures["stream"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
