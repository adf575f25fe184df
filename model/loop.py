#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py : loop synthesis of the modulator against the reference
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from synthesis import (SynthesisError, synthesize_ntf, evaluate, realize_ciff, dt_to_ct,
                       fir_feedforward, compensation, input_resistor, integrator_cap, walden_fom,
                       fir_with_lag, fit_lag)
from simulate import tone, simulate_dt, simulate_fir, simulate_loop
from spectrum import SpectrumError, sndr

# ------------------------------------------------------------------------------
# Reference values: first reference document, by section and table
# ------------------------------------------------------------------------------

REFERENCE = {
    "ntf_obg":      (1.5,      "toolbox default (section 3.1.1)"),
    "dt_a1":        (0.8000,   "section 4.1, Table 21"),
    "dt_a2":        (0.2877,   "section 4.1, Table 21"),
    "dt_a3":        (0.7916,   "section 4.1, Table 21"),
    "dt_a1_plain":  (0.7997,   "section 3.1.1, Table 3"),
    "dt_a2_plain":  (0.2881,   "section 3.1.1, Table 3"),
    "dt_a3_plain":  (0.0440,   "section 3.1.1, Table 3"),
    "ct_a1":        (0.6703,   "section 3.1.2.1, Tables 6 and 21"),
    "ct_a2":        (0.2441,   "section 3.1.2.1, Tables 6 and 21"),
    "ct_a3":        (0.0439,   "section 3.1.2.1, Tables 6 and 21"),
    "g1":           (0.000592, "section 4.1, Table 21"),
    "fir_a1":       (1.3540,   "section 4.2.1.1, Table 22"),
    "fir_a2":       (0.3541,   "section 4.2.1.1, Table 22"),
    "fir_a3":       (0.0439,   "section 4.2.1.1, Table 22"),
    "cc1":          (0.5433,   "section 4.2.1.2, Table 22"),
    "cc2":          (0.5087,   "section 4.2.1.2, Table 22"),
    "cc3":          (0.4444,   "section 4.2.1.2, Table 22"),
    "cc4":          (0.3430,   "section 4.2.1.2, Table 22"),
    "cc5":          (0.1973,   "section 4.2.1.2, Table 22"),
    "noise_total":  (8.8191,   "section 3.1.4.2, Table 9"),
    "noise_quant":  (3.5630,   "section 3.1.4.2, Table 9"),
    "r1":           (49.10,    "section 3.1.4.2, Table 9"),
    "c1":           (0.3334,   "section 3.1.3, Table 8, eq. 3.24"),
    "cap1":         (15.27,    "section 3.1.5, Table 10"),
    "fom":          (94.50,    "section 5.4 (40.02 uW, 13.37 ENOB)"),
    "sqnr_plain":   (93.91,    "section 3.1.1, Table 4 (SNDR)"),
}

# Design values of this project
R1_DESIGN = 49.10e3
CAP1_DESIGN = 15.27e-12
C1_TABLE8 = 0.3333
REFERENCE_TONE_RMS = 0.25 / np.sqrt(2.0)   # -6.02 dBFS of the reference's 0.5 V peak
FULL_SCALE = 0.90                          # differential peak, vrefp - vrefn
POWER = 40.02e-6
ENOB = 13.37

# ------------------------------------------------------------------------------
# First integrator as built
# ------------------------------------------------------------------------------
# fu_khz and phase_2mhz_deg of the extracted integrator (`signoff sim
# signoff/integrator.toml integ` at 6e1debe), and the RC scale of the kit's
# tap unit and MiM tile at each corner against the design's 294.6 kOhm and
# 15.27 pF / 30, as the modulator bench measures it
AS_BUILT = {
    "tt":        (205.52, 42.369, 0.9995),
    "ss_rchigh": (158.86, 36.498, 0.7703),
    "ff_rclow":  (273.68, 47.302, 1.3371),
    "ss_rclow":  (273.37, 42.173, 1.3371),
    "ff_rchigh": (158.95, 42.019, 0.7703),
}
PHASE_FREQUENCY = 2e6
SQNR_TARGET = 86.0

