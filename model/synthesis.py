# ------------------------------------------------------------------------------
# synthesis.py : NTF, CIFF loop, CT and FIR-DAC coefficients
# ------------------------------------------------------------------------------

import numpy as np
from scipy.linalg import expm


class SynthesisError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Noise transfer function
# ------------------------------------------------------------------------------

# Optimal zero positions of a lowpass NTF, as fractions of the band edge,
# for the orders handled here
OPTIMAL_ZEROS = {
    1: [0.0],
    2: [np.sqrt(1.0 / 3.0)],
    3: [np.sqrt(3.0 / 5.0), 0.0],
}


def ntf_zeros(order, osr, optimise=True):
    if order not in OPTIMAL_ZEROS:
        raise SynthesisError(f"order {order} is not handled (1, 2 or 3)")
    if not osr > 0:
        raise SynthesisError(f"the oversampling ratio must be positive, found {osr}")
    if not optimise:
        return np.ones(order, dtype=complex)
    zeros = []
    for fraction in OPTIMAL_ZEROS[order]:
        angle = fraction * np.pi / osr
        if fraction == 0.0:
            zeros.append(1.0 + 0j)
        else:
            zeros.extend([np.exp(1j * angle), np.exp(-1j * angle)])
    return np.array(zeros)


def evaluate(zeros, poles, z):
    z = np.asarray(z, dtype=complex)
    num = np.ones_like(z)
    den = np.ones_like(z)
    for q in zeros:
        num = num * (z - q)
    for p in poles:
        den = den * (z - p)
    return num / den


def ntf_poles(zeros, order, h_inf, iterations=100):
    """Poles of a maximally flat lowpass NTF whose gain at z = -1 is h_inf,
    found by the secant search on the pole radius of the classic method."""
    if not h_inf > 1.0:
        raise SynthesisError(f"the out-of-band gain must exceed 1, found {h_inf}")
    x = 0.3 ** (order - 1)
    previous = None
    step = None
    for count in range(iterations):
        me2 = -0.5 * x ** (2.0 / order)
        w = (2.0 * np.arange(1, order + 1) - 1.0) * np.pi / order
        mb2 = 1.0 + me2 * np.exp(1j * w)
        poles = mb2 - np.sqrt(mb2 ** 2 - 1.0)
        outside = np.abs(poles) > 1.0
        poles[outside] = 1.0 / poles[outside]
        f = np.real(evaluate(zeros, poles, -1.0)) - h_inf
        if count == 0:
            step = -f / 100.0
        else:
            step = -f * step / (f - previous)
        x = x + step if x + step > 0 else x * 0.1
        previous = f
        if abs(f) < 1e-10 or abs(step) < 1e-10:
            return np.sort_complex(poles)
        if x > 1e6:
            break
    raise SynthesisError("the pole search for the out-of-band gain did not converge")


def synthesize_ntf(order, osr, h_inf, optimise=True):
    zeros = ntf_zeros(order, osr, optimise)
    poles = ntf_poles(zeros, order, h_inf)
    return zeros, poles


# ------------------------------------------------------------------------------
# CIFF loop in discrete time
# ------------------------------------------------------------------------------

# Delaying integrators x1 -> x2 -> x3, the resonator g from x3 back into the
# input of x2, feedback v into x1 and feedforward a1..a3 to the quantiser.
# With g = 0 the loop filter is the cascade of the first reference document
# (section 3.1.2.1, eq. 3.9). The delaying resonator puts its poles at
# 1 +- j sqrt(g), 3e-4 outside the unit circle for the g of this loop, so
# the realisation matches the NTF by least squares within a stated misfit.

def ciff_matrices(g, c=(1.0, 1.0, 1.0)):
    c1, c2, c3 = c
    a = np.array([[1.0, 0.0, 0.0],
                  [c2, 1.0, -g],
                  [0.0, c3, 1.0]])
    b = np.array([c1, 0.0, 0.0])
    return a, b


def ciff_loop_response(a_coeffs, g, count, c=(1.0, 1.0, 1.0)):
    """Impulse response of the loop filter from v to the quantiser input,
    samples 1 .. count, sign such that the NTF is 1 / (1 + L)."""
    a, b = ciff_matrices(g, c)
    state = b.copy()
    out = []
    for _ in range(count):
        out.append(float(np.dot(a_coeffs, state)))
        state = a @ state
    return np.array(out)


