"""Bitstream assembly and tone measurement."""

import numpy as np

PATHS = 4


class MeasureError(ValueError):
    pass


def assemble(decisions):
    """Dout[4k + i - 1] = d_i[k] from an array d[k, i - 1] of +-1 decisions."""
    d = np.asarray(decisions, dtype=float)
    if d.ndim != 2 or d.shape[1] != PATHS:
        raise MeasureError(f"decisions must be frames x {PATHS}, got shape {d.shape}")
    if d.shape[0] == 0:
        raise MeasureError("no frames")
    if not np.all(np.isin(d, (-1.0, 1.0))):
        raise MeasureError("decisions must be +1 or -1")
    return d.reshape(-1)


def sine_fit(samples, frequency, rate):
    """Least-squares amplitude and phase of a tone of known frequency, with offset."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 8:
        raise MeasureError("too few samples for a sine fit")
    if not np.all(np.isfinite(x)):
        raise MeasureError("samples are not finite")
    t = np.arange(x.size) / rate
    basis = np.column_stack([np.cos(2 * np.pi * frequency * t), np.sin(2 * np.pi * frequency * t), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(basis, x, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(-b, a))


def tone_gain_db(stream, frequency, rate, amplitude_fs):
    """Fitted tone of a +-1 stream against the input amplitude, both in full-scale units."""
    amplitude, _ = sine_fit(stream, frequency, rate)
    if amplitude <= 0:
        raise MeasureError("no tone in the stream")
    return 20 * np.log10(amplitude / amplitude_fs)


def sample_decisions(time, decision, clock, threshold, window_lag):
    """Decision levels sampled at each rising edge of a clock, tagged with the window time.

    time: common time axis; decision: the latched output (volts); clock: the phase two
    after the path's own (its rising edge comes after the latch has settled);
    window_lag: time from the path's window start to that edge.
    """
    time, decision, clock = (np.asarray(v, dtype=float) for v in (time, decision, clock))
    if not (time.shape == decision.shape == clock.shape) or time.ndim != 1:
        raise MeasureError("waveform columns differ in length")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time axis is not increasing")
    high = clock > threshold
    edges = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if edges.size == 0:
        raise MeasureError("clock never rises")
    values = decision[edges - 1]
    bits = np.where(values > threshold, 1.0, -1.0)
    return time[edges] - window_lag, bits


def latest_change(time, decision, clock, threshold, start, stop):
    """Longest delay from a rising clock edge to the decision's next crossing within one clock period."""
    time, decision, clock = (np.asarray(v, dtype=float) for v in (time, decision, clock))
    if not (time.shape == decision.shape == clock.shape) or time.ndim != 1:
        raise MeasureError("waveform columns differ in length")
    high = clock > threshold
    edges = time[np.flatnonzero(~high[:-1] & high[1:]) + 1]
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges in the window")
    period = np.median(np.diff(edges))
    above = decision > threshold
    changes = time[np.flatnonzero(above[:-1] != above[1:]) + 1]
    delays = [changes[(changes > edge) & (changes < edge + period)] - edge for edge in edges]
    delays = [d[0] for d in delays if d.size]
    if not delays:
        raise MeasureError("the decision never changes in the window")
    return float(max(delays))


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no wrdata header")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if not rows or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has a short or empty row")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    columns = {name: data[:, header.index(name)] for name in ["time", *names]}
    return columns


def interleave(samples, start, count, period):
    """The output stream from per-path (window time, bit) samples.

    samples[i] holds path i + 1's window times and bits. The windows from start on are
    merged in time order, and must run 1, 2, 3, 4, 1, ... one period apart.
    """
    times = np.concatenate([t for t, _ in samples])
    bits = np.concatenate([b for _, b in samples])
    paths = np.concatenate([np.full(len(t), i) for i, (t, _) in enumerate(samples)])
    order = np.argsort(times)
    times, bits, paths = times[order], bits[order], paths[order]
    keep = times >= start
    times, bits, paths = times[keep], bits[keep], paths[keep]
    first = np.flatnonzero(paths == 0)
    if first.size == 0:
        raise MeasureError("no window of path 1 in the record")
    times, bits, paths = (v[first[0]:first[0] + count] for v in (times, bits, paths))
    if times.size < count:
        raise MeasureError(f"only {times.size} of {count} windows in the record")
    if np.any(np.abs(np.diff(times) - period) > 0.25 * period):
        raise MeasureError("windows are not one period apart")
    if np.any((paths[1:] - paths[:-1]) % PATHS != 1):
        raise MeasureError("paths are out of order")
    return bits