# Retuned loop: out-of-band gain, and the peak of x2 and x3 at -6.02 dBFS
# at the nominal passives, below the swing limit for the low-RC corners
RETUNE_OBG = 1.35
RETUNE_PEAK = 0.25


def parse(argv):
    parser = argparse.ArgumentParser(description="Loop synthesis of the first integrator's modulator")
    parser.add_argument("--order", type=int, default=3)
    parser.add_argument("--osr", type=float, default=100.0)
    parser.add_argument("--fs", type=float, default=4e6)
    parser.add_argument("--obg", type=float, default=1.5)
    parser.add_argument("--taps", type=int, default=6)
    parser.add_argument("--points", type=int, default=65536)
    parser.add_argument("--bin", type=int, default=86, help="tone bin, 5.2490234375 kHz at 65536 points")
    parser.add_argument("--swing", type=float, default=0.5, help="integrator swing limit, fraction of full scale")
    parser.add_argument("--hold", type=int, default=240, help="clocks held before the loop runs, as in the bench")
    parser.add_argument("--discard", type=int, default=256, help="clocks discarded after the release")
    parser.add_argument("--constants", help="write the modulator bench constants to this file")
    parser.add_argument("--no-sweep", action="store_true", help="leave out the c1 sweep")
    args = parser.parse_args(argv)
    if not args.osr > 0:
        parser.error(f"--osr must be positive, found {args.osr}")
    if args.order != 3:
        parser.error(f"--order {args.order} is not handled; the CIFF realisation is of order 3")
    if args.taps < 2:
        parser.error(f"--taps must be at least 2, found {args.taps}")
    if args.points < 1024 or args.points & (args.points - 1):
        parser.error(f"--points must be a power of two of at least 1024, found {args.points}")
    if not 0 < args.bin < args.points / (2 * args.osr):
        parser.error(f"--bin {args.bin} lies outside the band")
    return args


def sqnr(bits, args):
    return sndr(bits, args.bin, fs=args.fs, high=args.fs / (2.0 * args.osr))["sndr_db"]


def row(rows, name, quantity, value, unit="", key=None, note=""):
    rows.append((name, quantity, value, unit, key, note))


def print_table(rows):
    print(f"{'quantity':<40} {'reference':>12} {'recomputed':>12} {'diff %':>9}  source / note")
    for name, quantity, value, unit, key, note in rows:
        if key is None:
            print(f"{quantity:<40} {'-':>12} {value:>12.6g} {'-':>9}  {note}")
            continue
        ref, source = REFERENCE[key]
        diff = 100.0 * (value - ref) / ref
        flag = "  MISMATCH" if abs(diff) > 1.0 else ""
        text = f"{source}; {note}" if note else source
        print(f"{quantity:<40} {ref:>12.6g} {value:>12.6g} {diff:>+9.2f}  {text}{flag}")


