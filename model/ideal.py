"""Ideal signal transfer and SQNR of the nominal loop.

The modulator bench compares its transistor-level tone gain with the first figure, so the
stimulus and record here are the bench's: -6 dBFS at 151 MHz from rest, 0.5 us to settle,
then 600 output samples.
"""

import argparse

import numpy as np

from model.loop import CLOCK_HZ, Loop, spectrum_sndr_db, stream
from model.measure import tone_gain_db

TONE_HZ = 151e6
SETTLE_FRAMES = 75      # 0.5 us
RECORD_FRAMES = 150     # 1 us, 600 samples


def signal_transfer_db(loop=Loop(), dbfs=-6.0):
    out = stream(loop, dbfs, TONE_HZ, SETTLE_FRAMES + RECORD_FRAMES)
    return tone_gain_db(out[4 * SETTLE_FRAMES:], TONE_HZ, CLOCK_HZ, 10 ** (dbfs / 20))


def sqnr_db(loop=Loop(), dbfs=-3.0, frames=8192):
    # tone on an FFT bin next to 151 MHz
    samples = 4 * frames
    frequency = round(TONE_HZ * samples / CLOCK_HZ) / samples * CLOCK_HZ
    out = stream(loop, dbfs, frequency, frames + SETTLE_FRAMES)[4 * SETTLE_FRAMES:]
    return spectrum_sndr_db(out, frequency)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()
    loop = Loop(vdd=args.vdd)
    print(f"ideal_stf_db = {signal_transfer_db(loop):.4f}")
    print(f"sqnr_db = {sqnr_db(loop):.2f}")


if __name__ == "__main__":
    main()
