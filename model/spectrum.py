#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spectrum.py : in-band SNDR of a modulator record
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from synthesis import walden_fom

# 4-term Blackman-Harris, periodic form
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
GUARD = 3
FILL_NEIGHBOURS = 3


class SpectrumError(Exception):
    pass


def blackman_harris(points):
    phase = 2.0 * np.pi * np.arange(points) / points
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2.0 * phase) - a3 * np.cos(3.0 * phase)


def band_bins(points, fs, low, high):
    width = fs / points
    first = max(1, int(np.ceil(low / width - 1e-9)))
    last = min(points // 2 - 1, int(np.floor(high / width + 1e-9)))
    if last <= first:
        raise SpectrumError(f"the band {low:g} Hz to {high:g} Hz holds no bin at {points} points")
    return first, last


def sndr(record, bin_index, fs=4e6, low=20.0, high=20e3):
    """In-band SNDR of a record that holds a coherent tone on bin_index.

    The window's kernel spans GUARD bins each side, so a coherent tone lies
    wholly in bin_index +- GUARD and DC in bins 0 .. GUARD. Band bins inside
    either span hold no noise estimate of their own; each takes the mean of
    the nearest FILL_NEIGHBOURS counted bins on either side, since dropping
    them would read white noise 1.2 dB low at 8192 points."""
    record = np.asarray(record, dtype=float)
    points = record.size
    if record.ndim != 1 or points == 0:
        raise SpectrumError("the record is empty")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    first, last = band_bins(points, fs, low, high)
    if bin_index - GUARD <= GUARD or bin_index + GUARD > last or bin_index < first:
        raise SpectrumError(f"tone bin {bin_index} and its guard bins do not lie inside the band "
                            f"(bins {GUARD + 1 + GUARD} to {last - GUARD})")

    power = np.abs(np.fft.rfft(record * blackman_harris(points))) ** 2

    # band split into tone, DC guard and counted bins
    band = np.arange(first, last + 1)
    tone = np.abs(band - bin_index) <= GUARD
    excluded = tone | (band <= GUARD)
    counted = band[~excluded]
    if counted.size < 2 * FILL_NEIGHBOURS:
        raise SpectrumError(f"only {counted.size} band bins are left for the noise")

    # tone on its stated bin
    peak = int(band[np.argmax(np.where(band <= GUARD, -1.0, power[band]))])
    if peak != bin_index:
        raise SpectrumError(f"the largest in-band bin is {peak}, not the stated tone bin {bin_index}")

    signal = float(power[bin_index - GUARD:bin_index + GUARD + 1].sum())
    noise_counted = float(power[counted].sum())

    # fill of the excluded band bins from their counted neighbours
    filled = 0.0
    for k in band[excluded]:
        split = np.searchsorted(counted, k)
        neighbours = np.concatenate((counted[max(0, split - FILL_NEIGHBOURS):split],
                                     counted[split:split + FILL_NEIGHBOURS]))
        filled += float(power[neighbours].mean())
    noise = noise_counted + filled
    if not signal > 0.0 or not noise > 0.0:
        raise SpectrumError("the band holds no signal or no noise")

    # largest spur: the counted bins among the seven about the largest one,
    # since a spur next to a guard span would otherwise take in the tone's
    # own main lobe
    spur_bin = int(counted[np.argmax(power[counted])])
    spur = float(power[counted[np.abs(counted - spur_bin) <= GUARD]].sum())

    return {
        "sndr_db":      10.0 * np.log10(signal / noise),
        "signal":       signal,
        "noise":        noise,
        "noise_filled": filled,
        "spur_dbc":     10.0 * np.log10(spur / signal),
        "spur_hz":      spur_bin * fs / points,
        "band_bins":    int(band.size),
        "counted_bins": int(counted.size),
        "window_power": float(np.sum(blackman_harris(points) ** 2)),
        "points":       points,
    }


def sum_scatter(points, counted):
    """Relative standard deviation of a sum of windowed bins of white
    Gaussian noise, from the correlation of neighbouring bins."""
    window = blackman_harris(points)
    kernel = np.abs(np.fft.fft(window ** 2))
    kernel = kernel / kernel[0]
    counted = np.asarray(counted)
    lags = np.abs(counted[:, None] - counted[None, :])
    return float(np.sqrt(np.sum(kernel[lags] ** 2)) / counted.size)


def write_table(path, record, fs, bin_index, floor_uv, rows_per_decade=60, fullscale=0.9):
    """Spectrum in dBFS a bin, the peak of a full-scale tone at 0 dBFS, in
    log-spaced rows of the mean and the largest bin."""
    record = np.asarray(record, dtype=float)
    points = record.size
    window = blackman_harris(points)
    power = np.abs(np.fft.rfft(record * window)) ** 2 * 4.0 / np.sum(window) ** 2
    bins = np.arange(1, points // 2 + 1)
    decades = np.log10(bins[-1])
    edges = np.unique(np.floor(np.logspace(0.0, decades, int(np.ceil(decades * rows_per_decade)) + 1)
                               + 1e-9).astype(int))
    edges[-1] = bins[-1] + 1

    # a white input density of floor_uv over the band, a bin of it
    variance = (floor_uv * 1e-6 / fullscale) ** 2 / (20e3 - 20.0) * fs / 2.0
    floor = variance * np.sum(window ** 2) * 4.0 / np.sum(window) ** 2
    try:
        with open(path, "w") as handle:
            handle.write("# spectrum of a modulator record, written by model/spectrum.py\n")
            handle.write(f"# points = {points}\n# fs_hz = {fs:.10g}\n# tone_hz = {bin_index * fs / points:.10g}\n")
            handle.write(f"# floor_uv = {floor_uv:g}\n# floor_dbfs = {10.0 * np.log10(floor):.3f}\n")
            handle.write("# frequency_hz bins mean_dbfs peak_dbfs\n")
            for low, high in zip(edges[:-1], edges[1:]):
                group = power[low:high]
                frequency = np.mean(np.arange(low, high)) * fs / points
                handle.write(f"{frequency:.6g} {high - low} {10.0 * np.log10(np.mean(group) + 1e-30):.3f} "
                             f"{10.0 * np.log10(np.max(group) + 1e-30):.3f}\n")
    except OSError as error:
        raise SpectrumError(f"cannot write {path}: {error.strerror}")


def read_stream(path, points, column=1):
    """Bit stream of a wrdata file: one line a clock, the bit in the given
    column (after the time), each exactly +1 or -1."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")
    bits = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            value = float(fields[column])
        except (IndexError, ValueError):
            raise SpectrumError(f"{path} line {number}: unparsed line '{line.strip()}'")
        if abs(abs(value) - 1.0) > 1e-6:
            raise SpectrumError(f"{path} line {number}: {value:g} is not a bit of +1 or -1")
        bits.append(1.0 if value > 0 else -1.0)
    if not bits:
        raise SpectrumError(f"{path} holds no bit")
    if len(bits) != points:
        raise SpectrumError(f"{path} holds {len(bits)} bits, not {points}")
    return np.array(bits)


def main(argv):
    parser = argparse.ArgumentParser(description="In-band SNDR of a modulator bit stream")
    parser.add_argument("--bits", required=True, help="wrdata file, the bit in the second column")
    parser.add_argument("--bin", type=int, required=True, help="tone bin")
    parser.add_argument("--points", type=int, required=True, help="bits the stream must hold")
    parser.add_argument("--fs", type=float, default=4e6)
    parser.add_argument("--power-uw", type=float, help="power of the first integrator, for the Walden FoM")
    parser.add_argument("--above", type=float, help="also the noise from this frequency to the band edge")
    parser.add_argument("--table", help="log-spaced spectrum table to write")
    parser.add_argument("--floor-uv", type=float, default=8.82, help="input noise of the table's floor line")
    args = parser.parse_args(argv)
    if args.power_uw is not None and not args.power_uw > 0:
        parser.error(f"--power-uw must be positive, found {args.power_uw:g}")
    if args.above is not None and not 20.0 < args.above < 20e3:
        parser.error(f"--above must lie inside the band, found {args.above:g}")
    if not args.floor_uv > 0:
        parser.error(f"--floor-uv must be positive, found {args.floor_uv:g}")

    record = read_stream(args.bits, args.points)
    result = sndr(record, args.bin, fs=args.fs)

    # powers against a full-scale sine of amplitude 1 (power 1/2)
    scale = 2.0 / (result["points"] * result["window_power"]) / 0.5
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"signal_dbfs = {10.0 * np.log10(result['signal'] * scale):.3f}")
    print(f"noise_dbfs = {10.0 * np.log10(result['noise'] * scale):.3f}")
    print(f"spur_dbc = {result['spur_dbc']:.3f}")
    print(f"spur_khz = {result['spur_hz'] / 1e3:.4f}")
    print(f"band_bins = {result['band_bins']}")
    print(f"counted_bins = {result['counted_bins']}")
    if args.above is not None:
        above = sndr(record, args.bin, fs=args.fs, low=args.above)
        first, last = band_bins(record.size, args.fs, args.above, 20e3)
        band = np.arange(first, last + 1)
        counted = band[(np.abs(band - args.bin) > GUARD) & (band > GUARD)]
        print(f"noise_above_dbfs = {10.0 * np.log10(above['noise'] * scale):.3f}")
        print(f"noise_above_sigma = {sum_scatter(record.size, counted):.4f}")
    if args.table is not None:
        write_table(args.table, record, args.fs, args.bin, args.floor_uv)
    if args.power_uw is not None:
        enob = (result["sndr_db"] - 1.76) / 6.02
        print(f"enob = {enob:.4f}")
        print(f"fom_fj = {walden_fom(args.power_uw * 1e-6, enob, 20e3) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SpectrumError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
