"""Corner headers and cell netlists for runs by hand, as the sign-off writes them."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = MODELS.parents[2] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ["npf_input", "ota", "npf_second", "comparator", "clkgen"]
CORNERS = {
    "tt": ("tt", "typ", "typ", 27, 1.2),
    "ss_cold": ("ss", "wcs", "wcs", -40, 1.08),
    "ff_hot": ("ff", "bcs", "bcs", 85, 1.32),
}


def vdd(corner):
    return CORNERS[corner][4]


def header(corner):
    process, res, cap, temp, supply = CORNERS[corner]
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={supply}",
    ]) + "\n"


def prepare(workdir, corner):
    """Write header.spice, cells.spice and .spiceinit into workdir."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(header(corner))
    cells = "".join((ROOT / "build/netlist" / f"{cell}.spice").read_text() for cell in CELLS)
    (workdir / "cells.spice").write_text(cells)
    (workdir / ".spiceinit").write_text("set num_threads=1\n" + (MODELS.parent / ".spiceinit").read_text())
    return workdir / "header.spice", workdir / "cells.spice"


def environment():
    return os.environ | {"PDK": "ihp-sg13g2"}
