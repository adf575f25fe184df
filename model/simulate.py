# ------------------------------------------------------------------------------
# simulate.py : DT and FIR-DAC loop simulation
# ------------------------------------------------------------------------------

import numpy as np
from scipy.linalg import expm

from synthesis import ciff_matrices, ct_matrices, lagged_matrices, SynthesisError


def tone(points, osr, bin_index, amplitude):
    n = np.arange(points)
    return amplitude * np.sin(2.0 * np.pi * bin_index * n / points)


def simulate_dt(a_coeffs, g, u, swing=None):
    """DT CIFF modulator with a one-bit quantiser; returns bits and the
    largest state of each integrator."""
    a_mat, b_vec = ciff_matrices(g)
    x = np.zeros(3)
    bits = np.empty(len(u))
    peak = np.zeros(3)
    for n, sample in enumerate(u):
        y = float(np.dot(a_coeffs, x))
        v = 1.0 if y >= 0.0 else -1.0
        bits[n] = v
        x = a_mat @ x + b_vec * (sample - v)
        if swing is not None:
            x = np.clip(x, -swing, swing)
        peak = np.maximum(peak, np.abs(x))
    return bits, peak


def clock_map(g, c):
    """State map over one clock of the CT loop with a constant input:
    x(n+1) = phi x(n) + gamma w(n)."""
    a, b = ct_matrices(g, c)
    big = np.zeros((4, 4))
    big[:3, :3] = a
    big[:3, 3] = b
    e = expm(big)
    return e[:3, :3], e[:3, 3]


def simulate_fir(a_coeffs, g, cc, taps, u, c=(1.0, 1.0, 1.0), swing=None):
    """CT CIFF loop with an M-tap FIR DAC of equal weights and the direct
    compensation path Cc1 .. Cc(M-1) around the quantiser. The input is held
    over each clock. Returns bits and the largest state of each integrator."""
    if len(cc) != taps - 1:
        raise SynthesisError(f"{taps} taps need {taps - 1} compensation coefficients, found {len(cc)}")
    phi, gamma = clock_map(g, c)
    x = np.zeros(3)
    history = np.zeros(taps)
    bits = np.empty(len(u))
    peak = np.zeros(3)
    for n, sample in enumerate(u):
        # the DAC enters the loop filter negated, and so does the direct path
        y = float(np.dot(a_coeffs, x)) - float(np.dot(cc, history[:taps - 1]))
        v = 1.0 if y >= 0.0 else -1.0
        bits[n] = v
        history = np.roll(history, 1)
        history[0] = v
        dac = history.mean()
        x = phi @ x + gamma * (sample - dac)
        if swing is not None:
            x = np.clip(x, -swing, swing)
        peak = np.maximum(peak, np.abs(x))
    return bits, peak


def simulate_loop(a_coeffs, g, cc, taps, u, c, lag=0.0, swing=None, hold=0):
    """The loop of the modulator bench: CIFF with the FIR DAC and direct path,
    the first integrator lagged, x2 and x3 held at the swing limit. For the
    first hold clocks the first tap toggles, the input is off and x2 and x3
    hold still, as in the bench's start. Returns the bits after the hold and
    the largest state of each integrator over them."""
    if len(cc) != taps - 1:
        raise SynthesisError(f"{taps} taps need {taps - 1} compensation coefficients, found {len(cc)}")
    a, b, out = lagged_matrices(c, g, lag)
    big = np.zeros((len(b) + 1, len(b) + 1))
    big[:len(b), :len(b)] = a
    big[:len(b), len(b)] = b
    e = expm(big)
    phi, gamma = e[:len(b), :len(b)], e[:len(b), len(b)]

    # held start: only the first integrator runs
    a_held = a.copy()
    a_held[out[1]:, :] = 0.0
    big[:len(b), :len(b)] = a_held
    e = expm(big)
    phi_held, gamma_held = e[:len(b), :len(b)], e[:len(b), len(b)]

    x = np.zeros(len(b))
    history = np.array([(-1.0) ** k for k in range(taps)])
    for _ in range(hold):
        history = np.roll(history, 1)
        history[0] = -history[1]
        x = phi_held @ x - gamma_held * history.mean()

    bits = np.empty(len(u))
    peak = np.zeros(3)
    for n, sample in enumerate(u):
        y = float(np.dot(a_coeffs, x[out])) - float(np.dot(cc, history[:taps - 1]))
        v = 1.0 if y >= 0.0 else -1.0
        bits[n] = v
        history = np.roll(history, 1)
        history[0] = v
        x = phi @ x + gamma * (sample - history.mean())
        if swing is not None:
            for k in (1, 2):
                x[out[k]] = min(max(x[out[k]], -swing), swing)
        peak = np.maximum(peak, np.abs(x[out]))
    return bits, peak
