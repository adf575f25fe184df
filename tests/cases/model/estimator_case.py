# ------------------------------------------------------------------------------
# estimator_case.py : cases of the in-band SNDR estimator
# ------------------------------------------------------------------------------

import sys

import numpy as np

case = sys.argv[1]
sys.path.insert(0, sys.argv[2] if len(sys.argv) > 2 else "model")
from spectrum import SpectrumError, sndr  # noqa: E402

FS = 4e6
POINTS = 8192
BIN = 11
AMPLITUDE = 0.5          # -6.02 dBFS of a record of +-1
RECORDS = 2000


def tone(points=POINTS, bin_index=BIN, phase=0.3):
    n = np.arange(points)
    return AMPLITUDE * np.sin(2.0 * np.pi * bin_index * n / points + phase)


def white_sigma(snr_db, points=POINTS):
    """Noise sigma whose power over the band bins gives snr_db."""
    band = int(np.floor(20e3 / (FS / points))) - max(1, int(np.ceil(20.0 / (FS / points)))) + 1
    in_band_fraction = 2.0 * band / points
    return np.sqrt(AMPLITUDE ** 2 / 2.0 / 10.0 ** (snr_db / 10.0) / in_band_fraction)


def mean_reading(snr_db, seed):
    # mean of the noise-to-signal power over many records, in dB
    rng = np.random.default_rng(seed)
    sigma = white_sigma(snr_db)
    ratios = [10.0 ** (-sndr(tone() + sigma * rng.standard_normal(POINTS), BIN)["sndr_db"] / 10.0)
              for _ in range(RECORDS)]
    return -10.0 * np.log10(np.mean(ratios))


def check(name, value, expected, tolerance):
    if abs(value - expected) > tolerance:
        print(f"FAIL {name}: {value:.3f} dB, expected {expected:.3f} dB within {tolerance:g} dB")
        sys.exit(1)
    print(f"PASS {name}: {value:.3f} dB, expected {expected:.3f} dB within {tolerance:g} dB")


def main():
    # pure tone
    if case == "pure":
        value = sndr(tone(), BIN)["sndr_db"]
        if not value > 140.0:
            print(f"FAIL pure tone reads {value:.2f} dB, not above 140 dB")
            sys.exit(1)
        print(f"PASS pure tone reads {value:.1f} dB")

    # white noise of known power
    elif case in ("white60", "white90"):
        target = float(case[5:])
        check(f"white noise at {target:g} dB, mean of {RECORDS} records", mean_reading(target, int(target)),
              target, 0.1)

    # noise doubled in power
    elif case == "doubled":
        rng = np.random.default_rng(3)
        noise = white_sigma(70.0) * rng.standard_normal(POINTS)
        once = sndr(tone() + noise, BIN)["sndr_db"]
        twice = sndr(tone() + np.sqrt(2.0) * noise, BIN)["sndr_db"]
        check("doubled noise power", once - twice, 10.0 * np.log10(2.0), 0.1)

    # inputs the estimator refuses
    elif case == "off_bin":
        sndr(tone(bin_index=17), BIN)
    elif case == "empty":
        sndr(np.array([]), BIN)
    elif case == "nan":
        record = tone()
        record[100] = np.nan
        sndr(record, BIN)
    else:
        print(f"unknown case {case}")
        sys.exit(2)


try:
    main()
except SpectrumError as error:
    print(f"error: {error}")
    sys.exit(1)