def realize_ciff(zeros, poles, tolerance=1e-3):
    """Feedforward a1..a3 and resonator g of a third-order CIFF loop that
    realises NTF = zeros / poles. Returns the coefficients, g and the
    misfit of 1/NTF - 1 on the matching points."""
    if len(zeros) != 3 or len(poles) != 3:
        raise SynthesisError("the CIFF realisation handles order 3")
    complex_zeros = [q for q in zeros if abs(q.imag) > 1e-12]
    angle = abs(np.angle(complex_zeros[0])) if complex_zeros else 0.0
    g = 2.0 * (1.0 - np.cos(angle))
    a_mat, b_vec = ciff_matrices(g)

    # 1/NTF - 1 = L(z) = a . (zI - A)^-1 B, linear in a; matched at points
    points = np.exp(2j * np.pi * np.array([0.11, 0.23, 0.31, 0.37, 0.45]))
    rows = []
    rhs = []
    for z in points:
        rows.append(np.linalg.solve(z * np.eye(3) - a_mat, b_vec))
        rhs.append(1.0 / evaluate(zeros, poles, z) - 1.0)
    rows = np.array(rows)
    rhs = np.array(rhs)
    system = np.vstack([rows.real, rows.imag])
    target = np.concatenate([rhs.real, rhs.imag])
    coeffs, *_ = np.linalg.lstsq(system, target, rcond=None)
    misfit = float(np.max(np.abs(system @ coeffs - target)))
    if misfit > tolerance:
        raise SynthesisError(f"the CIFF loop does not realise the NTF (misfit {misfit:.3g})")
    return coeffs, g, misfit


# ------------------------------------------------------------------------------
# Continuous time
# ------------------------------------------------------------------------------

def ct_matrices(g, c=(1.0, 1.0, 1.0)):
    """CT CIFF with integrators of unit gain per clock (time in clocks)."""
    c1, c2, c3 = c
    a = np.array([[0.0, 0.0, 0.0],
                  [c2, 0.0, -g],
                  [0.0, c3, 0.0]])
    b = np.array([c1, 0.0, 0.0])
    return a, b


def ct_pulse_samples(a_coeffs, g, start, stop, count, c=(1.0, 1.0, 1.0)):
    """Quantiser-input samples at t = 1 .. count of the CT loop driven by a
    DAC pulse of unit height from t = start to t = stop (in clocks)."""
    a, b = ct_matrices(g, c)
    n = len(b)
    # augmented exponential gives the state after a constant input
    def step(state, duration, level):
        big = np.zeros((n + 1, n + 1))
        big[:n, :n] = a * duration
        big[:n, n] = b * duration * level
        e = expm(big)
        return e[:n, :n] @ state + e[:n, n]
    out = []
    state = np.zeros(n)
    t = 0.0
    edges = sorted({start, stop})
    for k in range(1, count + 1):
        while t < k - 1e-12:
            nxt = min([e for e in edges if e > t + 1e-12] + [float(k)])
            level = 1.0 if start - 1e-12 <= t < stop - 1e-12 else 0.0
            state = step(state, nxt - t, level)
            t = nxt
        out.append(float(np.dot(a_coeffs, state)))
    return np.array(out)


def dt_to_ct(a_dt, g_dt, count=12):
    """CT feedforward of the NRZ loop by the equivalences of the integrator
    cascade, with g kept, as in the first reference document. Returns the
    coefficients and the largest difference between the CT loop's sampled
    pulse response and the DT loop's impulse response over count clocks."""
    a_ct = nrz_equivalents(a_dt)
    target = ciff_loop_response(a_dt, g_dt, count)
    sampled = ct_pulse_samples(a_ct, g_dt, 0.0, 1.0, count)
    return a_ct, float(np.max(np.abs(sampled - target)))


def nrz_equivalents(a_dt):
    """CT feedforward by the NRZ equivalences of the integrator cascade alone,
    the method of the first reference document (section 3.1.2.1)."""
    a1, a2, a3 = a_dt
    return np.array([a1 - a2 / 2.0 + a3 / 3.0, a2 - a3, a3])


# ------------------------------------------------------------------------------
# FIR DAC
# ------------------------------------------------------------------------------

def fir_feedforward(a_ct, taps):
    """Feedforward for an M-tap FIR DAC of equal weights by the moments of
    the pulse (first reference document, section 4.2.1.1)."""
    if taps < 1:
        raise SynthesisError(f"the FIR DAC needs at least one tap, found {taps}")
    a1, a2, a3 = a_ct
    m = float(taps)
    return np.array([a1 + a2 * (m - 1) / 2.0 + a3 * (m - 1) * (m - 2) / 12.0,
                     a2 + a3 * (m - 1) / 2.0,
                     a3])


def fir_pulse_samples(a_fir, g, taps, count, c=(1.0, 1.0, 1.0)):
    """Quantiser-input samples of the loop with the FIR DAC for a unit bit at
    t = 0: taps NRZ pulses of height 1 / taps, one a clock."""
    total = np.zeros(count)
    for j in range(taps):
        total += ct_pulse_samples(a_fir, g, float(j), float(j + 1), count, c) / taps
    return total


