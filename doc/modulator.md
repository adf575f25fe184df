# First integrator: modulator bench

## 1. Loop

The modulator bench closes the third-order CIFF loop of doc/loop.md around the
first integrator. The second and third integrators, the summer, the clocked
comparator, the 6-tap FIR register chain and the compensation path are ideal
elements of the bench, and the first integrator is the transistor-level block.
Its constants are those of the loop retuned once for the integrator as built
(section 3), not those of the reference document. model/loop.py writes them to
benches/modulator/loop_constants.inc (`make model`), which is committed with
its generator named in its banner.

The retuned loop differs from the reference loop in three ways. The NTF has an
out-of-band gain of 1.35 in place of 1.5. The FIR gains a'1 to a'3 and the
direct path Cc1 to Cc5 are fitted to the sampled pulse response of the NRZ loop
with the first integrator lagged by the pole fitted at tt (0.349 T), a'1 to a'3
by least squares from the sixth clock on and Cc1 to Cc5 as the difference
before it. The states x2 and x3 are scaled to peak at 0.25 of full scale with
the -6.02 dBFS tone at the nominal passives, half of the swing limit of 0.5, so
that the low-RC corners keep headroom. Table 1.1 lists the coefficients beside
the reference values, from `make model` at commit 060483e.

| Quantity | Reference | Before the retune | Retuned |
|---|---|---|---|
| NTF out-of-band gain | 1.5 | 1.5 | 1.35 |
| FIR a'1, a'2, a'3 (unscaled) | 1.3540, 0.3541, 0.0439 | 1.35241, 0.35246, 0.04342 | 0.99596, 0.19783, 0.01929 |
| Cc1 to Cc5 | 0.5433, 0.5087, 0.4444, 0.3430, 0.1973 | 0.54347, 0.50878, 0.44411, 0.34215, 0.19558 | 0.47502, 0.43499, 0.37334, 0.28936, 0.17995 |
| g1 (unscaled) | 0.000592 | 0.000592 | 0.000592 |
| c1, c2, c3 (scaled) | | 0.33344, 0.97015, 0.04349 | 0.33344, 0.30024, 0.03932 |
| a'1, a'2, a'3 (scaled) | | 4.0559, 1.0896, 3.0861 | 2.9869, 1.9762, 4.9001 |
| g (scaled) | | 0.013615 | 0.015060 |
| pulse-response misfit after six clocks | | 0.027 | 0.042 |

The reference loop's table, its SQNR figures and its c1 sweep stay in
doc/loop.md, and `make model` still prints them against the reference.

## 2. First integrator as built

The loop model takes the first integrator as c1 Fs / (s (1 + s tau)), an
integrator with one pole. The pole is fitted to the phase of the extracted
integrator at 2 MHz (integ bench, phase_2mhz_deg, +90 deg for an ideal
inverting integrator), and c1 to its unity-gain frequency fu_khz, so that
the fit crosses unity where the integrator does. The second and third
integrators stand for integrators built from the same resistors and
capacitors, so their gains and g scale with k_rc, the ratio of the design RC
(294.6 kOhm and 15.27 pF / 30) to the RC of the kit's tap unit and MiM tile at
the corner. The bench measures k_rc on its own tap unit and tile at the
operating point and never reads it from the integrator's netlist, so that a
fault in cap1 is not cancelled.

Table 2.1 gives the fit at each corner. fu_khz and phase_2mhz_deg are those of
`signoff sim signoff/integrator.toml integ` at commit 6e1debe, whose layout the
later commits have not changed. k_rc is that of the kit at each corner, as the
bench computes it (294.665 kOhm and 509.124 fF at tt).

| Corner | fu_khz | phase_2mhz_deg | c1 | Lag (T) | k_rc |
|---|---|---|---|---|---|
| tt | 205.52 | 42.37 | 0.3249 | 0.349 | 0.9995 |
| ss_rchigh | 158.86 | 36.50 | 0.2510 | 0.430 | 0.7703 |
| ff_rclow | 273.68 | 47.30 | 0.4333 | 0.294 | 1.3371 |
| ss_rclow | 273.37 | 42.17 | 0.4343 | 0.351 | 1.3371 |
| ff_rchigh | 158.95 | 42.02 | 0.2506 | 0.353 | 0.7703 |

The kit's k_rc of 0.7703 and 1.3371 agrees with the hand figures of the corner
factors, 1 / (1.15 x 1.134) = 0.767 and 1 / (0.85 x 0.885) = 1.329, within
0.6 %. The fitted c1 is 0.974 of the design value 0.3334 at tt, the 2.3 % of
finite OTA gain and virtual-ground wiring of doc/integrator.md section 7.

## 3. SQNR at the five corners

Table 3.1 gives the SQNR before circuit noise of the loop model with the
integrator as built, from `make model` at commit 060483e. The model starts as
the bench does (240 clocks held, 256 discarded) and holds x2 and x3 at the
swing limit of 0.5. The column "All" scales every integrator with the corner,
"c1 alone" keeps x2, x3 and g nominal, and both are taken over 65536 points
with the tone on bin 86. "Short" is the bench's short form, 8192 points with
the tone on bin 11. The peaks are those of the column "All", in full scales.

