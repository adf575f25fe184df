# ------------------------------------------------------------------------------
# static.py : static noise record referred to the input against .noise
# ------------------------------------------------------------------------------
"""Static noise record of the held integrator against the .noise density."""

import argparse
import re
import sys

import numpy as np
from scipy.signal.windows import blackmanharris

CLOCK = 250e-9
FINE = 16          # transfer grid points per bin
GRID_BINS = 48     # transfer grid span, bins
KERNEL_BINS = 8    # window kernel span each side, bins


class StaticError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_columns(path, columns):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StaticError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise StaticError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise StaticError(f"{path}:{number}: unparsed line: {line.strip()}")
    if not rows:
        raise StaticError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise StaticError(f"{path}: a value is not finite")
    return data


def read_source(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StaticError(f"cannot read {path}: {error.strerror}")
    values = {}
    for name in ("noise_sigma", "noise_density"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise StaticError(f"{path}: expected one .param {name}, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise StaticError(f"{path}: {name} is not a number: {found[0]}")
        if not np.isfinite(value) or value <= 0:
            raise StaticError(f"{path}: {name} is not positive: {found[0]}")
        values[name] = value
    return values


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def kernel(window, offsets):
    """|W(offset)|^2 of the window at offsets in bins."""
    points = len(window)
    n = np.arange(points)
    phase = np.exp(-2j * np.pi * np.outer(offsets, n) / points)
    return np.abs(phase @ window) ** 2


def bin_correlation(window, lag):
    """Correlation of the periodogram of white noise at two bins lag apart."""
    points = len(window)
    power = window ** 2
    rho = np.sum(power * np.exp(-2j * np.pi * lag * np.arange(points) / points)) / np.sum(power)
    return abs(rho) ** 2


def analyse(record, transfer, source, records, points, first_bin, last_bin):
    fs = 1.0 / CLOCK
    bin_hz = fs / points

    # record at the clock instants
    time = record[:, 0]
    if record.shape[0] < records * points:
        raise StaticError(f"record holds {record.shape[0]} samples, {records * points} are needed")
    if not np.array_equal(record[:, 0], record[:, 2]):
        raise StaticError("the two time columns of the record differ")
    steps = np.diff(time[: records * points])
    if np.max(np.abs(steps - CLOCK)) > 1e-6 * CLOCK:
        raise StaticError("the record is not read once a clock")
    output = record[: records * points, 1]
    drawn = record[: records * points, 3]

    # transfer on the fine grid; ngspice prints the ends of the sweep to six
    # digits, so the grid is taken as run
    nominal = (np.arange(GRID_BINS * FINE) + 0.5) * bin_hz / FINE
    if transfer.shape[0] != nominal.size:
        raise StaticError(f"transfer holds {transfer.shape[0]} points, the grid {nominal.size}")
    grid = transfer[:, 0]
    if np.max(np.abs(grid - nominal)) > 1e-4 * bin_hz:
        raise StaticError("transfer frequencies are not those of the grid")
    step = np.mean(np.diff(grid))
    gain_sq = transfer[:, 1]
    if np.any(gain_sq <= 0):
        raise StaticError("transfer has a gain that is not positive")

    # periodogram of each record, one-sided, V^2/Hz
    window = blackmanharris(points, sym=False)
    power = np.sum(window ** 2)
    bins = np.arange(first_bin, last_bin + 1)
    if first_bin < 1 or last_bin > GRID_BINS - KERNEL_BINS or last_bin < first_bin:
        raise StaticError(f"bins {first_bin} to {last_bin} do not fit the transfer grid")
    measured = np.zeros(bins.size)
    for index in range(records):
        segment = output[index * points:(index + 1) * points]
        spectrum = np.fft.rfft(window * segment)
        measured += 2 * np.abs(spectrum[bins]) ** 2 / (fs * power)
    measured /= records

    # expected periodogram for a unit input density: the gain, the hold and
    # the window's kernel around each bin, over both signs of frequency
    signed = np.concatenate((-grid[::-1], grid))
    signed_gain = np.concatenate((gain_sq[::-1], gain_sq))
    hold = np.sinc(signed * CLOCK) ** 2
    expected = np.zeros(bins.size)
    for index, bin_index in enumerate(bins):
        offsets = signed / bin_hz - bin_index
        near = np.abs(offsets) <= KERNEL_BINS
        weights = kernel(window, offsets[near])
        expected[index] = np.sum(signed_gain[near] * hold[near] * weights) * step / (bin_hz * points * power)

    density = np.mean(measured / expected)
    point_density = np.mean(measured / np.interp(bins * bin_hz, grid, gain_sq))

    # scatter of the mean of the referred bins, from the window's correlation
    lags = np.subtract.outer(bins, bins)
    correlation = np.vectorize(lambda lag: bin_correlation(window, lag))(np.arange(bins.size))
    spread = np.sqrt(np.sum(correlation[np.abs(lags)]) / records) / bins.size

    return {
        "static_ratio_db": 10 * np.log10(density / source["noise_density"]),
        "static_point_ratio_db": 10 * np.log10(point_density / source["noise_density"]),
        "static_scatter_db": 10 * np.log10(1 + spread),
        "static_density_nv": 1e9 * np.sqrt(density),
        "noise_density_nv": 1e9 * np.sqrt(source["noise_density"]),
        "drawn_ratio_db": 10 * np.log10(np.mean(drawn ** 2) / source["noise_sigma"] ** 2),
        "static_bins": bins.size * records,
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", required=True)
    parser.add_argument("--transfer", required=True)
    parser.add_argument("--source", required=True)
    parser.add_argument("--records", type=int, default=8)
    parser.add_argument("--points", type=int, default=8192)
    parser.add_argument("--first-bin", type=int, default=2)
    parser.add_argument("--last-bin", type=int, default=40)
    args = parser.parse_args()
    try:
        if args.records < 1 or args.points < 64:
            raise StaticError("records and points must be positive, points at least 64")
        figures = analyse(read_columns(args.record, 4), read_columns(args.transfer, 2),
                          read_source(args.source), args.records, args.points,
                          args.first_bin, args.last_bin)
    except StaticError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