def compensation(a_ct, a_fir, g, taps):
    """Direct-path coefficients Cc1 .. Cc(M-1) that make the FIR loop's
    sampled pulse response equal the NRZ loop's (section 4.2.1.2)."""
    count = taps + 8
    nrz = ct_pulse_samples(a_ct, g, 0.0, 1.0, count)
    fir = fir_pulse_samples(a_fir, g, taps, count)
    difference = nrz - fir
    tail = np.max(np.abs(difference[taps - 1:]))
    return difference[:taps - 1], tail


# ------------------------------------------------------------------------------
# First integrator as built
# ------------------------------------------------------------------------------

def lagged_matrices(c, g, lag):
    """CT loop in clocks with a pole of lag clocks on the first integrator's
    output: states x1 (ideal), x1 (lagged), x2, x3. Returns the matrices and
    the indices of the three states that the loop reads."""
    c1, c2, c3 = c
    if lag <= 0.0:
        a, b = ct_matrices(g, c)
        return a, b, [0, 1, 2]
    a = np.array([[0.0, 0.0, 0.0, 0.0],
                  [1.0 / lag, -1.0 / lag, 0.0, 0.0],
                  [0.0, c2, 0.0, -g],
                  [0.0, 0.0, c3, 0.0]])
    b = np.array([c1, 0.0, 0.0, 0.0])
    return a, b, [1, 2, 3]


def clock_step(a, b, duration=1.0):
    """State map over duration clocks with a constant input."""
    n = len(b)
    big = np.zeros((n + 1, n + 1))
    big[:n, :n] = a * duration
    big[:n, n] = b * duration
    e = expm(big)
    return e[:n, :n], e[:n, n]


def fir_with_lag(a_ct, g, taps, lag, count=40):
    """FIR feedforward and direct path for a first integrator with a lag:
    a'1 .. a'3 fit the NRZ loop's sampled pulse response from clock taps on
    by least squares, and Cc1 .. Cc(M-1) take up the difference before it.
    Returns a', Cc and the largest difference left after clock taps - 1."""
    target = ct_pulse_samples(a_ct, g, 0.0, 1.0, count)
    a, b, out = lagged_matrices((1.0, 1.0, 1.0), g, lag)
    phi, gamma = clock_step(a, b)
    state = np.zeros(len(b))
    states = []
    for t in range(count):
        state = phi @ state + gamma * (1.0 / taps if t < taps else 0.0)
        states.append(state[out].copy())
    states = np.array(states)
    a_fir = np.linalg.lstsq(states[taps - 1:], target[taps - 1:], rcond=None)[0]
    difference = target - states @ a_fir
    return a_fir, difference[:taps - 1], float(np.max(np.abs(difference[taps - 1:])))


def fit_lag(fu_hz, phase_deg, frequency, fs):
    """c1 and lag (in clocks) of an integrator c1 Fs / (s (1 + s tau)) whose
    transfer crosses unity at fu_hz and has phase_deg at frequency, where an
    ideal inverting integrator has +90 deg."""
    lag_rad = np.radians(90.0 - phase_deg)
    if not 0.0 <= lag_rad < np.pi / 2:
        raise SynthesisError(f"a phase of {phase_deg:g} deg at {frequency:g} Hz is no lag of one pole")
    tau = np.tan(lag_rad) / (2.0 * np.pi * frequency)
    omega = 2.0 * np.pi * fu_hz
    c1 = omega * np.sqrt(1.0 + (omega * tau) ** 2) / fs
    return c1, tau * fs


# ------------------------------------------------------------------------------
# Noise, passives and figure of merit
# ------------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23


def input_resistor(total_uv, quant_uv, bandwidth, temperature=300.0):
    """R1 = Rdac from the input noise budget (section 3.1.4.2, eq. 3.23)."""
    budget = (total_uv * 1e-6) ** 2 - (quant_uv * 1e-6) ** 2
    if budget <= 0:
        raise SynthesisError("the quantisation noise exceeds the noise budget")
    return budget / (4.0 * 4.0 * BOLTZMANN * temperature * bandwidth)


def integrator_cap(c1, fs, resistor):
    """cap1 from c1 Fs = 1 / (R1 cap1) (section 3.1.5, eq. 3.24)."""
    return 1.0 / (c1 * fs * resistor)


def walden_fom(power, enob, bandwidth):
    """Walden figure of merit in J per conversion step (section 2.3)."""
    return power / (2.0 ** enob * 2.0 * bandwidth)