| Corner | Loop | All | c1 alone | Short | x1, x2, x3 peaks |
|---|---|---|---|---|---|
| tt | reference | 91.85 dB | 94.14 dB | 93.30 dB | 0.255, 0.500, 0.500 |
| tt | retuned | 96.93 dB | 97.49 dB | 99.43 dB | 0.213, 0.238, 0.247 |
| ss_rchigh | reference | 93.80 dB | 86.84 dB | 94.25 dB | 0.168, 0.475, 0.460 |
| ss_rchigh | retuned | 90.12 dB | 94.45 dB | 90.63 dB | 0.171, 0.201, 0.244 |
| ff_rclow | reference | 51.32 dB | 68.43 dB | 51.62 dB | 0.651, 0.500, 0.500 |
| ff_rclow | retuned | 96.18 dB | 98.87 dB | 96.93 dB | 0.419, 0.449, 0.318 |
| ss_rclow | reference | 50.43 dB | 63.62 dB | 49.32 dB | 0.639, 0.500, 0.500 |
| ss_rclow | retuned | 96.20 dB | 98.82 dB | 96.04 dB | 0.430, 0.445, 0.313 |
| ff_rchigh | reference | 95.60 dB | 92.57 dB | 96.41 dB | 0.153, 0.469, 0.454 |
| ff_rchigh | retuned | 91.50 dB | 95.38 dB | 88.18 dB | 0.167, 0.211, 0.246 |

With every integrator scaled, the reference loop falls to 50 dB to 51 dB at the
low-RC corners (finding R18), where its x2 and x3 sit on the limit. The
retuned loop reads 90.12 dB to 96.93 dB over 65536 points, so it meets the
target of 86 dB at every corner with 4.1 dB to spare at ss_rchigh. The
high-RC corners bind, because there the loop's gain falls and the NTF loses
in-band suppression. A single 8192-point record scatters by about 1.6 dB
(one standard deviation over tone phases at tt, section 6), which the short
column shows (88.18 dB at ff_rchigh).

The first state peaks at 0.43 of full scale at the low-RC corners, 0.39 V
differential, above the 0.3 V at which the integ bench measures thd_db, so
the bench at those corners also tests the integrator's swing.

The retune was chosen in a scratch copy of the same model, with the lag fit
of Table 2.1 and every integrator scaled but without the held start, and that
copy was not kept. Table 3.2 gives the lowest SQNR over the five corners that
it printed, over 65536 points (bin 86) and over six tone phases of the short
form. A peak of 0.5 is the reference's scaling.

| Out-of-band gain | x2, x3 peak | Lowest, 65536 points | Lowest, short form |
|---|---|---|---|
| 1.5 | 0.5 | 56.1 dB | |
| 1.5 | 0.25 | 63.3 dB | |
| 1.45 | 0.5 | 61.4 dB | |
| 1.4 | 0.5 | 70.4 dB | |
| 1.4 | 0.35 | 81.1 dB | |
| 1.4 | 0.3 | | 78.8 dB |
| 1.4 | 0.25 | 89.5 dB | 83.8 dB |
| 1.4 | 0.2 | | 85.8 dB |
| 1.35 | 0.5 | 78.2 dB | |
| 1.35 | 0.35 | 87.9 dB | |
| 1.35 | 0.3 | | 86.5 dB |
| 1.35 | 0.25 | 87.9 dB | 85.1 dB |
| 1.35 | 0.2 | | 87.5 dB |
| 1.3 | 0.5 | 86.3 dB | |

An out-of-band gain of 1.35 with peaks of 0.25 was taken. At 1.4 the low-RC
corners drive x2 onto the limit and a short-form record fell to 83.8 dB at
ss_rclow, and at 1.3 the typical corner read 94.5 dB against 96.3 dB at
1.35 in the same copy.

## 4. Bench

benches/modulator/run.sh assembles the deck benches/modulator/modulator.sp in
the run folder with the corner header, the integrator's netlist, the loop
constants and run.inc, runs ngspice with `.options klu` and one thread, and
prints the figures. Its arguments are the form (short: 8192 points, tone on
bin 11, 5.371 kHz; full: 65536 points, bin 86, 5.2490 kHz; overload: 4096
points with the short form's tone, section 12), the source (sized from the
.noise run of the noise bench on the same netlist and corner, shaped to the
.noise curve as in section 10, none, or a white density in nV/sqrt(Hz)), and
an optional maximum step in ns. SIGNOFF_LEVEL, which `signoff sim --at
level=...` sets, gives the tone's level in dBFS (0 dBFS is 0.9 V differential
peak), -6.02 dBFS unless set.

The elements of the loop are listed below.

