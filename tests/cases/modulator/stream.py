# ------------------------------------------------------------------------------
# stream.py : bit streams for the spectrum script's cases
# ------------------------------------------------------------------------------
# usage: stream.py OUT_DIR
# good.txt is the loop model's stream of 8192 clocks with the tone on bin 11,
# in the three columns of the bench (time, bit, draw); the others are copies
# with one defect each.

import os
import sys

import numpy as np

sys.path.insert(0, "model")
from simulate import simulate_loop  # noqa: E402

out = sys.argv[1]
os.makedirs(out, exist_ok=True)

# constants of the bench
params = {}
with open("benches/modulator/loop_constants.inc") as handle:
    for line in handle:
        fields = line.split()
        if len(fields) == 4 and fields[0] == ".param":
            params[fields[1]] = float(fields[3])
a = [params["a1_loop"], params["a2_loop"], params["a3_loop"]]
cc = [params[f"cc{k}_loop"] for k in range(1, 6)]
c = (params["c1_loop"], params["c2_loop"], params["c3_loop"])
points = 8192
u = 0.5 * np.sin(2.0 * np.pi * 11 * np.arange(points) / points)
bits, _ = simulate_loop(a, params["g_loop"], cc, 6, u, c, swing=params["swing_loop"], hold=240)

lines = [f"{(n + 0.25) * 250e-9:.10e} {bit:+.10e} 0.0000000000e+00" for n, bit in enumerate(bits)]


def write(name, body):
    with open(os.path.join(out, name), "w") as handle:
        handle.write("\n".join(body) + ("\n" if body else ""))


write("good.txt", lines)
write("empty.txt", [])
write("truncated.txt", lines[:8000])
write("garbled.txt", lines[:100] + ["1.0e-04 x 0.0"] + lines[101:])
write("not_a_bit.txt", lines[:200] + [f"{200.25 * 250e-9:.10e} 5.0000000000e-01 0.0"] + lines[201:])
write("short_line.txt", lines[:300] + [f"{300.25 * 250e-9:.10e}"] + lines[301:])

# dithered.txt: 65536 clocks of sign(0.5 sin + d), d uniform in -1 to 1, with
# the tone on bin 86. Each bit has mean 0.5 sin and an error of variance
# 1 - 0.25 sin^2, white, 0.875 on average.
rng = np.random.default_rng(86)
points = 65536
u = 0.5 * np.sin(2.0 * np.pi * 86 * np.arange(points) / points)
dithered = np.where(u + rng.uniform(-1.0, 1.0, points) >= 0.0, 1.0, -1.0)
write("dithered.txt", [f"{(n + 0.25) * 250e-9:.10e} {bit:+.10e} 0.0000000000e+00" for n, bit in enumerate(dithered)])
