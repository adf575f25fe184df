#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# compare.py : modulator bench run against the Python loop
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
from loop import AS_BUILT, PHASE_FREQUENCY  # noqa: E402
from simulate import simulate_loop  # noqa: E402
from spectrum import SpectrumError, read_stream, sndr  # noqa: E402
from synthesis import SynthesisError, fit_lag  # noqa: E402

FULL_SCALE = 0.9
HOLD = 240
DISCARD = 256
TAPS = 6


class CompareError(Exception):
    pass


def read_params(path):
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}")
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0] == ".param" and fields[2] == "=":
            try:
                values[fields[1]] = float(fields[3])
            except ValueError:
                raise CompareError(f"{path}: unparsed line '{line}'")
    return values


def read_figure(path, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise CompareError(f"{path} holds {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise CompareError(f"{name} is not a number in {path}: '{found[0]}'")


def main(argv):
    parser = argparse.ArgumentParser(description="SNDR of a modulator run against the Python loop")
    parser.add_argument("--run", required=True, help="run folder of benches/modulator/run.sh")
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--bin", type=int, required=True)
    first = parser.add_mutually_exclusive_group(required=True)
    first.add_argument("--c1", type=float, help="first integrator's gain a clock, with no lag")
    first.add_argument("--corner", choices=sorted(AS_BUILT),
                       help="first integrator's gain and lag fitted to the extracted integrator at this corner")
    parser.add_argument("--level", type=float, default=-6.0206, help="tone level in dBFS")
    parser.add_argument("--constants", default=os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                            "loop_constants.inc"))
    parser.add_argument("--shifts", type=int, default=16,
                        help="start phases of the model's tone, a fraction of a clock apart")
    parser.add_argument("--draws", action="store_true", help="add the run's noise draws to the model's input")
    parser.add_argument("--tolerance", type=float, default=1.0, help="dB")
    args = parser.parse_args(argv)
    if args.shifts < 1:
        parser.error(f"--shifts must be at least 1, found {args.shifts}")
    if not args.level <= 6.0:
        parser.error(f"--level must be at most 6 dBFS, found {args.level:g}")

    params = read_params(args.constants)
    needed = ["a1_loop", "a2_loop", "a3_loop", "c2_loop", "c3_loop", "g_loop", "swing_loop"] + \
             [f"cc{k}_loop" for k in range(1, TAPS)]
    missing = [name for name in needed if name not in params]
    if missing:
        raise CompareError(f"{args.constants} lacks {' '.join(missing)}")
    k_rc = read_figure(os.path.join(args.run, "modulator.log"), "k_rc")

    # the run's bit stream, and its draws in full scales
    bits_file = os.path.join(args.run, "bits.txt")
    bench = sndr(read_stream(bits_file, args.points), args.bin)["sndr_db"]
    draws = np.zeros(DISCARD + args.points)
    if args.draws:
        columns = np.loadtxt(bits_file, ndmin=2)
        if columns.shape != (args.points, 3):
            raise CompareError(f"{bits_file} holds no draws column")
        draws[DISCARD:] = columns[:, 2] / FULL_SCALE

    # the model with the same constants and passives, over start phases
    a = [params["a1_loop"], params["a2_loop"], params["a3_loop"]]
    cc = [params[f"cc{k}_loop"] for k in range(1, TAPS)]
    if args.corner is None:
        c1, lag = args.c1, 0.0
    else:
        fu_khz, phase, _ = AS_BUILT[args.corner]
        c1, lag = fit_lag(fu_khz * 1e3, phase, PHASE_FREQUENCY, 4e6)
    c = (c1, params["c2_loop"] * k_rc, params["c3_loop"] * k_rc)
    amplitude = 10.0 ** (args.level / 20.0)
    clocks = np.arange(DISCARD + args.points)
    model = []
    for shift in np.arange(args.shifts) / args.shifts:
        u = amplitude * np.sin(2.0 * np.pi * args.bin * (clocks + 0.5 + shift) / args.points) + draws
        bits, _ = simulate_loop(a, params["g_loop"] * k_rc, cc, TAPS, u, c, lag=lag,
                                swing=params["swing_loop"], hold=HOLD)
        model.append(sndr(bits[DISCARD:], args.bin)["sndr_db"])
    mean = float(np.mean(model))
    difference = bench - mean

    print(f"bench_db = {bench:.3f}")
    print(f"model_mean_db = {mean:.3f}")
    print(f"model_sigma_db = {float(np.std(model)):.3f}")
    print(f"model_least_db = {min(model):.3f}")
    print(f"model_greatest_db = {max(model):.3f}")
    print(f"difference_db = {difference:+.3f}")
    if abs(difference) > args.tolerance:
        print(f"FAIL compare: the bench reads {difference:+.3f} dB from the model's mean, "
              f"beyond {args.tolerance:g} dB")
        return 1
    print(f"PASS compare: the bench reads {difference:+.3f} dB from the model's mean, "
          f"within {args.tolerance:g} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CompareError, SpectrumError, SynthesisError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