| Element | Bench realisation |
|---|---|
| x1 | -(outp - outn) / 0.9 V, the integrator's output in full scales |
| x2, x3 | 1 F capacitors fed by fs k_rc (c2 x1 - g x3) and fs k_rc c3 x2, held at +-0.5 by a 10 GS conductance beyond the limit |
| summer | a'1 x1 + a'2 x2 + a'3 x3 - Cc1 s1 - ... - Cc5 s5, s the register outputs as +-1 |
| comparator | XSPICE adc_bridge at 0 V into the first register |
| FIR register chain | six XSPICE d_dff on the clock of clock.txt, 1 ns clock-to-output |
| taps | dac_bridge with 1 ns ramps, times vdd, on dp1 to dp6 and their complements on dn1 to dn6 |
| load | 6 pF in parallel with 200 kOhm from each output to vcm |
| kit passives | a tap unit and a MiM tile at 0.45 V, for k_rc |

The supplies, vcm, vrefp and the 200 nA reference ramp from zero over 2 us.
For 240 clocks (60 us) the first register takes its own complement, so the
taps alternate and the DAC stays balanced, x2 and x3 stay at zero, and the
input stays on vcm. The loop is released a quarter clock before edge 240, the
tone of 0.45 V differential peak starts there with zero phase, and 256 clocks
are discarded. The bit and the noise draw are written to bits.txt a quarter
clock after each edge of the kept record. The noise source is a trrandom
Gaussian step at mid-clock, whose draws repeat under the seed that signoff
sets, and s = sqrt(S Fs / 2) for a density S (doc/benches.md section 3).

The time points needed care. Digital events put no time point of their own,
and a bridge reads its input at the last time point before the event, which
under ngspice's own step control lay up to 130 ns before the edge. The
comparator then decided on a stale y, and the loop with the behavioural first
integrator and the reference loop's constants read 83.9 dB against 101.7 dB in
the model. vsample, a pulse source, now sets breakpoints 1 ns before each edge
and at the ends of the tap ramps. From commit 1978c15 its fall ends where the
next rise starts and the registers switch exactly 1 ns after the edge, so the
pulse shares its breakpoints with the tap ramps (48 in place of 52 points a
clock on the schematic in a scratch run of 1,008 clocks, 74 s in place of 89
s, and 96.40 dB in place of 96.05 dB for the behavioural integrator's full
form, whose model mean is 96.35 dB). XSPICE integrator models for x2 and x3
took three times the iterations of the capacitors (68.8 against 19.9 a clock)
and were dropped. A release on a noise step at mid-clock stopped the schematic
run with a 6.25 ns maximum step (timestep too small), so the release lies a
quarter clock before the edge.

The figures printed are listed below.

| Figure | Meaning |
|---|---|
| sndr_db, signal_dbfs, noise_dbfs | in-band SNDR and the powers against a full-scale sine (section 5) |
| spur_dbc, spur_khz | largest counted bin with the counted bins among its seven, against the tone |
| x1_peak, x2_peak, x3_peak | largest state over the kept record, full scales |
| current_ua, vdd_share_ua, vrefp_share_ua | mean current from vdd and vrefp over the kept record, the 200 nA reference included, and the two shares |
| power_uw | vdd times the vdd share plus 0.9 V times the vrefp share (from 1978c15) |
| enob, fom_fj | (sndr_db - 1.76) / 6.02 and the Walden figure power_uw / (2^enob x 40 kHz), of the first integrator only (from 1978c15) |
| fbb_n_min_v, fbb_n_max_v, fbb_p_min_v, fbb_p_max_v, well_flag | forward bias of the OTA's p-wells (vbn) and n-wells (vdd - vbp) over the kept record, and 1 where one leaves 0.05 V to 0.35 V (from 1978c15) |
| r_unit_kohm, c_tile_ff, k_rc | the kit's tap unit and MiM tile, and the RC scale of x2, x3 and g |
| noise_above_dbfs, noise_above_sigma | noise from 732 Hz to 20 kHz, and the relative scatter of that sum for white noise (section 10) |
| level_dbfs | the tone's level |
| source_sigma_uv | sigma of the source, 0 for none |
| iterations_per_clock, points_per_clock, run_s | cost of the transient and the run's wall time |

