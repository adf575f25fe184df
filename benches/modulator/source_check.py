#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# source_check.py : trnoise densities against 2 NA^2 T and the Kasdin form
# ------------------------------------------------------------------------------

import sys

import numpy as np

CLOCK = 250e-9
POINTS = 65536
AMPLITUDE = 1e-3
EXPONENT = 0.87
BANDS = ((20.0, 200.0), (200.0, 2e3), (2e3, 20e3), (20e3, 200e3))


def main(folder, records=30):
    window = np.hanning(POINTS)
    white, flicker = [], []
    for run in range(records):
        try:
            data = np.loadtxt(f"{folder}/record{run}.txt", ndmin=2)
        except (OSError, ValueError) as error:
            print(f"error: {folder}/record{run}.txt: {error}", file=sys.stderr)
            return 1
        if data.shape[0] < POINTS + 400 or data.shape[1] != 4:
            print(f"error: {folder}/record{run}.txt is short or garbled", file=sys.stderr)
            return 1
        for column, store in ((1, white), (3, flicker)):
            record = data[400:400 + POINTS, column]
            record = record - record.mean()
            store.append(2.0 * CLOCK * np.abs(np.fft.rfft(record * window)) ** 2 / np.sum(window ** 2))
    frequency = np.arange(POINTS // 2 + 1) / (POINTS * CLOCK)
    white = np.mean(white, axis=0)
    flicker = np.mean(flicker, axis=0)
    expected_white = 2.0 * AMPLITUDE ** 2 * CLOCK
    for low, high in BANDS:
        band = (frequency >= low) & (frequency < high)
        expected_flicker = 2.0 * CLOCK * AMPLITUDE ** 2 / (2.0 * np.pi * frequency[band] * CLOCK) ** EXPONENT
        print(f"{low:>8g} Hz to {high:<8g} Hz  white {np.mean(white[band]) / expected_white:.3f}  "
              f"flicker {np.mean(flicker[band] / expected_flicker):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
