#!/usr/bin/env python3
"""Run the modulator deck by hand at one corner: the bench's case, long records, overload and a late clock."""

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
from model.ideal import SETTLE_FRAMES, TONE_HZ  # noqa: E402
from model.loop import CLOCK_HZ, Loop, spectrum_sndr_db, stream as ideal_stream  # noqa: E402

PROGRESS = re.compile(r"Reference value :\s*([0-9.]+e[-+][0-9][0-9])")


def plot(stream, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = np.abs(np.fft.rfft(stream * np.hanning(stream.size))) ** 2
    power /= power.max()
    freq = np.fft.rfftfreq(stream.size, 1 / CLOCK_HZ) / 1e6
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(freq, 10 * np.log10(power + 1e-20), lw=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB, tone = 0)")
    axis.set_ylim(-110, 5)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=100)


def edit(deck, old, new):
    if old not in deck:
        sys.exit(f"the modulator deck has no '{old}' to change")
    return deck.replace(old, new)


def stimulus(deck, args, vdd):
    # each side carries half the differential peak; full scale is a differential peak of VDD
    amplitude = vdd / 2 * 10 ** (args.dbfs / 20)
    if args.burst_dbfs is not None:
        burst = vdd / 2 * 10 ** (args.burst_dbfs / 20)
        stop = args.burst_start + args.burst_length
        amplitude = f"(time >= {args.burst_start:g} && time < {stop:g} ? {burst:g} : {amplitude:g})"
    for side, sign in (("sp", "+"), ("sn", "-")):
        old = f"B{side} {side} 0 v=v(vdd)/2 {sign} {{vdd*0.2505936}}*sin(2*pi*151e6*time)"
        deck = edit(deck, old, f"B{side} {side} 0 v=v(vdd)/2 {sign} {amplitude}*sin(2*pi*151e6*time)")
    deck = edit(deck, "pulse(0 {vdd} 50n ", f"pulse(0 {{vdd}} {args.clock_delay:g} ")
    deck = edit(deck, ".tran 100p 1.62u", f".tran 100p {args.stop:g}")
    if args.reltol:
        deck = edit(deck, ".save ", f".options method=gear reltol={args.reltol:g}\n.save ")
    return deck


# Diagnosis only, never the product: the gates of one resonator's path and Kelvin switches driven at 1.3 VDD from
# an ideal source, in a copy of the top level written into the run folder
BOOSTED = {"input": "Xin vinp vinn if1p if1n sen1p sen1n p1 p2 p3 p4",
           "second": "Xsec if2p if2n c2p1 c2n1 c2p2 c2n2 c2p3 c2n3 c2p4 c2n4 p1 p2 p3 p4"}


def boost(deck, which, workdir):
    top = (ROOT / "spice/ifdsm.spice").read_text()
    line = BOOSTED[which]
    if line not in top:
        sys.exit(f"the top level has no '{line}' to boost")
    sources = "\n".join(f"Bpb{j} pb{j} vss v=1.3*v(p{j})" for j in range(1, 5))
    top = top.replace(line, line.replace("p1 p2 p3 p4", "pb1 pb2 pb3 pb4"))
    top = edit(top, ".ends ifdsm", sources + "\n.ends ifdsm")
    copy = workdir / "ifdsm_boosted.spice"
    copy.write_text(top)
    return edit(deck, str(ROOT / "spice/ifdsm.spice"), str(copy))