The configuration holds the bench four times, none with a row yet:
modulator_noise (short form, sized source), modulator_quiet (no source),
modulator_density and modulator_density_fine (the density of the extracted
integrator at tt, 152.728 nV/sqrt(Hz), for the schematic, whose .noise the
noise bench cannot run, with ngspice's own step and with 6.25 ns), and three
more times as modulator_full, modulator_level and modulator_overload
(sections 10 to 12). They run under `signoff sim`, `make modulator`,
`make modulator-full`, `make modulator-levels` and `make modulator-overload`.
Besides bits.txt the deck writes states.txt (the bit, x1 and the input in full
scales at each record instant), and run.sh writes spectrum.txt, the spectrum
in log-spaced rows for the pictures.

## 5. Spectrum script

model/spectrum.py holds the estimator of doc/loop.md section 7 (periodic
4-term Blackman-Harris, three guard bins about the tone and DC, 20 Hz to
20 kHz, the excluded band bins filled from their neighbours) and reads a bit
stream from a bench's bits.txt. It fails on an unreadable, empty or truncated
stream, a line that does not parse, a value other than +1 or -1 and a tone
whose largest bin is not the stated one. The cases of tests/test_modulator.sh
run it on a stream of the loop model and on copies with one defect each, and
the estimator's own cases are those of doc/loop.md Table 7.1.

## 6. Against the Python loop

The bench was run with a behavioural first integrator in place of the block
(tests/cases/modulator/ideal_integrator.spice, a test netlist), whose c1 is
that of the design passives, and compared with model/simulate.py on the same
constants, k_rc and start. A loop of this kind scatters from record to record,
so the model runs over 16 start phases of the tone a sixteenth of a clock
apart and the bench is held to their mean. Table 6.1 gives the figures of
`bash tests/run.sh test_modulator` at commit 7ac897f.

| Case | Bench | Model mean | Model sigma | Model range | Difference |
|---|---|---|---|---|---|
| no source, full form (65536 points, bin 86) | 96.045 dB | 96.350 dB | 0.506 dB | 95.11 dB to 97.40 dB | -0.305 dB |
| 200 nV/sqrt(Hz) white, short form, the bench's draws in the model (4 phases) | 82.446 dB | 82.590 dB | 0.401 dB | 82.02 dB to 83.02 dB | -0.144 dB |

With the sampling pulse of commit 1978c15 the same cases read 96.398 dB
(+0.048 dB) and 82.904 dB (+0.314 dB) against the same model means. Both
forms lie within the 1 dB of the comparison. The cases also put the bound just
above and just below the measured difference, and refuse a missing run, a
stream of the wrong length and a stream without its draws.

## 7. Schematic at tt

Table 7.1 gives the bench on the transistor-level schematic at tt, from
`signoff sim signoff/integrator.toml BENCH --schematic --corner tt` at commit
7ac897f (the runs of `make modulator`), each on one thread with two or three
other runs beside it on the 8 cores. The last column is the extracted
integrator at tt with the source sized from its own .noise run (`signoff sim
signoff/integrator.toml modulator_noise --corner tt` at commit 060483e, whose
release lay half a clock before the edge).

| Figure | modulator_quiet | modulator_density | modulator_density_fine | modulator_noise, extracted |
|---|---|---|---|---|
| source | none | 152.728 nV/sqrt(Hz) | 152.728 nV/sqrt(Hz) | sized, 152.73 nV/sqrt(Hz) |
| maximum step | own control | own control | 6.25 ns | own control |
| sndr_db | 97.952 | 84.180 | 83.509 | 83.439 |
| noise_dbfs | -103.94 | -90.17 | -89.50 | -89.43 |
| spur_dbc, spur_khz | -101.33 at 19.53 | -89.89 at 9.77 | -89.11 at 16.11 | -89.20 at 9.28 |
| x1_peak, x2_peak, x3_peak | 0.205, 0.201, 0.252 | 0.208, 0.200, 0.248 | 0.203, 0.189, 0.247 | 0.198, 0.184, 0.248 |
| current_ua (vdd, vrefp) | 40.13 (30.88, 9.25) | 40.16 (30.87, 9.28) | 40.14 (30.88, 9.26) | 40.52 (30.89, 9.63) |
| k_rc | 0.99953 | 0.99953 | 0.99953 | 0.99953 |
| iterations_per_clock | 160.2 | 182.5 | 255.4 | 176.0 |
| points_per_clock | 52.21 | 55.67 | 86.8 | 58.5 |
| run_s | 683 | 778 | 1121 | 850 |

The quiet schematic reads 97.95 dB, within the model's scatter at tt (99.43 dB
for one phase of the short form, 1.6 dB sigma). With the source the SNDR is
84.18 dB, and the draws alone, a pure tone plus the recorded draws through the
same estimator, read 84.12 dB. The source's density gives 83.37 dB over the
band, and this record's draws fall 0.75 dB below it. The extracted integrator
reads 83.44 dB, 7.4 dB above the row of 76 dB at tt.

The run with a 6.25 ns maximum step reads 0.67 dB below the run under
ngspice's own step control, outside the 0.3 dB of plan section 7, and this is
listed as a miss. The draws are the same in both, so the difference lies in
the quantisation noise, which the two step controls realise differently. In a
record of 40 band bins the cross term of the draws (3.9e-9 of the signal power)
and a quantisation noise of about 3e-10 scatters the noise sum by about
+-0.6 dB, so a single short-form record cannot hold two step controls to
0.3 dB. The extracted run under the own step control reads 83.44 dB, close to
the fine schematic run, so the own step control shows no sign of removing
noise.

The current, 40.1 uA to 40.5 uA, lies below the row of 50 uA. The vrefp share
of 9.26 uA on the schematic is that of six taps at 0.45 V over the tap
units at tt (6 x 0.45 V / 294.665 kOhm = 9.16 uA) plus the drivers' switching
charge.