def main(argv):
    args = parse(argv)
    rows = []

    # NTF with optimised zeros and its CIFF loop
    zeros, poles = synthesize_ntf(args.order, args.osr, args.obg, optimise=True)
    circle = np.exp(1j * np.linspace(0.0, np.pi, 20001))
    obg = float(np.max(np.abs(evaluate(zeros, poles, circle))))
    row(rows, "obg", "NTF out-of-band gain", obg, key="ntf_obg")
    a_dt, g, misfit = realize_ciff(zeros, poles)
    for k in range(3):
        row(rows, f"dt_a{k + 1}", f"DT a{k + 1}, optimised zeros", a_dt[k], key=f"dt_a{k + 1}",
            note="the reference's DT a3 is its scaled CT a3 of Table 8" if k == 2 else "")
    row(rows, "g1", "resonator g1", g, key="g1")
    row(rows, "misfit", "CIFF realisation misfit of 1/NTF - 1", misfit,
        note="the delaying resonator sits 3e-4 off the unit circle")

    # the reference's first loop, without zero optimisation
    zeros0, poles0 = synthesize_ntf(args.order, args.osr, args.obg, optimise=False)
    a_plain, _, _ = realize_ciff(zeros0, poles0)
    for k in range(3):
        row(rows, f"dt_a{k + 1}_plain", f"DT a{k + 1}, zeros at DC", a_plain[k], key=f"dt_a{k + 1}_plain")

    # continuous time, NRZ DAC
    a_ct, ct_error = dt_to_ct(a_dt, g)
    a_ct_plain, _ = dt_to_ct(a_plain, 0.0)
    for k in range(3):
        row(rows, f"ct_a{k + 1}", f"CT a{k + 1}, optimised zeros", a_ct[k], key=f"ct_a{k + 1}")
    for k in range(3):
        row(rows, f"ct_a{k + 1}_plain", f"CT a{k + 1}, zeros at DC", a_ct_plain[k], key=f"ct_a{k + 1}",
            note="the reference gives one CT set for both NTFs")
    row(rows, "ct_error", "CT sampled pulse against DT impulse", ct_error,
        note="largest difference over 12 clocks, resonator kept as g")

    # FIR DAC and compensation
    a_fir = fir_feedforward(a_ct, args.taps)
    for k in range(3):
        row(rows, f"fir_a{k + 1}", f"FIR a'{k + 1}, {args.taps} taps", a_fir[k], key=f"fir_a{k + 1}")
    cc, tail = compensation(a_ct, a_fir, g, args.taps)
    for k, value in enumerate(cc):
        key = f"cc{k + 1}" if f"cc{k + 1}" in REFERENCE else None
        row(rows, f"cc{k + 1}", f"compensation Cc{k + 1}", value, key=key)
    row(rows, "fir_tail", "FIR pulse response against NRZ after M clocks", tail,
        note="largest difference; the moments match the cascade without g")

    # noise budget, passives and figure of merit
    r1 = input_resistor(REFERENCE["noise_total"][0], REFERENCE["noise_quant"][0], args.fs / (2 * args.osr))
    row(rows, "r1", "R1 = Rdac at 300 K, kOhm", r1 / 1e3, key="r1")
    c1 = 1.0 / (R1_DESIGN * CAP1_DESIGN * args.fs)
    row(rows, "c1", "c1 = 1 / (R1 cap1 Fs), design passives", c1, key="c1")
    cap1 = integrator_cap(C1_TABLE8, args.fs, r1)
    row(rows, "cap1", "cap1 from Table 8 c1 and R1, pF", cap1 * 1e12, key="cap1")
    fom = walden_fom(POWER, ENOB, args.fs / (2 * args.osr))
    row(rows, "fom", "Walden FoM, fJ/conv", fom * 1e15, key="fom")

    # simulations at -6.02 dBFS
    u = tone(args.points, args.osr, args.bin, 0.5)
    bits_dt, peak_dt = simulate_dt(a_dt, g, u)
    sqnr_dt = sqnr(bits_dt, args)
    row(rows, "sqnr_dt", "SQNR of the DT loop, dB", sqnr_dt, note=f"{args.points} points, bin {args.bin}")
    bits_plain, _ = simulate_dt(a_plain, 0.0, u)
    sqnr_plain = sqnr(bits_plain, args)
    row(rows, "sqnr_plain", "SQNR of the DT loop, zeros at DC, dB", sqnr_plain, key="sqnr_plain",
        note="the reference's first loop")
    noise_plain = REFERENCE_TONE_RMS / 10.0 ** (sqnr_plain / 20.0) * 1e6
    row(rows, "noise_plain", "in-band quantisation noise, zeros at DC, uVrms", noise_plain, key="noise_quant",
        note="DT loop at the reference's tone of 0.177 Vrms (eq. 3.22)")
    bits_fir, peak_fir = simulate_fir(a_fir, g, cc, args.taps, u)
    sqnr_fir = sqnr(bits_fir, args)
    row(rows, "sqnr_fir", "SQNR of the FIR loop, dB", sqnr_fir, note=f"{args.points} points, bin {args.bin}")
    noise_ref = REFERENCE_TONE_RMS / 10.0 ** (sqnr_fir / 20.0) * 1e6
    row(rows, "noise_quant", "in-band quantisation noise, uVrms", noise_ref, key="noise_quant",
        note="FIR loop at the reference's tone of 0.177 Vrms (eq. 3.22)")
    noise_here = FULL_SCALE / 2.0 / np.sqrt(2.0) / 10.0 ** (sqnr_fir / 20.0) * 1e6
    row(rows, "noise_quant_here", "in-band quantisation noise here, uVrms", noise_here,
        note="FIR loop at -6.02 dBFS of 0.90 V, 0.318 Vrms")

    # peak SQNR over the input level
    best = (-1e9, None)
    for level_db in (-20.0, -12.0, -9.0, -6.02, -4.0, -3.0, -2.0):
        amplitude = 10.0 ** (level_db / 20.0)
        bits, _ = simulate_fir(a_fir, g, cc, args.taps, tone(args.points, args.osr, args.bin, amplitude))
        value = sqnr(bits, args)
        if value > best[0]:
            best = (value, level_db)
    row(rows, "sqnr_peak", "peak SQNR of the FIR loop, dB", best[0], note=f"at {best[1]:g} dBFS")

    # scaling: c1 from the passives, x2 and x3 to the swing limit
    peaks = peak_fir
    s1 = c1
    s2 = args.swing / peaks[1]
    s3 = args.swing / peaks[2]
    scale = np.array([s1, s2, s3])
    c_scaled = (s1, s2 / s1, s3 / s2)
    a_scaled = a_fir / scale
    g_scaled = g * s2 / s3
    for k in range(3):
        row(rows, f"c{k + 1}_scaled", f"scaled c{k + 1}", c_scaled[k],
            note="c1 is set by R1 and cap1" if k == 0 else f"x{k + 1} peak {args.swing:g} of full scale")
    for k in range(3):
        row(rows, f"a{k + 1}_scaled", f"scaled a'{k + 1}", a_scaled[k])
    row(rows, "g_scaled", "scaled g", g_scaled)
    row(rows, "x1_peak", "x1 peak at -6.02 dBFS, fraction of full scale", c1 * peaks[0])
    products = (c_scaled[0] * a_scaled[0], c_scaled[0] * c_scaled[1] * a_scaled[1],
                c_scaled[0] * c_scaled[1] * c_scaled[2] * a_scaled[2])
    for k, value in enumerate(products):
        row(rows, f"product{k + 1}", f"product c1..c{k + 1} a'{k + 1}", value, key=f"fir_a{k + 1}",
            note="kept by the scaling")

    bits_s, _ = simulate_fir(a_scaled, g_scaled, cc, args.taps, u, c=c_scaled, swing=args.swing)
    sqnr_s = sqnr(bits_s, args)
    row(rows, "sqnr_scaled", "SQNR of the scaled FIR loop with the swing limit, dB", sqnr_s)

    # c1 sweep with the compensation kept and the swing limited (R8)
    if not args.no_sweep:
        # 0.767 and 1.329 are the c1 of the passives at ss_rchigh and ff_rclow
        for factor in (0.5, 0.75, 0.767, 1.0, 1.25, 1.329, 1.5, 1.875, 2.0, 2.5):
            c_sweep = (c_scaled[0] * factor, c_scaled[1], c_scaled[2])
            bits, _ = simulate_fir(a_scaled, g_scaled, cc, args.taps, u, c=c_sweep, swing=args.swing)
            value = sqnr(bits, args)
            notes = {0.767: "passives at ss_rchigh", 1.329: "passives at ff_rclow",
                     1.875: "cap1 of 16 tiles in place of 30"}
            row(rows, f"sweep_{factor:g}", f"SQNR with c1 x {factor:g}, dB", value, note=notes.get(factor, ""))

    print_table(rows)

    # first integrator as built and the retuned loop (R18)
    retuned = retune(args, a_fir, cc, c_scaled, a_scaled, g_scaled)
    corner_table(args, retuned)

    if args.constants:
        write_constants(args.constants, args, retuned)
        print(f"wrote {args.constants}")
    return 0


