# Modulator loop: synthesis and coefficients

## 1. Loop

The modulator is a third-order CIFF loop with a one-bit quantiser, clocked at
Fs = 4 MHz with an oversampling ratio of 100 over a 20 kHz band. Its noise
transfer function has optimised zeros (one at DC and a pair at
+-sqrt(3/5) pi / OSR) and an out-of-band gain of 1.5. The loop filter is
realised in discrete time with delaying integrators and a resonator g1 from
the third integrator into the second, converted to continuous time for an NRZ
DAC, and then rebuilt for the 6-tap FIR DAC with new feedforward gains a'1 to
a'3 and a compensation path Cc1 to Cc5 around the quantiser, as in the first
reference document (sections 3.1 and 4.2). The first integrator is the
transistor-level block of doc/integrator.md, and c1 is set by its passives.

The script model/loop.py recomputes every quantity of the plan's loop table
with numpy and scipy only (requirements.txt). `make model` prints the table
and writes the bench constants. Every figure below was printed by
`make model` at commit 8d5c791, after the estimator of section 7.

## 2. Method

The NTF poles come from the usual search on a maximally flat pole pattern for
the gain of 1.5 at z = -1. The CIFF feedforward a1 to a3 solves
1/NTF - 1 = L(z) by least squares on five points of the unit circle, with g1 =
2 (1 - cos w) from the zero pair. A delaying resonator puts its poles
3e-4 outside the unit circle, so the realisation keeps a misfit of 1.3e-5.
The CT gains follow from the NRZ equivalences of the integrator cascade
(section 3.1.2.1, Table 5) with g1 kept, and the script prints how far the
sampled CT pulse response departs from the DT impulse response. The FIR gains
use the moments of section 4.2.1.1 (eqs. 4.3 to 4.5), and Cc1 to Cc5 are the
differences of the sampled pulse responses of the NRZ loop and the FIR loop at
clocks 1 to 5, computed with matrix exponentials of the CT loop. The
simulations hold the input over each clock, step the CT loop exactly between
clocks, and take the SQNR from the estimator of model/spectrum.py (section 7)
over 65536 points, with the tone of -6.02 dBFS on bin 86 (5.2490234375 kHz).

## 3. Coefficients against the reference

Table 3.1 lists the recomputed loop beside the values of the first reference
document. A difference above 1 % is flagged in the printed table.

| Quantity | Reference | Recomputed | Difference | Source |
|---|---|---|---|---|
| NTF out-of-band gain | 1.5 | 1.5 | 0.00 % | toolbox default |
| DT a1, a2 | 0.8000, 0.2877 | 0.79946, 0.28733 | -0.07 %, -0.13 % | Table 21 |
| DT a3 | 0.7916 | 0.04342 | -94.5 % | Table 21 |
| g1 | 0.000592 | 0.000592 | +0.02 % | Table 21 |
| DT a1 to a3, zeros at DC | 0.7997, 0.2881, 0.0440 | 0.79974, 0.28814, 0.04398 | below 0.05 % | Table 3 |
| CT a1, a2 | 0.6703, 0.2441 | 0.67027, 0.24391 | -0.01 %, -0.08 % | Tables 6 and 21 |
| CT a3 | 0.0439 | 0.04342 | -1.10 % | Tables 6 and 21 |
| FIR a'1, a'2, a'3 | 1.3540, 0.3541, 0.0439 | 1.35241, 0.35246, 0.04342 | -0.12 %, -0.46 %, -1.10 % | Table 22 |
| Cc1 to Cc5 | 0.5433, 0.5087, 0.4444, 0.3430, 0.1973 | 0.54347, 0.50878, 0.44411, 0.34215, 0.19558 | +0.03 % to -0.87 % | Table 22 |
| R1 = Rdac at 300 K | 49.10 kOhm | 49.10 kOhm | +0.01 % | Table 9, eq. 3.23 |
| c1 = 1 / (R1 cap1 Fs) | 0.3334 | 0.33344 | +0.01 % | Table 8, eq. 3.24 |
| cap1 | 15.27 pF | 15.28 pF | +0.04 % | Table 10 |
| Walden FoM | 94.50 fJ/conv | 94.50 fJ/conv | 0.00 % | section 5.4 |