## 8. Extracted integrator at five corners

Table 8.1 gives the bench on the extracted integrator with the source sized
from its own .noise run at each corner, from `signoff sim
signoff/integrator.toml modulator_noise` at commit 1978c15, the five corners
side by side on six cores while a CI run used two others. These are not
sign-off runs, because the bench is not yet entered as the bench modulator of
the rows (section 9).

| Corner | sndr_db | current_ua (vdd, vrefp) | fom_fj | x1, x2, x3 peaks | FBB n, FBB p | Source | iterations, points a clock | run_s |
|---|---|---|---|---|---|---|---|---|
| tt | 84.93 | 40.51 (30.88, 9.63) | 79.3 | 0.200, 0.204, 0.255 | 0.235 V to 0.237 V, 0.232 V to 0.236 V | 152.73 nV | 168.9, 54.9 | 853 |
| ss_rchigh | 81.45 | 37.93 (29.48, 8.44) | 111.3 | 0.152, 0.184, 0.241 | 0.278 V to 0.280 V, 0.274 V to 0.277 V | 155.12 nV | 167.4, 55.1 | 858 |
| ff_rclow | 84.53 | 43.31 (32.15, 11.17) | 88.3 | 0.327, 0.289, 0.276 | 0.187 V to 0.191 V, 0.185 V to 0.192 V | 150.58 nV | 171.6, 55.2 | 880 |
| ss_rclow | 83.96 | 40.97 (29.80, 11.16) | 88.9 | 0.359, 0.353, 0.282 | 0.276 V to 0.281 V, 0.273 V to 0.280 V | 151.79 nV | 162.1, 53.1 | 801 |
| ff_rchigh | 83.48 | 40.31 (31.88, 8.43) | 93.9 | 0.160, 0.193, 0.245 | 0.189 V to 0.190 V, 0.188 V to 0.190 V | 153.90 nV | 170.3, 55.0 | 865 |

The SNDR lies 5.4 dB to 8.9 dB above the row of 76 dB at every corner, and
the stretch row of 82 dB misses at ss_rchigh by 0.55 dB, the corner that the
loop table names as the lowest (90.1 dB before noise). The current lies 6.7 uA
to 12.1 uA below the row of 50 uA, and both wells stay inside their window
(well_flag 0). The peaks of x1 at the low-RC corners, 0.33 and 0.36 of full
scale, lie below the model's 0.42 and 0.43 over its longer record.

The current is compared with the hand sum of the OTA's current (ota_op on the
extracted OTA, doc/ota.md section 3), the 200 nA reference and the DAC's
6 x (vrefp - vcm) / R, with R the bench's own tap unit at the corner. The
vrefp share lies 3.6 % to 6.0 % above the DAC term, the charge of the drivers,
and the sum 1.8 % to 2.8 % above the hand figure, so a factor of 2 or a
missing share would show.

| Corner | OTA | DAC by hand | Hand sum | Bench | Difference |
|---|---|---|---|---|---|
| tt | 30.30 uA | 9.16 uA | 39.66 uA | 40.51 uA | +2.1 % |
| ss_rchigh | 28.88 uA | 7.97 uA | 37.05 uA | 37.93 uA | +2.4 % |
| ff_rclow | 31.44 uA | 10.78 uA | 42.42 uA | 43.31 uA | +2.1 % |
| ss_rclow | 28.88 uA | 10.78 uA | 39.86 uA | 40.97 uA | +2.8 % |
| ff_rchigh | 31.44 uA | 7.97 uA | 39.61 uA | 40.31 uA | +1.8 % |

The FoM of 79 fJ to 111 fJ covers the first integrator only. It uses the
measured SNDR and the power drawn from vdd and vrefp, and holds nothing of the
second and third integrators, the comparator or the DAC logic.

The halved cap1 of the fault patch (tests/faults/cap1_halved.patch, 16 tiles
in place of 30) was run once in a patched copy at ss_rchigh, the corner that
binds, by `signoff sim signoff/integrator.toml modulator_noise --corner
ss_rchigh` at commit 1978c15. It read 83.17 dB, above the 81.45 dB of the
intact integrator there and far above the row of 76 dB, with x1 peaking at
0.269 of full scale, 40.0 uA and 738 s. The SNDR row does not catch the
fault at that corner, and this is listed as a miss. The loop retuned for the
spread of the passives tolerates c1 at 0.77 x 1.87 = 1.44 times nominal, where
the reference loop's c1 sweep gave 36.7 dB at 1.875. The fault is still caught
by the window on integ.fu_khz (cap1_halved_fu_goal). The patched copy was not
run at ff_rclow, where c1 reaches about 2.5 times nominal.

## 9. Run time

A run of 8,688 clocks takes 11 to 14 minutes on one thread, past the 8-minute
bound of the plan, and 13.4 to 14.7 minutes on the extracted integrator at the
five corners (Table 8.1). Of the 52 points of a quiet clock on the schematic, about
16 lie in the 1 ns tap ramp, where the drivers switch, and about 15 more
follow it while the step grows back by factors of two. The breakpoint at the
end of the sampling pulse's rise costs about 4 more. Reducing the cost is the
work of the next step with the rows (R3, R13, R21).