def retune(args, a_fir_ref, cc_ref, c_ref, a_ref, g_ref):
    """The loop retuned once for the integrator as built: a lower
    out-of-band gain, the FIR gains and direct path fitted with the lag of
    the typical corner, and x2 and x3 scaled to RETUNE_PEAK."""
    fu_khz, phase, _ = AS_BUILT["tt"]
    _, lag = fit_lag(fu_khz * 1e3, phase, PHASE_FREQUENCY, args.fs)
    zeros, poles = synthesize_ntf(args.order, args.osr, RETUNE_OBG, optimise=True)
    a_dt, g, _ = realize_ciff(zeros, poles)
    a_ct, _ = dt_to_ct(a_dt, g)
    a_fir, cc, tail = fir_with_lag(a_ct, g, args.taps, lag)

    # scaling at the nominal passives and lag, from the bench's start
    c1 = 1.0 / (R1_DESIGN * CAP1_DESIGN * args.fs)
    u = bench_input(args)
    _, peaks = simulate_loop(a_fir, g, cc, args.taps, u, (1.0, 1.0, 1.0), lag=lag, hold=args.hold)
    s2 = RETUNE_PEAK / peaks[1]
    s3 = RETUNE_PEAK / peaks[2]
    c_new = (c1, s2 / c1, s3 / s2)
    a_new = a_fir / np.array([c1, s2, s3])
    g_new = g * s2 / s3

    print()
    print(f"Retuned loop: out-of-band gain {RETUNE_OBG:g}, FIR gains and direct path fitted with "
          f"the lag of {lag:.4f} T at tt, x2 and x3 to {RETUNE_PEAK:g} of full scale")
    print(f"{'quantity':<28} {'reference':>10} {'before':>10} {'retuned':>10}  source")
    lines = [("NTF out-of-band gain", "ntf_obg", args.obg, RETUNE_OBG)]
    lines += [(f"FIR a'{k + 1}, unscaled", f"fir_a{k + 1}", a_fir_ref[k], a_fir[k]) for k in range(3)]
    lines += [(f"compensation Cc{k + 1}", f"cc{k + 1}", cc_ref[k], cc[k]) for k in range(len(cc))]
    for quantity, key, before, after in lines:
        reference, source = REFERENCE[key]
        print(f"{quantity:<28} {reference:>10.6g} {before:>10.6g} {after:>10.6g}  {source}")
    print(f"{'resonator g1, unscaled':<28} {REFERENCE['g1'][0]:>10.6g} {'-':>10} {g:>10.6g}  {REFERENCE['g1'][1]}")
    for k in range(3):
        print(f"{'scaled c' + str(k + 1):<28} {'-':>10} {c_ref[k]:>10.6g} {c_new[k]:>10.6g}  bench")
    for k in range(3):
        print(f"{'scaled a' + chr(39) + str(k + 1):<28} {'-':>10} {a_ref[k]:>10.6g} {a_new[k]:>10.6g}  bench")
    print(f"{'scaled g':<28} {'-':>10} {g_ref:>10.6g} {g_new:>10.6g}  bench")
    print(f"{'FIR fit misfit after M clocks':<28} {'-':>10} {'-':>10} {tail:>10.3g}  "
          f"largest difference of the sampled pulse response")
    return {"c": c_new, "a": a_new, "g": g_new, "cc": cc, "lag": lag,
            "reference": {"c": c_ref, "a": a_ref, "g": g_ref, "cc": cc_ref}}


