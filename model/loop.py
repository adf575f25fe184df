#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py : loop synthesis of the modulator against the reference
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from synthesis import (SynthesisError, synthesize_ntf, evaluate, realize_ciff, dt_to_ct,
                       fir_feedforward, compensation, input_resistor, integrator_cap, walden_fom)
from simulate import tone, simulate_dt, simulate_fir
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

    if args.constants:
        write_constants(args.constants, args, c_scaled, a_scaled, g_scaled, cc)
        print(f"wrote {args.constants}")
    return 0


def write_constants(path, args, c_scaled, a_scaled, g_scaled, cc):
    lines = [
        "* " + "-" * 78,
        "* loop_constants.inc : modulator bench loop constants",
        "* " + "-" * 78,
        "* Generated by model/loop.py (make model); do not edit.",
        f"* Order 3 CIFF, OSR {args.osr:g}, Fs {args.fs:g} Hz, out-of-band gain {args.obg:g},",
        f"* {args.taps}-tap FIR DAC, integrator swing {args.swing:g} of full scale.",
        "",
        f".param fs_hz    = {args.fs:.6g}",
        f".param c1_loop  = {c_scaled[0]:.6f}",
        f".param c2_loop  = {c_scaled[1]:.6f}",
        f".param c3_loop  = {c_scaled[2]:.6f}",
        f".param a1_loop  = {a_scaled[0]:.6f}",
        f".param a2_loop  = {a_scaled[1]:.6f}",
        f".param a3_loop  = {a_scaled[2]:.6f}",
        f".param g_loop   = {g_scaled:.6e}",
    ]
    for k, value in enumerate(cc):
        lines.append(f".param cc{k + 1}_loop = {value:.6f}")
    for k in range(args.taps):
        lines.append(f".param fir{k + 1}_loop = {1.0 / args.taps:.6f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SynthesisError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
