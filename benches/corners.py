"""Corner headers and cell netlists for runs by hand, as the sign-off writes them."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = MODELS.parents[2] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ["npf_input", "ota", "npf_second", "comparator", "clkgen", "sequencer"]
DRAWN = ["npf_input", "ota"]


def _corners(path):
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / path).read_text())["corner"]}


# the locked corners, then the crossings that only hand runs use
CORNERS = _corners("signoff/ifdsm.limits.toml")
CORNERS_CROSSED = _corners("benches/crossed_corners.toml")


def vdd(corner):
    return (CORNERS | CORNERS_CROSSED)[corner]["vdd"]


def header(corner):
    entry = (CORNERS | CORNERS_CROSSED)[corner]
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{entry['process']}",
        f".lib {MODELS}/cornerRES.lib res_{entry.get('res', 'typ')}",
        f".lib {MODELS}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]) + "\n"


def netlist(cell, drawn=True):
    """The drawn cells' extraction with joined fingers (make merged), as the sign-off simulates them."""
    path = ROOT / ("build/merged" if drawn and cell in DRAWN else "build/netlist") / f"{cell}.spice"
    if not path.exists():
        raise SystemExit(f"{path} is missing; run make netlists merged")
    return path.read_text()


def prepare(workdir, corner, drawn=True):
    """Write header.spice, cells.spice and .spiceinit into workdir."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(header(corner))
    cells = "".join(netlist(cell, drawn) for cell in CELLS)
    (workdir / "cells.spice").write_text(cells)
    (workdir / ".spiceinit").write_text("set num_threads=1\n" + (MODELS.parent / ".spiceinit").read_text())
    return workdir / "header.spice", workdir / "cells.spice"


def environment():
    return os.environ | {"PDK": "ihp-sg13g2"}