The sign-off run would hold ten such runs: the rows at five corners, and the
halved-cap1 fault, which runs the SNDR row alone at five corners again. At
14 minutes each they take about 70 minutes on two cores before the present
sign-off checks and tests, which took 40 minutes in CI at commit 5882ca6
(doc/sim_budget.md section 10), against the plan's budget of 48 minutes and
the limit of 60. The bench is therefore not entered as the bench modulator,
and the rows stay pending.

## 10. Full form

The full form keeps 65,536 points with the tone on bin 86 (5.2490234375 kHz)
at -6.02 dBFS, and its input noise comes from a trnoise source shaped to the
.noise curve of the extracted integrator at the run's corner. noise.sp writes
the input-referred density from 20 Hz to 20 kHz (1,000 points a decade), and
benches/modulator/shape.tcl fits S(f) = W + K / f^a to it by least squares on
the relative error, W and K solved for each exponent a from 0.30 to 1.70 in
steps of 0.01. trnoise(NA T a NAMP) steps once a clock T, which gives a white
density of 2 NA^2 T, and its 1/f part is Kasdin's sequence driven by samples
of rms NAMP, of density 2 T NAMP^2 / (2 pi f T)^a below the clock. The fit
fails beyond 1 dB from the curve at 100 Hz, 1 kHz or 10 kHz. Table 10.1 gives
the fits of the two corners run.

| Corner | White | Exponent | Corner frequency | Fit error at 100 Hz, 1 kHz, 10 kHz | .noise integral | Fit integral |
|---|---|---|---|---|---|---|
| tt | 78.51 nV/sqrt(Hz) | 0.87 | 11.3 kHz | +0.014, -0.013, +0.005 dB | 21.572 uV | 21.574 uV |
| ss_rchigh | 82.49 nV/sqrt(Hz) | 0.87 | 10.2 kHz | +0.014, -0.013, +0.006 dB | 21.909 uV | 21.911 uV |

A pure 1/f term (a = 1) missed the curve by 0.74 dB at 1 kHz at tt. The
source itself was checked once against its formula by a second simulation:
benches/modulator/source_check.sp draws thirty records of the full form's
length with a white part and a 1/f^0.87 part of 1 mV each, and
source_check.py averages their densities. From 200 Hz to 200 kHz both parts
read 1.02 to 1.12 times the formula (the white 2 NA^2 T and the Kasdin
density), and from 20 Hz to 200 Hz, with 90 bins in all, 0.88 and 0.98 times.
A scratch run of forty records with a = 1 gave 0.97 to 1.05 from 200 Hz up.

The source's samples fall on multiples of the clock from zero, on the
register edges. Run b at tt stopped at 10.657 ms, on a clock edge, with
"timestep too small" on vcm#branch after 4,568 s, the failure that plan
section 9 expected of trnoise (finding R16). From commit 50c002f the source
passes through a matched lossless line of half a clock (z0 = 1 kOhm), so its
corners fall at mid-clock like the steps of the trrandom source. A scratch
deck found the delayed copy within 0.2 % of the source's rms of the source
delayed by 125 ns. Run d, with the delayed source, stopped as well, at
7.6295 ms, again on a clock edge, with "timestep too small" on bdn3#branch
(a tap drive) after 3,896 s. The noise grid is therefore not the cause, or
not the only one. Both stops lie past 7 ms, beyond the end of every short-form
run (2.2 ms), and the short form has never stopped. A possible cause, not
traced, is that the register events, timed from the printed times of
clock.txt, and the breakpoints of the sampling pulse, computed in double
precision, no longer fall on the same instant late in the run. Both stopped
runs are kept as a listed miss: two of four full-form runs at tt did not
finish. Runs a and c at tt finished, at 83.07 dB and 84.18 dB.

Table 10.2 gives the runs of `signoff sim signoff/integrator.toml
modulator_full --corner C` on the extracted integrator, three side by side on
eight cores beside other runs. Runs a and b at tt and the run at ss_rchigh
are at commit 19ea825, runs c and d at tt at commit 50c002f. Of run c only the
figures given were written down before its run folder was removed.

| Run | sndr_db | noise_dbfs | Noise above 732 Hz | spur_dbc at | x1, x2, x3 peaks | current_ua | fom_fj | Iterations, points a clock | run_s |
|---|---|---|---|---|---|---|---|---|---|
| tt, a | 83.07 | -89.06 | -90.78 dBFS | -87.1 at 0.31 kHz | 0.220, 0.232, 0.258 | 40.50 | 98.2 | 175.1, 57.2 | 7244 |
| tt, b | stopped at 10.657 ms (timestep too small) | | | | | | | | 4568 |
| tt, d | stopped at 7.6295 ms (timestep too small) | | | | | | | | 3896 |
| tt, c | 84.18 | -90.17 | -91.52 dBFS | not kept | not kept | not kept | 86.4 | not kept | 7599 |
| ss_rchigh | 82.73 | -88.72 | -89.14 dBFS | -92.9 at 19.78 kHz | 0.162, 0.217, 0.245 | 37.93 | 96.0 | 167.3, 57.7 | 7113 |

