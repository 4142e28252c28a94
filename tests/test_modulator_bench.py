import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import modulator  # noqa: E402
from model.ideal import RECORD_FRAMES, TONE_HZ  # noqa: E402
from model.loop import CLOCK_HZ, Loop, simulate  # noqa: E402

VDD = 1.2
TAU = 1 / CLOCK_HZ
FRAMES = round(modulator.SETTLE / (4 * TAU)) + RECORD_FRAMES + 2


def write_run(path, decisions, current=-1e-3, offset=0.1e-9):
    """A wrdata file as the bench writes it: 25% phases, latches that follow ph(i+1), a supply current."""
    t = np.arange(0, FRAMES * 4 * TAU, TAU / 20) + offset
    slot = np.floor((t - offset) / TAU).astype(int)
    frame, phase = slot // 4, slot % 4
    columns = [t]
    for i in range(4):
        # d_i[k] appears in the slot after path i's window of frame k and holds until the next one
        k = np.where(phase > i, frame, frame - 1)
        columns.append(np.where(k >= 0, (decisions[np.clip(k, 0, None), i] > 0) * VDD, 0.0))
    for i in range(4):
        inside = (phase == i) & (((t - offset) % TAU) < 0.9 * TAU)
        columns.append(inside * VDD)
    columns.append(np.full_like(t, current))
    names = ["time"] + [f"v(d{i})" for i in range(1, 5)] + [f"v(ph{i})" for i in range(1, 5)] + ["i(vdd)"]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


@pytest.fixture(scope="module")
def ideal():
    return simulate(Loop(), VDD * 10 ** (modulator.DBFS / 20), TONE_HZ, FRAMES)


def test_ideal_stream_reads_zero_error(tmp_path, ideal):
    figures = modulator.measure(write_run(tmp_path / "run.dat", ideal), VDD)
    assert abs(figures["gain_error_db"]) < 0.01
    assert figures["paths_active"] == 4
    assert abs(figures["power_mw"] - 1.2) < 1e-3


def test_swapped_paths_are_seen(tmp_path, ideal):
    figures = modulator.measure(write_run(tmp_path / "run.dat", ideal[:, [0, 2, 1, 3]]), VDD)
    assert figures["gain_error_db"] < -3


def test_stuck_path_is_counted(tmp_path, ideal):
    stuck = ideal.copy()
    stuck[:, 2] = -1
    assert modulator.measure(write_run(tmp_path / "run.dat", stuck), VDD)["paths_active"] == 3


def test_power_has_the_right_scale(tmp_path, ideal):
    figures = modulator.measure(write_run(tmp_path / "run.dat", ideal, current=-2.5e-3), VDD)
    assert abs(figures["power_mw"] - 3.0) < 1e-3


def test_short_record_fails(tmp_path, ideal):
    path = write_run(tmp_path / "run.dat", ideal)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(modulator.MeasureError):
        modulator.measure(path, VDD)
