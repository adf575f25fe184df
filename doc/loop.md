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
`make model` at commit 2900aff.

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
clocks, and take the SQNR from a Hann-windowed FFT of 65536 points, with the
tone of -6.02 dBFS on bin 86 (5.2490234375 kHz) and five bins counted as
signal.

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
| DT, zeros at DC (the reference's first loop) | 92.75 dB (reference 93.91 dB SNDR, Table 4) | 4.07 uVrms | |
| DT, optimised zeros | 102.05 dB | | |
| FIR DAC, optimised zeros | 100.74 dB | 1.62 uVrms (reference 3.5630 uVrms, Table 9) | 2.92 uVrms |
| FIR DAC, peak over the input level | 103.29 dB at -3 dBFS | | |

The reference's 3.5630 uVrms belongs to its first loop, whose SQNR the script
reproduces within 1.2 dB (4.07 uVrms against 3.56 uVrms). The optimised FIR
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
| SQNR, scaled loop with the swing limited to 0.5 | 100.74 dB |

The script writes these constants, the compensation gains and the six equal
FIR weights to benches/modulator/loop_constants.inc, which is committed with
its generator named in the banner. The constants are those of the nominal
design and are never read from a built netlist, so that a fault in cap1 is not
cancelled. A test compares the committed file with a fresh run within 0.1 %,
because the scaling takes its peaks from a simulated bit stream.

## 6. c1 sweep

Table 6.1 gives the SQNR with c1 scaled and every other constant kept, the
integrator outputs limited to half of full scale (review finding R8).

| c1 scale | SQNR | Case |
|---|---|---|
| 0.5 | 84.8 dB | |
| 0.75 | 99.6 dB | |
| 0.767 | 99.0 dB | passives at ss_rchigh |
| 1.0 | 100.7 dB | nominal |
| 1.25 | 90.7 dB | |
| 1.329 | 83.9 dB | passives at ff_rclow |
| 1.5 | 64.6 dB | |
| 1.875 | 36.9 dB | cap1 of 16 tiles in place of 30 (the fault patch) |
| 2.0 | 30.1 dB | |
| 2.5 | 33.5 dB | |

A one-bit quantiser ignores the gain in front of it, but the compensation path
does not scale with c1, so a larger c1 breaks the match of the pulse responses
and the loop degrades fast. The halved cap1 of the fault patch falls to
36.9 dB before the noise budget is added, far below 76 dB, so the SNDR entry
of the halved-cap1 fault is expected to be caught by the modulator bench. The
passives at ff_rclow already cost 17 dB of SQNR, which the modulator bench
must confirm at that corner.