A run takes 2.0 hours, 8.3 times the short form, as the ratio of the records
(66,032 against 8,688 clocks) predicts. The wells stay inside their window
and the current equals that of the short form within 0.01 uA.

The full form is held to the short form at the same corner on the noise from
732 Hz to 20 kHz (benches/modulator/forms.tcl). The short form spreads the
in-band integral of the .noise curve evenly over the band, so above 732 Hz it
carries flicker power that the shaped source puts below, and the expected
offset is the ratio of the two sources' densities above 732 Hz. The tolerance
is three standard deviations of the difference of the two noise sums, from
the correlation of the window's neighbouring bins (0.295 of the sum for the
short form and 0.094 for the full form, 2.86 dB). The short form at tt is the
-6.02 dBFS run of section 11, at ss_rchigh the run of `signoff sim
signoff/integrator.toml modulator_noise --corner ss_rchigh` at commit 19ea825
(81.45 dB, as in Table 8.1).

| Corner | Short form, above 732 Hz | Full form, above 732 Hz | Measured offset | Expected offset | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| tt (run a) | -90.22 dBFS | -90.78 dBFS | 0.56 dB | 1.47 dB | 2.86 dB | agree |
| tt (run c) | -90.22 dBFS | -91.52 dBFS | 1.30 dB | 1.47 dB | 2.86 dB | agree |
| ss_rchigh | -87.44 dBFS | -89.14 dBFS | 1.70 dB | 1.42 dB | 2.86 dB | agree |

Both forms agree within the tolerance, with the expected offset of about
1.4 dB from the flicker noise that the short form's white source moves above
732 Hz. Over the whole band the two sources carry the same power (21.57 uV at
tt), so the SNDR of the two forms should agree within the scatter of the
short form's record (about 1 dB, section 7). They read 83.07 dB (run a) and
84.18 dB (run c) against 84.21 dB at tt, and 82.73 dB against 81.45 dB at
ss_rchigh.

The first reference document (section 5.4, Table 32) gives 82.28 dB for its
modulator with transient noise from 1 mHz to 400 MHz, and 95.71 dB without
noise, from a 16,384-point FFT at -6.02 dBFS and 5.2490234375 kHz, at 0.5 V
with its first integrator at transistor level. The full form here reads
83.07 dB and 84.18 dB at tt and 82.73 dB at ss_rchigh, with the input-referred noise of the
extracted integrator, 21.6 uVrms over the band, where the document's noise
budget (section 3.1.4.2, Table 9) allows 8.82 uVrms for the whole modulator,
and with the quiet loop of this design at 96.4 dB to 98.0 dB (sections 6 and
7). The picture doc/figures/spectrum_full_tt.svg, drawn by doc/figures/plot.tcl
from doc/figures/spectrum_full_tt.txt (run a at tt, reduced by spectrum.py to
211 log-spaced rows of the mean and the largest bin), marks the band edge and
the level a bin of a white input of 8.82 uVrms over the band would read
(-119.3 dBFS at 65,536 points).

![Full-form spectrum at tt](figures/spectrum_full_tt.svg)

## 11. SNDR against input level

The short form was run on the extracted integrator at tt at twelve levels of
the tone from -80 dBFS to 0 dBFS, with the source sized from the .noise run,
by `signoff sim signoff/integrator.toml modulator_level --corner tt --at
level=-80,-70,-60,-50,-40,-30,-20,-10,-6.02,-3,-1,0 -j 4` at commit 19ea825
(`make modulator-levels` does the same), four runs side by side on eight
cores beside other runs, 741 s to 1115 s each. Beside each run the Python loop
was fed with the run's own noise draws at the same level, with the first
integrator's gain and lag fitted to the extracted integrator at tt
(benches/modulator/compare.py --corner tt --draws, mean over 16 start
phases). benches/modulator/levels.tcl (commit 9a94981) reads the runs and
writes doc/figures/sndr_level_tt.txt, from which doc/figures/plot.tcl draws
doc/figures/sndr_level_tt.svg.

![SNDR against input level at tt](figures/sndr_level_tt.svg)

