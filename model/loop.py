"""Ideal sampled-data loop of the four-path bandpass modulator."""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

CLOCK_HZ = 600e6
IF_HZ = 150e6
PATHS = 4


@dataclass(frozen=True)
class Loop:
    vdd: float = 1.2
    rside1: float = 4e3     # Rin and Rf1, each side
    c1: float = 13e-12      # floating, per path
    rside2: float = 8e3     # OTA Ro and Rf2, each side
    c2: float = 6.7e-12
    a1: float = 32.0        # OTA gm*Ro
    tau: float = 1 / CLOCK_HZ

    def window(self, omega):
        """Exact transition of one path's window for a sinusoidal input.

        The state is (v1, v2, u_cos, u_sin, vdac, offset). The input u = Re(U exp(j omega t)) runs
        as an undamped oscillator inside the state, so one matrix exponential covers the
        whole window with no sub-steps.
        """
        k1 = 1 / (2 * self.rside1 * self.c1)
        k2 = 1 / (2 * self.rside2 * self.c2)
        m = np.zeros((6, 6))

        # first resonator: Rin from u, Rf1 from the DAC, both into the floating C1
        m[0, 0] = -2 * k1
        m[0, 2] = k1
        m[0, 4] = k1
        m[0, 5] = k1

        # second resonator: OTA Thevenin a1*v1 behind Ro, Rf2 from the DAC
        m[1, 0] = self.a1 * k2
        m[1, 1] = -2 * k2
        m[1, 4] = k2

        # input oscillator
        m[2, 3] = -omega
        m[3, 2] = omega
        return expm(m * self.tau)


def simulate(loop, amplitude, frequency, frames, phase=0.0, offsets=(0.0, 0.0, 0.0, 0.0)):
    """Path decisions d[k, i] (+1 or -1) of the ideal loop, from rest.

    amplitude is the differential input peak in volts, offsets the input-referred offset
    of each path in volts; path i's window is
    [(4k + i) tau, (4k + i + 1) tau). A decision made from v2 after the window of
    frame k drives both DACs of that path in frame k + 1.
    """
    omega = 2 * np.pi * frequency
    step = loop.window(omega)
    state = np.zeros((PATHS, 2))
    decision = np.ones(PATHS)
    u = amplitude * np.array([np.cos(phase), np.sin(phase)])
    out = np.empty((frames, PATHS))
    for k in range(frames):
        for i in range(PATHS):
            x = np.concatenate([state[i], u, [-loop.vdd * decision[i], offsets[i]]])
            x = step @ x
            state[i] = x[:2]
            u = x[2:4]
        decision = np.where(state[:, 1] >= 0, 1.0, -1.0)
        out[k] = decision
    return out


def stream(loop, dbfs, frequency, frames, phase=0.0):
    """The 600 MS/s output stream of the ideal loop, tone at dbfs of full scale (peak VDD)."""
    amplitude = loop.vdd * 10 ** (dbfs / 20)
    return simulate(loop, amplitude, frequency, frames, phase).reshape(-1)


def spectrum_sndr_db(samples, frequency, band=(IF_HZ - 1e6, IF_HZ + 1e6), rate=CLOCK_HZ, span=3):
    """In-band tone to noise-plus-distortion ratio from a Hann-windowed FFT."""
    x = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft((x - x.mean()) * np.hanning(x.size))) ** 2
    bins = np.fft.rfftfreq(x.size, 1 / rate)
    tone = int(np.argmin(np.abs(bins - frequency)))
    inband = (bins >= band[0]) & (bins <= band[1])
    signal = power[tone - span:tone + span + 1].sum()
    noise = power[inband].sum() - power[tone - span:tone + span + 1][inband[tone - span:tone + span + 1]].sum()
    return 10 * np.log10(signal / noise)