The reference holds two differences that the script prints and does not
adopt. Its DT a3 of Table 21 (0.7916) is the scaled CT a3 of Table 8, not a
DT coefficient. Its CT a1 to a3 are the same with and without zero
optimisation (Tables 6 and 21); they equal the recomputed set for zeros at DC,
while the optimised NTF gives a CT a3 1.1 % lower, which carries into a'3. The
FIR gains and Cc1 to Cc5 otherwise agree within 0.9 %. With the resonator in
place the FIR loop's pulse response departs from the NRZ loop's by at most
0.027 after the sixth clock, because the moments match the integrator cascade
without g1. R1, cap1 and the figure of merit are hand formulas and agree to
the printed digits (the FoM is 40.02 uW / (2^13.37 x 2 x 20 kHz)).

## 4. Quantisation noise

Table 4.1 gives the SQNR of the simulated loops at -6.02 dBFS and the in-band
quantisation noise by eq. 3.22, at the reference's tone of 0.177 Vrms and at
this design's -6.02 dBFS of 0.318 Vrms (full scale 0.90 V differential peak).

| Loop | SQNR | Noise at 0.177 Vrms | Noise at 0.318 Vrms |
|---|---|---|---|
| DT, zeros at DC (the reference's first loop) | 92.86 dB (reference 93.91 dB SNDR, Table 4) | 4.02 uVrms | |
| DT, optimised zeros | 102.38 dB | | |
| FIR DAC, optimised zeros | 100.79 dB | 1.61 uVrms (reference 3.5630 uVrms, Table 9) | 2.91 uVrms |
| FIR DAC, peak over the input level | 103.81 dB at -4 dBFS | | |

The reference's 3.5630 uVrms belongs to its first loop, whose SQNR the script
reproduces within 1.1 dB (4.02 uVrms against 3.56 uVrms). The optimised FIR
loop is about 8 dB better. The noise budget of the plan (8.07 uVrms of the four
resistors, 3.56 uVrms of quantisation) therefore keeps margin on the
quantisation side.

## 5. Scaling and bench constants

The first integrator's gain c1 = 0.3334 is fixed by R1 and cap1. The second
and third integrator gains are set so that their outputs peak at half of full
scale with the -6.02 dBFS tone, and the feedforward gains are divided by the
same factors, so that c1 a'1, c1 c2 a'2 and c1 c2 c3 a'3 keep the unscaled
products. Table 5.1 gives the result. The compensation gains are not scaled,
as in Table 22.

| Constant | Value |
|---|---|
| c1, c2, c3 | 0.33344, 0.97015, 0.04349 |
| a'1, a'2, a'3 | 4.0559, 1.0896, 3.0861 |
| g | 0.013615 |
| x1 peak at -6.02 dBFS | 0.22 of full scale |
| SQNR, scaled loop with the swing limited to 0.5 | 100.79 dB |

These are the constants of the reference loop. The modulator bench takes
those of the loop retuned for the integrator as built (doc/modulator.md
section 1), which the script prints beside them and writes, with the
compensation gains, the swing limit and the six equal FIR weights, to
benches/modulator/loop_constants.inc, committed with its generator named in
the banner. The constants are those of the nominal
design and are never read from a built netlist, so that a fault in cap1 is not
cancelled. A test compares the committed file with a fresh run within 0.1 %,
because the scaling takes its peaks from a simulated bit stream.

## 6. c1 sweep

Table 6.1 gives the SQNR with c1 scaled and every other constant kept, the
integrator outputs limited to half of full scale (review finding R8).

| c1 scale | SQNR | Case |
|---|---|---|
| 0.5 | 84.7 dB | |
| 0.75 | 100.3 dB | |
| 0.767 | 99.3 dB | passives at ss_rchigh |
| 1.0 | 100.8 dB | nominal |
| 1.25 | 90.6 dB | |
| 1.329 | 84.0 dB | passives at ff_rclow |
| 1.5 | 64.7 dB | |
| 1.875 | 36.7 dB | cap1 of 16 tiles in place of 30 (the fault patch) |
| 2.0 | 30.0 dB | |
| 2.5 | 33.4 dB | |

A one-bit quantiser ignores the gain in front of it, but the compensation path
does not scale with c1, so a larger c1 breaks the match of the pulse responses
and the loop degrades fast. The halved cap1 of the fault patch falls to
36.7 dB before the noise budget is added, far below 76 dB, so the SNDR entry
of the halved-cap1 fault is expected to be caught by the modulator bench. The
passives at ff_rclow already cost 17 dB of SQNR, which the modulator bench
must confirm at that corner.

## 7. SNDR estimator

model/spectrum.py holds the one estimator that the loop script and the
modulator bench share. It windows the whole record with the periodic 4-term
Blackman-Harris window, whose kernel spans three bins each side, so that a
coherent tone lies wholly in its bin and the three guard bins on each side,
and DC in bins 0 to 3. Noise is summed over 20 Hz to 20 kHz (bins 1 to 40 at
8192 points, 1 to 327 at 65536). The band bins under the tone and the DC
guard hold no noise estimate of their own, so each takes the mean of the three
counted bins nearest on either side. Dropping them would read white noise
1.24 dB low at 8192 points (10 of 40 band bins), which is the share that
circuit noise would lose in the modulator bench. The estimator fails on an
empty record, a value that is not finite, a tone whose bin and guard bins do
not lie in the band, and a record whose largest in-band bin is not the stated
tone bin.

The cases of tests/test_model.sh are listed below (`bash tests/run.sh
test_model` at commit 8d5c791). The white-noise cases average the noise
power over 2000 records of 8192 points, because a single record of 40 band
bins scatters by 1.37 dB (one standard deviation).

| Case | Expected | Read |
|---|---|---|
| pure tone of -6.02 dBFS on bin 11 of 8192 points | above 140 dB | 299.6 dB |
| the same with the symmetric Hann window, patched into a copy | fails | 95.0 dB |
| tone and white noise at 60 dB | within 0.1 dB | 59.981 dB |
| tone and white noise at 90 dB | within 0.1 dB | 89.997 dB |
| noise doubled in power | 3.01 dB lower within 0.1 dB | 3.010 dB |
| tone on bin 17, stated on bin 11; empty record; a NaN | fails with the reason | fails |

Table 7.2 gives the figures of this datasheet that moved from the Hann window
with five signal bins (commit 2900aff) to this estimator (commit 8d5c791),
both from `make model`. The pure tone on bin 86 of 65536 points, which read
about 111 dB under the Hann window, reads above 290 dB, so the loop figures
near 100 dB moved by at most 0.7 dB, less than at 8192 points.

| Figure | Hann window | Blackman-Harris | Change |
|---|---|---|---|
| DT loop, optimised zeros | 102.05 dB | 102.38 dB | +0.33 dB |
| DT loop, zeros at DC (reference 93.91 dB) | 92.75 dB | 92.86 dB | +0.11 dB |
| FIR loop | 100.74 dB | 100.79 dB | +0.05 dB |
| FIR loop, peak over the input level | 103.29 dB at -3 dBFS | 103.81 dB at -4 dBFS | +0.52 dB |
| scaled FIR loop with the swing limit | 100.74 dB | 100.79 dB | +0.05 dB |
| c1 x 0.5 | 84.76 dB | 84.68 dB | -0.08 dB |
| c1 x 0.75 | 99.61 dB | 100.32 dB | +0.71 dB |
| c1 x 0.767 (ss_rchigh) | 99.04 dB | 99.30 dB | +0.27 dB |
| c1 x 1.25 | 90.68 dB | 90.55 dB | -0.13 dB |
| c1 x 1.329 (ff_rclow) | 83.88 dB | 84.03 dB | +0.14 dB |
| c1 x 1.5 | 64.60 dB | 64.71 dB | +0.12 dB |
| c1 x 1.875 (halved cap1) | 36.89 dB | 36.72 dB | -0.17 dB |
| c1 x 2.0 | 30.13 dB | 29.98 dB | -0.14 dB |
| c1 x 2.5 | 33.45 dB | 33.41 dB | -0.04 dB |

The bench constants of section 5 did not move, because the scaling takes its
peaks from the states and not from the spectrum.