| Level | SNDR, bench | SNDR, model | x1 peak | x2 peak | x3 peak |
|---|---|---|---|---|---|
| -80 dBFS | 8.66 dB | 8.53 dB | 0.126 | 0.170 | 0.059 |
| -70 dBFS | 18.26 dB | 18.13 dB | 0.129 | 0.181 | 0.060 |
| -60 dBFS | 29.86 dB | 29.24 dB | 0.147 | 0.172 | 0.059 |
| -50 dBFS | 40.01 dB | 39.47 dB | 0.145 | 0.178 | 0.057 |
| -40 dBFS | 48.93 dB | 49.21 dB | 0.161 | 0.168 | 0.055 |
| -30 dBFS | 59.62 dB | 59.68 dB | 0.171 | 0.192 | 0.052 |
| -20 dBFS | 69.29 dB | 69.81 dB | 0.192 | 0.170 | 0.067 |
| -10 dBFS | 79.50 dB | 79.97 dB | 0.209 | 0.213 | 0.177 |
| -6.02 dBFS | 84.21 dB | 83.90 dB | 0.195 | 0.206 | 0.251 |
| -3 dBFS | 86.51 dB | 87.20 dB | 0.201 | 0.229 | 0.363 |
| -1 dBFS | 68.74 dB | 66.52 dB | 0.455 | 0.500 | 0.500 |
| 0 dBFS | 44.75 dB | 43.78 dB | 0.605 | 0.500 | 0.500 |

The peak SNDR is 86.51 dB at -3 dBFS. A line of unit slope through the runs
at -20 dBFS and below reaches 0 dB at -89.23 dBFS, which is the dynamic range
of 89.2 dB. The loop overloads between -3 dBFS and -1 dBFS: at -1 dBFS the
SNDR lies 17.8 dB below the peak, x2 and x3 sit on their clamp of 0.5 and x1
more than doubles. The overload level, the lowest level above the peak with
the SNDR more than 6 dB below it, is therefore -1 dBFS in this sweep. The
bench and the model agree within 0.7 dB from -80 dBFS to -3 dBFS, inside the
model's own scatter over start phases (0.2 dB to 0.9 dB). At -1 dBFS they
differ by 2.2 dB where the model scatters by 2.5 dB, and at 0 dBFS by 1.0 dB.
The -6.02 dBFS run reads 84.21 dB, 0.72 dB below the 84.93 dB of Table 8.1,
because its amplitude, 0.9 V x 10^(-6.02/20) = 0.45003 V, and so its
quantisation noise differ from the 0.45 V of the sized run.

## 12. Overload and recovery

The overload form holds the short form's tone at -6.02 dBFS, replaces it by a
DC input of 0 dBFS (0.9 V differential) for 2,000 clocks from clock 1,024 of
a record of 4,096 clocks, and then returns to the tone. The steps fall at
mid-clock. benches/modulator/recovery.tcl reads states.txt and takes two
bounds from clocks 64 to 1,023, before the overload: 1.5 times the largest
|x1| (the largest |x1| of a thousand clocks of normal operation varies by
about a quarter from one stretch to the next, 0.141 against 0.179 in the quiet
run with the behavioural integrator), and 1.5 times the largest difference
between the bit density and the input over a window of 32 clocks. The loop
has recovered at the first clock after the overload from which both stay
inside their bounds to the end of the record, and the case fails beyond 100
clocks. The density figure cannot read less than 31 clocks, the length of its
window.

`signoff sim signoff/integrator.toml modulator_overload --corner tt` at
commit 9fac2ce (`make modulator-overload`), on the extracted integrator with
the sized source, gave the figures below in 337 s.

| Figure | Value |
|---|---|
| largest x1 before the overload | 0.179 of full scale |
| largest x1 during the overload | 1.293 of full scale |
| x2 and x3 during the overload | on their clamp of 0.5 |
| x1 back inside its bound | 13 clocks after the overload |
| bit density back inside its bound | 38 clocks after the overload |
| recovery | 38 clocks, against the limit of 100 |
| forward bias of the p-wells (vbn) | 0.224 V to 0.326 V, inside 0.05 V to 0.35 V |
| current | 41.56 uA |

The loop recovers. During the overload the first integrator's output reaches
1.29 full scales (1.16 V differential), where its OTA limits, and the
common-mode loop lifts vbn by 0.09 V, which stays inside the well window. The
same case with the behavioural integrator runs in make test
(modulator_ideal_overload, 41 clocks without a source and 31 clocks with
200 nV/sqrt(Hz) at commit 9fac2ce), and the recovery script's cases are in
tests/test_modulator_figures.sh. A first run at commit 19ea825 doubled the
tone in place of the DC level, and it ended the overload near a zero
crossing of the tone, where x1 was already back to normal, so it said little
about recovery. It was replaced by the DC level.

## 13. Open items

The rows integrator:spec:sndr and integrator:spec:current, the stretch rows
sndr_stretch and fom and the halved-cap1 fault stay in signoff/pending with
the figures of Table 8.1, because ten runs of the bench do not fit the CI
time on two cores (section 9). Findings R18 and R20 stay open there until
the bench's SNDR and peak states at the five corners after extraction, which
Table 8.1 gives from signoff sim, are part of the sign-off run. R22 is closed
by the comparison of section 10. R5 stays open as a listed miss, because run
a of the full form at tt reads 1.14 dB below the short form against the
finding's 1 dB (run c reads 0.03 dB below), and R16 and the full-form bench stay open because two of the four
full-form runs at tt stopped with a timestep too small on a clock edge
(section 10) and the cause is not traced.
