#!/usr/bin/env python3
"""Run the modulator bench by hand at one corner and plot its spectrum."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corners  # noqa: E402
import modulator  # noqa: E402


PROGRESS = re.compile(r"Reference value :\s*([0-9.]+e[-+][0-9][0-9])")
STOP = 1.52e-6


def plot(stream, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = np.abs(np.fft.rfft(stream * np.hanning(stream.size))) ** 2
    power /= power.max()
    freq = np.fft.rfftfreq(stream.size, 1 / 600e6) / 1e6
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(freq, 10 * np.log10(power + 1e-20), lw=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB, tone = 0)")
    axis.set_ylim(-90, 5)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=corners.CORNERS)
    parser.add_argument("--out", default="build/sim")
    args = parser.parse_args()

    workdir = ROOT / args.out / args.corner
    header, cells = corners.prepare(workdir, args.corner)
    (workdir / "run.sp").write_text(modulator.deck(header, cells))
    vdd = corners.vdd(args.corner)

    # ngspice reports its time point as 'Reference value'; show it every 5% of the run
    print(f"simulating 1.5 us of the whole modulator at {args.corner}; this takes 10 to 30 minutes", flush=True)
    start = time.monotonic()
    shown = 0
    with open(workdir / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=workdir, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, env=corners.environment(), text=True)
        for chunk in iter(lambda: process.stdout.read(4096), ""):
            log.write(chunk)
            points = PROGRESS.findall(chunk)
            if points:
                percent = int(100 * float(points[-1]) / STOP)
                if percent >= shown + 5:
                    shown = percent - percent % 5
                    print(f"  {shown}% after {(time.monotonic() - start) / 60:.1f} min", flush=True)
    if process.wait():
        sys.exit(f"ngspice failed; see {workdir / 'ngspice.log'}")
    figures = modulator.measure(workdir / "modulator.dat", vdd)
    stream = figures.pop("stream")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"sim_minutes = {(time.monotonic() - start) / 60:.1f}")
    plot(stream, workdir / "spectrum.png")
    print(f"spectrum: {workdir / 'spectrum.png'}")


if __name__ == "__main__":
    main()