def bench_input(args, points=None, bin_index=None):
    """The tone of a record after the discarded clocks."""
    points = points or args.points
    bin_index = bin_index or args.bin
    return 0.5 * np.sin(2.0 * np.pi * bin_index * np.arange(args.discard + points) / points)


def corner_run(args, design, corner, passives_on_all, points=None, bin_index=None):
    fu_khz, phase, k_rc = AS_BUILT[corner]
    c1, lag = fit_lag(fu_khz * 1e3, phase, PHASE_FREQUENCY, args.fs)
    k = k_rc if passives_on_all else 1.0
    c = (c1, design["c"][1] * k, design["c"][2] * k)
    bits, peaks = simulate_loop(design["a"], design["g"] * k, design["cc"], args.taps,
                                bench_input(args, points, bin_index), c, lag=lag, swing=args.swing, hold=args.hold)
    value = sndr(bits[args.discard:], bin_index or args.bin, fs=args.fs, high=args.fs / (2.0 * args.osr))["sndr_db"]
    return value, peaks, c1, lag, k_rc


def corner_table(args, retuned):
    """SQNR before circuit noise at the five corners, for the reference
    loop and the retuned one, with every integrator scaled by the corner's
    passives and with c1 alone."""
    print()
    print(f"Loop with the integrator as built, {args.points} points, bin {args.bin}, states held at "
          f"{args.swing:g}, {args.hold} clocks held and {args.discard} discarded")
    print("short_db: the bench's short form, 8192 points, bin 11, every integrator scaled")
    print(f"{'corner':<10} {'fu_khz':>7} {'ph_2MHz':>8} {'c1':>7} {'lag_T':>6} {'k_rc':>6}  "
          f"{'design':<9} {'all_db':>7} {'c1_db':>7} {'short_db':>8}  peaks x1 x2 x3 (all)")
    worst = (1e9, None)
    for corner in AS_BUILT:
        for name, design in (("reference", retuned["reference"]), ("retuned", retuned)):
            value, peaks, c1, lag, k_rc = corner_run(args, design, corner, True)
            alone, _, _, _, _ = corner_run(args, design, corner, False)
            short, _, _, _, _ = corner_run(args, design, corner, True, 8192, 11)
            fu_khz, phase, _ = AS_BUILT[corner]
            print(f"{corner:<10} {fu_khz:>7.2f} {phase:>8.2f} {c1:>7.4f} {lag:>6.3f} {k_rc:>6.4f}  "
                  f"{name:<9} {value:>7.2f} {alone:>7.2f} {short:>8.2f}  "
                  f"{peaks[0]:.3f} {peaks[1]:.3f} {peaks[2]:.3f}")
            if name == "retuned" and min(value, alone) < worst[0]:
                worst = (min(value, alone), corner)
    verdict = "meets" if worst[0] >= SQNR_TARGET else "is below"
    print(f"lowest SQNR of the retuned loop: {worst[0]:.2f} dB at {worst[1]}, which {verdict} "
          f"the target of {SQNR_TARGET:g} dB")