def describe():
    """The commit the run simulates, taken when it starts."""
    return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=[*corners.CORNERS, *corners.CORNERS_CROSSED])
    parser.add_argument("--name", default=None, help="run name; default: the corner")
    parser.add_argument("--out", default="build/sim")
    parser.add_argument("--dbfs", type=float, default=modulator.DBFS)
    parser.add_argument("--start", type=float, default=modulator.SETTLE, help="record start (s)")
    parser.add_argument("--frames", type=int, default=150, help="frames recorded")
    parser.add_argument("--stop", type=float, default=1.62e-6)
    parser.add_argument("--clock-delay", type=float, default=50e-9)
    parser.add_argument("--reltol", type=float, default=None)
    parser.add_argument("--burst-dbfs", type=float, default=None)
    parser.add_argument("--burst-start", type=float, default=0.6e-6)
    parser.add_argument("--burst-length", type=float, default=0.2e-6)
    parser.add_argument("--schematic", action="store_true", help="the drawn cells from their schematics")
    parser.add_argument("--boost", choices=sorted(BOOSTED), default=None,
                        help="diagnosis: drive one resonator's switch gates at 1.3 VDD (not the product)")
    parser.add_argument("--png", default=None, help="spectrum plot; default: in the run folder")
    parser.add_argument("--record", default=None, help="folder for NAME.md and NAME.png, the run's record")
    parser.add_argument("--dat", default=None, help="measure and plot this modulator.dat instead of simulating")
    args = parser.parse_args()
    commit = describe()

    name = args.name or args.corner
    workdir = ROOT / args.out / name
    vdd = corners.vdd(args.corner)
    start = time.monotonic()
    if args.dat:
        workdir.mkdir(parents=True, exist_ok=True)
        report(Path(args.dat), workdir, name, args, vdd, start, commit)
        return
    header, cells = corners.prepare(workdir, args.corner, drawn=not args.schematic)
    deck = stimulus(modulator.deck(header, cells), args, vdd)
    if args.boost:
        deck = boost(deck, args.boost, workdir)
    (workdir / "run.sp").write_text(deck)

    # ngspice reports its time point as 'Reference value'; show it every 5% of the run
    print(f"simulating {args.stop * 1e6:.2f} us of the whole modulator at {args.corner} ({name})", flush=True)
    shown = 0
    with open(workdir / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=workdir, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, env=corners.environment(), text=True)
        for chunk in iter(lambda: process.stdout.read(4096), ""):
            log.write(chunk)
            points = PROGRESS.findall(chunk)
            if points:
                percent = int(100 * float(points[-1]) / args.stop)
                if percent >= shown + 5:
                    shown = percent - percent % 5
                    print(f"  {shown}% after {(time.monotonic() - start) / 60:.1f} min", flush=True)
    if process.wait():
        sys.exit(f"ngspice failed; see {workdir / 'ngspice.log'}")
    report(workdir / "modulator.dat", workdir, name, args, vdd, start, commit)


def report(dat, workdir, name, args, vdd, start, commit):
    figures = modulator.measure(dat, vdd, args.dbfs, args.start, args.frames)
    stream = figures.pop("stream")
    if args.frames >= 600:
        figures["sndr_db"] = spectrum_sndr_db(stream, TONE_HZ)
        ideal = ideal_stream(Loop(vdd=vdd), args.dbfs, TONE_HZ, SETTLE_FRAMES + args.frames)
        figures["ideal_sndr_db"] = spectrum_sndr_db(ideal[4 * SETTLE_FRAMES:], TONE_HZ)
    if not args.dat:
        figures["sim_minutes"] = (time.monotonic() - start) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    png = Path(args.png) if args.png else workdir / "spectrum.png"
    if args.record:
        png = ROOT / args.record / f"{name}.png"
        png.parent.mkdir(parents=True, exist_ok=True)
    plot(stream, png, f"run {name}: {args.corner}, {args.dbfs:g} dBFS, {stream.size} samples (transistors)")
    print(f"spectrum: {png}")
    if args.record:
        record(ROOT / args.record / f"{name}.md", name, args, figures, png, commit)


def record(path, name, args, figures, png, commit):
    command = " ".join(sys.argv[1:])
    lines = [f"# Run {name}", "",
             f"Written by benches/sim.py ({command}) on the circuit of commit {commit}. Whole modulator on",
             ("transistors, every cell from its schematic" if args.schematic else
              "transistors, the drawn cells from their extraction with joined fingers") + ", at the corner's nominal devices.",
             "",
             "| Figure | Value |", "|---|---|"]
    lines += [f"| {key} | {value:.4g} |" if isinstance(value, float) else f"| {key} | {value} |"
              for key, value in figures.items()]
    lines += ["", f"![Output spectrum, run {name}]({png.name})", ""]
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
