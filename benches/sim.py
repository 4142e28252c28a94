#!/usr/bin/env python3
"""Run the modulator bench by hand at one corner and plot its spectrum."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import modulator  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {
    "tt": ("tt", "typ", "typ", 27, 1.2),
    "ss_cold": ("ss", "wcs", "wcs", -40, 1.08),
    "ff_hot": ("ff", "bcs", "bcs", 85, 1.32),
}
CELLS = ["npf_input", "ota", "npf_second", "comparator", "clkgen"]


def header(corner):
    process, res, cap, temp, vdd = CORNERS[corner]
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n", vdd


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
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--out", default="build/sim")
    args = parser.parse_args()

    workdir = ROOT / args.out / args.corner
    workdir.mkdir(parents=True, exist_ok=True)
    text, vdd = header(args.corner)
    (workdir / "header.spice").write_text(text)
    cells = "".join((ROOT / "build/netlist" / f"{cell}.spice").read_text() for cell in CELLS)
    (workdir / "cells.spice").write_text(cells)
    (workdir / "run.sp").write_text(modulator.deck(workdir / "header.spice", workdir / "cells.spice"))
    (workdir / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text())

    # ngspice shows its progress ('Reference value') on stderr
    print(f"simulating 1.5 us of the whole modulator at {args.corner}; this takes 10 to 30 minutes", flush=True)
    start = time.monotonic()
    with open(workdir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, stdout=log,
                                env=os.environ | {"PDK": "ihp-sg13g2"})
    if result.returncode:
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