def write_constants(path, args, design):
    c, a, g, cc = design["c"], design["a"], design["g"], design["cc"]
    lines = [
        "* " + "-" * 78,
        "* loop_constants.inc : modulator bench loop constants",
        "* " + "-" * 78,
        "* Generated by model/loop.py (make model); do not edit.",
        f"* Order 3 CIFF, OSR {args.osr:g}, Fs {args.fs:g} Hz, out-of-band gain {RETUNE_OBG:g}, retuned for",
        f"* a first-integrator lag of {design['lag']:.4f} T, {args.taps}-tap FIR DAC, x2 and x3 scaled to",
        f"* {RETUNE_PEAK:g} and held at {args.swing:g} of full scale.",
        "",
        f".param fs_hz      = {args.fs:.6g}",
        f".param swing_loop = {args.swing:g}",
        f".param c1_loop    = {c[0]:.6f}",
        f".param c2_loop    = {c[1]:.6f}",
        f".param c3_loop    = {c[2]:.6f}",
        f".param a1_loop    = {a[0]:.6f}",
        f".param a2_loop    = {a[1]:.6f}",
        f".param a3_loop    = {a[2]:.6f}",
        f".param g_loop     = {g:.6e}",
    ]
    for k, value in enumerate(cc):
        lines.append(f".param cc{k + 1}_loop   = {value:.6f}")
    for k in range(args.taps):
        lines.append(f".param fir{k + 1}_loop  = {1.0 / args.taps:.6f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SynthesisError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
