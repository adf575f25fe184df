# ------------------------------------------------------------------------------
# hand_case.py : hand-worked checks of the loop synthesis
# ------------------------------------------------------------------------------

import sys

import numpy as np

sys.path.insert(0, "model")
from synthesis import (synthesize_ntf, evaluate, nrz_equivalents, fir_feedforward,  # noqa: E402
                       walden_fom, input_resistor, integrator_cap, compensation, fir_with_lag, fit_lag,
                       SynthesisError)

failures = []


def near(name, value, expected, tolerance):
    if abs(value - expected) > tolerance:
        failures.append(f"{name}: {value:.8g}, expected {expected:.8g}")


# NTF of order 3 at OSR 100 with optimised zeros
zeros, poles = synthesize_ntf(3, 100.0, 1.5)
near("NTF at z = infinity", abs(evaluate(zeros, poles, 1e9)), 1.0, 1e-6)
near("NTF at DC", abs(evaluate(zeros, poles, 1.0)), 0.0, 1e-12)
near("NTF at z = -1", abs(evaluate(zeros, poles, -1.0)), 1.5, 1e-9)
angles = sorted(np.angle(zeros))
edge = np.pi / 100.0
near("lower zero", angles[0], -np.sqrt(0.6) * edge, 1e-12)
near("zero at DC", angles[1], 0.0, 1e-12)
near("upper zero", angles[2], np.sqrt(0.6) * edge, 1e-12)
for q in zeros:
    near("zero radius", abs(q), 1.0, 1e-12)
for p in poles:
    if not abs(p) < 1.0:
        failures.append(f"pole {p} outside the unit circle")

# NRZ equivalents of the reference's Table 3 and the FIR moments, by hand
a_ct = nrz_equivalents([0.7997, 0.2881, 0.0440])
near("CT a1", a_ct[0], 0.7997 - 0.2881 / 2 + 0.0440 / 3, 1e-12)
near("CT a2", a_ct[1], 0.2881 - 0.0440, 1e-12)
a_fir = fir_feedforward([0.6703, 0.2441, 0.0439], 6)
near("FIR a'1", a_fir[0], 0.6703 + 0.2441 * 2.5 + 0.0439 * 20 / 12, 1e-12)
near("FIR a'2", a_fir[1], 0.2441 + 0.0439 * 2.5, 1e-12)

# figure of merit, noise budget and cap1 by hand
near("FoM, fJ", walden_fom(40.02e-6, 13.37, 20e3) * 1e15, 40.02e-6 / (2 ** 13.37 * 40e3) * 1e15, 1e-9)
near("FoM against 94.50 fJ", walden_fom(40.02e-6, 13.37, 20e3) * 1e15, 94.50, 0.01)
r1 = input_resistor(8.8191, 3.5630, 20e3)
near("R1", r1, (8.8191e-6 ** 2 - 3.5630e-6 ** 2) / (16 * 1.380649e-23 * 300 * 20e3), 1e-6)
near("cap1, pF", integrator_cap(0.3333, 4e6, 49.10e3) * 1e12, 1e12 / (0.3333 * 4e6 * 49.10e3), 1e-9)

# one-pole fit of the integrator: 45 deg of lag at 2 MHz is a pole at 2 MHz
c1, lag = fit_lag(200e3, 45.0, 2e6, 4e6)
near("lag, clocks", lag, 4e6 / (2 * np.pi * 2e6), 1e-12)
near("c1 of the fit", c1, 2 * np.pi * 200e3 * np.sqrt(1 + 0.1 ** 2) / 4e6, 1e-12)
h_fu = c1 * 4e6 / (1j * 2 * np.pi * 200e3 * (1 + 1j * 2 * np.pi * 200e3 * lag / 4e6))
near("|H| at fu", abs(h_fu), 1.0, 1e-12)
h_2mhz = -c1 * 4e6 / (1j * 2 * np.pi * 2e6 * (1 + 1j * 2 * np.pi * 2e6 * lag / 4e6))
near("phase at 2 MHz", np.degrees(np.angle(h_2mhz)), 45.0, 1e-9)
try:
    fit_lag(200e3, 95.0, 2e6, 4e6)
    failures.append("a phase lead of 5 deg was fitted as a lag")
except SynthesisError:
    pass

# with no lag and no resonator the fit gives the moments and Table 22's method
a_lag, cc_lag, tail_lag = fir_with_lag([0.6703, 0.2441, 0.0439], 0.0, 6, 0.0)
for k in range(3):
    near(f"FIR a'{k + 1} with no lag", a_lag[k], a_fir[k], 1e-9)
cc_ref, _ = compensation([0.6703, 0.2441, 0.0439], a_fir, 0.0, 6)
for k in range(5):
    near(f"Cc{k + 1} with no lag", cc_lag[k], cc_ref[k], 1e-9)
near("tail with no lag", tail_lag, 0.0, 1e-9)

if failures:
    for line in failures:
        print(f"FAIL hand case: {line}")
    sys.exit(1)
print("PASS hand case: NTF, equivalents, FIR moments, lag fit, FoM, R1 and cap1")
