# ------------------------------------------------------------------------------
# records.py : test case, synthetic static-case files from a known filter
# ------------------------------------------------------------------------------
"""White samples through a one-pole low-pass, written as the static bench
writes its record, transfer and source include."""

import argparse
import os

import numpy as np

CLOCK = 250e-9

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--out", required=True)
parser.add_argument("--records", type=int, default=8)
parser.add_argument("--points", type=int, default=8192)
parser.add_argument("--settle", type=int, default=1024)
parser.add_argument("--sigma", type=float, default=2e-4)
parser.add_argument("--gain", type=float, default=200.0)
parser.add_argument("--pole-hz", type=float, default=1000.0)
parser.add_argument("--scale", type=float, default=1.0, help="record scale, the density goes as its square")
parser.add_argument("--seed", type=int, default=20)
args = parser.parse_args()

fs = 1 / CLOCK
decay = np.exp(-2 * np.pi * args.pole_hz / fs)
rng = np.random.default_rng(args.seed)
count = args.settle + args.records * args.points
drawn = args.sigma * rng.standard_normal(count)

# one-pole low-pass of DC gain args.gain
output = np.empty(count)
state = 0.0
for index, value in enumerate(drawn):
    state = decay * state + (1 - decay) * args.gain * value
    output[index] = state
output = args.scale * output[args.settle:]
drawn = drawn[args.settle:]

os.makedirs(args.out, exist_ok=True)
time = (args.settle + np.arange(args.records * args.points)) * CLOCK
with open(os.path.join(args.out, "record.txt"), "w") as handle:
    for instant, value, sample in zip(time, output, drawn):
        handle.write(f" {instant:.10e} {value:.10e} {instant:.10e} {sample:.10e} \n")

bin_hz = fs / args.points
grid = (np.arange(48 * 16) + 0.5) * bin_hz / 16
response = args.gain * (1 - decay) / (1 - decay * np.exp(-2j * np.pi * grid / fs))
with open(os.path.join(args.out, "transfer.txt"), "w") as handle:
    for frequency, value in zip(grid, np.abs(response) ** 2):
        handle.write(f" {frequency:.10e} {value:.10e} \n")

with open(os.path.join(args.out, "source.inc"), "w") as handle:
    handle.write("* Input noise source, written by tests/cases/noise/records.py\n")
    handle.write(f".param noise_sigma = {args.sigma:.8g}\n")
    handle.write(f".param noise_density = {2 * args.sigma ** 2 * CLOCK:.8g}\n")
